* rx_ctrl co-simulated in Icarus; the bench drives the tester pins (node names ending in _a)
aadc [tck_a rst_a test_a cfg2_a cfg1_a cfg0_a adapt_a decide_a] [tck rst_n test_en cfg2 cfg1 cfg0 adapt_en decide] tologic
.model tologic adc_bridge in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=20p fall_delay=20p
actl [tck rst_n test_en cfg2 cfg1 cfg0 adapt_en decide]
+ [swa swb strobe done code2 code1 code0 adapt_done band swap swing9 swing8 swing7 swing6 swing5 swing4 swing3 swing2 swing1 swing0]
+ null rx_ctrl
.model rx_ctrl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/rx_ctrl.vvp"]
adac [swa swb strobe done code2 code1 code0 adapt_done band swap swing9 swing8 swing7 swing6 swing5 swing4 swing3 swing2 swing1 swing0]
+ [swa_a swb_a strobe_a done_a code2_a code1_a code0_a adapt_done_a band_a swap_a swing9_a swing8_a swing7_a swing6_a swing5_a
+ swing4_a swing3_a swing2_a swing1_a swing0_a] fromlogic
.model fromlogic dac_bridge out_low=0 out_high={vdd} t_rise=100p t_fall=100p
