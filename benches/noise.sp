noise: input-referred channel noise from 1 MHz to 1.9 GHz
.include circuits/rx_analog.sp
.include benches/lib/photodiode.sp
.include benches/lib/cml_latch.sp
.include benches/lib/code.sp

vdd vdd 0 {vdd}
vddl vddl 0 {vdd}

* LIGHT
xpd in 0 photodiode
iin 0 in dc 20u ac 1

* CODE, held by the logic
vcode0 code0 0 {vdd*code_bit0}
vcode1 code1 0 {vdd*code_bit1}
vcode2 code2 0 {vdd*code_bit2}

* CHANNEL
xrx vdd 0 in outp outn det 0 0 code0 code1 code2 rx_analog
cdet det 0 0.15p

* LATCH, clock held in track
xlatch outp outn vddl 0 clk clkb cml_latch
rclk clk vddl 50
rclkb clkb 0 50

.control
op
noise v(outp,outn) iin dec 50 1meg 1.9g
setplot noise2
let in_rms_ua = inoise_total * 1e6
let out_rms_mv = onoise_total * 1e3
echo "in_rms_ua = $&in_rms_ua"
echo "out_rms_mv = $&out_rms_mv"
.endc
.end
