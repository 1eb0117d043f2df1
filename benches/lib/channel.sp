* Channel at a static code with the latch clock held in track; the bench drives IN itself
.include benches/lib/code.sp
.include benches/lib/cml_latch.sp
.include circuits/rx_analog.sp

.param code = {default_code}
vdd vdd 0 {vdd}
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
cdet det 0 0.15p                 $ DET pad

* LATCH, clock held in track
xlatch outp outn vddl 0 clk clkb cml_latch
rclk clk vddl 50
rclkb clkb 0 50
