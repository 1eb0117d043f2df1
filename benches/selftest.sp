selftest: wafer-sort test mode, first step pair at code 0, latch clock held
.include circuits/rx_analog.sp
.include benches/lib/photodiode.sp
.include benches/lib/cml_latch.sp
.include benches/lib/code.sp

vdd vdd 0 {vdd}
vddl vddl 0 {vdd}

* PROBE PAD ALONE, NO LIGHT
xpad in 0 sort_pad

* TESTER, TCK at 50 MHz with 1 ns edges
vtck tck_a 0 pulse(0 {vdd} 10n 1n 1n 9n 20n)
vrst rst_a 0 pwl(0 {vdd} 5n {vdd} 5.1n 0 45n 0 46n {vdd})
vtest test_a 0 pwl(0 0 100n 0 101n {vdd})
vadapt adapt_a 0 0
vcfg0 cfg0_a 0 {vdd*code_bit(default_code, 0)}
vcfg1 cfg1_a 0 {vdd*code_bit(default_code, 1)}
vcfg2 cfg2_a 0 {vdd*code_bit(default_code, 2)}

* LOGIC
.include benches/lib/logic.sp

* CHANNEL
xrx vdd 0 in outp outn det swa_a swb_a code0_a code1_a code2_a tck_a adapt_a band_a swap_a
+ swing0_a swing1_a swing2_a swing3_a swing4_a swing5_a swing6_a swing7_a swing8_a swing9_a decide_a rx_analog
cdet det 0 0.15p                 $ DET pad to the tester

* LATCH, clock held in track
xlatch outp outn vddl 0 clk clkb cml_latch
rclk clk vddl 50
rclkb clkb 0 50

.control
save v(vdd) v(xrx.code0_b) v(xrx.code1_b) v(xrx.code2_b) v(det) v(strobe_a) v(swa_a) v(swb_a) v(outp) v(outn) v(in)
+ @n.xrx.xinj.xmout_a.nsg13_lv_pmos[ids] @n.xrx.xinj.xmout_b.nsg13_lv_pmos[ids]
* The logic's simulation runs once, so the transient takes its own operating point.
tran 1n 5.4u 0 2n
meas tran t_strobe_off when v(strobe_a)=0.6 rise=1
meas tran t_strobe_on when v(strobe_a)=0.6 rise=2
meas tran det_off find v(det) at=t_strobe_off
meas tran det_on find v(det) at=t_strobe_on
meas tran supply_mean avg v(vdd) from=0 to=5.4u
let supply_v = supply_mean
echo "supply_v = $&supply_v"
let det_off_mv = det_off * 1e3
let det_on_mv = det_on * 1e3
let det_step_mv = (det_on - det_off) * 1e3
echo "det_off_mv = $&det_off_mv"
echo "det_on_mv = $&det_on_mv"
echo "det_step_mv = $&det_step_mv"

* code at the equalizer pins during the first step pair, 0 in the sequence
* Read one TCK before the strobe, because the code steps on the strobe's own edge.
let t_code = t_strobe_on - 20n
meas tran code0_level find v(xrx.code0_b) at=$&t_code
meas tran code1_level find v(xrx.code1_b) at=$&t_code
meas tran code2_level find v(xrx.code2_b) at=$&t_code
let half = v(vdd)[0] / 2
let code_applied = (code0_level gt half) + 2*(code1_level gt half) + 4*(code2_level gt half)
echo "code_applied = $&code_applied"

* injector tone, peak to peak over the second hold
let injected = abs(@n.xrx.xinj.xmout_a.nsg13_lv_pmos[ids]) + abs(@n.xrx.xinj.xmout_b.nsg13_lv_pmos[ids])
let hold_start = t_strobe_off + 100n
meas tran injected_max max injected from=$&hold_start to=$&t_strobe_on
meas tran injected_min min injected from=$&hold_start to=$&t_strobe_on
let injector_app_ua = (injected_max - injected_min) * 1e6
echo "injector_app_ua = $&injector_app_ua"
.endc
.end
