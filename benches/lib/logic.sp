* rx_ctrl co-simulated in Icarus; the bench drives the tester pins (node names ending in _a)
aadc [tck_a rst_a test_a cfg2_a cfg1_a cfg0_a] [tck rst_n test_en cfg2 cfg1 cfg0] tologic
.model tologic adc_bridge in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=20p fall_delay=20p
actl [tck rst_n test_en cfg2 cfg1 cfg0] [swa swb strobe done code2 code1 code0] null rx_ctrl
.model rx_ctrl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/rx_ctrl.vvp"]
adac [swa swb strobe done code2 code1 code0] [swa_a swb_a strobe_a done_a code2_a code1_a code0_a] fromlogic
.model fromlogic dac_bridge out_low=0 out_high={vdd} t_rise=100p t_fall=100p
