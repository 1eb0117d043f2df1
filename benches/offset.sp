offset: residual input-referred offset with the loop closed and no light
.include circuits/rx_analog.sp
.include benches/lib/photodiode.sp
.include benches/lib/cml_latch.sp
.include benches/lib/code.sp

vdd vdd 0 {vdd}
vddl vddl 0 {vdd}

* DARK
xpd in 0 photodiode
iin 0 in dc 0 ac 1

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
save v(outp) v(outn)
op
let vout_offset = v(outp) - v(outn)
let vout_offset_mv = vout_offset * 1e3
echo "vout_offset_mv = $&vout_offset_mv"
set offset_v = "$&vout_offset"
ac lin 1 100meg 100meg
let zt = mag(v(outp) - v(outn))
let residual_ua = $offset_v / zt * 1e6
echo "residual_ua = $&residual_ua"
.endc
.end
