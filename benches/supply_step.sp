supply_step: differential disturbance from a 20 mV supply step
.include benches/lib/code.sp
.include benches/lib/cml_latch.sp
.include benches/lib/photodiode.sp
.include circuits/rx_analog.sp

.param code = {default_code}

* SUPPLY
* 20 mV step with a 100 ps edge behind 1 ohm and 1 nH of package and board.
vsupply supply 0 pwl(0 {vdd} 5n {vdd} 5.1n {vdd + 0.02})
rsupply supply supply_pin 1
lsupply supply_pin vdd 1n
vddl vddl 0 {vdd}

* CODE, held by the logic
vcode0 code0 0 {vdd*code_bit(code, 0)}
vcode1 code1 0 {vdd*code_bit(code, 1)}
vcode2 code2 0 {vdd*code_bit(code, 2)}

* ADAPTIVE LOOP IDLE, swing at its reset word and TCK held
vswing0 swing0 0 {vdd*code_bit(swing_reset, 0)}
vswing1 swing1 0 {vdd*code_bit(swing_reset, 1)}
vswing2 swing2 0 {vdd*code_bit(swing_reset, 2)}
vswing3 swing3 0 {vdd*code_bit(swing_reset, 3)}
vswing4 swing4 0 {vdd*code_bit(swing_reset, 4)}
vswing5 swing5 0 {vdd*code_bit(swing_reset, 5)}
vswing6 swing6 0 {vdd*code_bit(swing_reset, 6)}
vswing7 swing7 0 {vdd*code_bit(swing_reset, 7)}
vswing8 swing8 0 {vdd*code_bit(swing_reset, 8)}
vswing9 swing9 0 {vdd*code_bit(swing_reset, 9)}
vtck tck 0 0

* CHANNEL
xrx vdd 0 in outp outn det 0 0 code0 code1 code2 tck 0 0 0 swing0 swing1 swing2 swing3 swing4 swing5 swing6 swing7 swing8 swing9 decide
+ rx_analog
cdet det 0 0.15p

* LIGHT AT ITS MEAN
xpd in 0 photodiode
iin 0 in dc 20u

* LATCH, clock held in track
xlatch outp outn vddl 0 clk clkb cml_latch
rclk clk vddl 50
rclkb clkb 0 50

.control
save v(vdd) v(outp) v(outn) v(xrx.tia_p) v(xrx.tia_n)
tran 5p 100n
let tia_diff = 1e3 * (v(xrx.tia_p) - v(xrx.tia_n))
let out_diff = 1e3 * (v(outp) - v(outn))
meas tran tia_before avg tia_diff from=3n to=5n
meas tran out_before avg out_diff from=3n to=5n
meas tran tia_max max tia_diff from=5n to=100n
meas tran tia_min min tia_diff from=5n to=100n
meas tran out_max max out_diff from=5n to=100n
meas tran out_min min out_diff from=5n to=100n
meas tran tia_late_max max tia_diff from=7n to=100n
meas tran tia_late_min min tia_diff from=7n to=100n
meas tran out_late_max max out_diff from=7n to=100n
meas tran out_late_min min out_diff from=7n to=100n
meas tran supply_after avg v(vdd) from=90n to=100n
let tia_disturbance_mv = max(abs(tia_max - tia_before), abs(tia_min - tia_before))
let out_disturbance_mv = max(abs(out_max - out_before), abs(out_min - out_before))
echo "tia_disturbance_mv = $&tia_disturbance_mv"
echo "out_disturbance_mv = $&out_disturbance_mv"

* SLOW ERROR, from 2 ns after the edge
let tia_late_mv = max(abs(tia_late_max - tia_before), abs(tia_late_min - tia_before))
let out_late_mv = max(abs(out_late_max - out_before), abs(out_late_min - out_before))
echo "tia_late_mv = $&tia_late_mv"
echo "out_late_mv = $&out_late_mv"
.endc
.end
