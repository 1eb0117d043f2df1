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

* CHANNEL
xrx vdd 0 in outp outn det 0 0 code0 code1 code2 rx_analog
cdet det 0 0.15p                 $ DET pad

* LATCH, clock held in track
xlatch outp outn vddl 0 clk clkb cml_latch
rclk clk vddl 50
rclkb clkb 0 50
