eye: PRBS7 at 2.5 Gb/s and 40 uApp through the channel into the clocked latch
.include circuits/rx_analog.sp
.include benches/lib/photodiode.sp
.include benches/lib/cml_latch.sp
.include benches/lib/prbs7.sp
.include benches/lib/code.sp

vdd vdd 0 {vdd}
vddl vddl 0 {vdd}

* LIGHT, from the 20 uA mean
xpd in 0 photodiode
xlight in 0 prbs7_light

* LOGIC, normal mode with the host code
vtck tck_a 0 0
vrst rst_a 0 pwl(0 {vdd} 1n {vdd} 1.1n 0 3n 0 3.1n {vdd})
vtest test_a 0 0
vcfg0 cfg0_a 0 {vdd*code_bit(default_code, 0)}
vcfg1 cfg1_a 0 {vdd*code_bit(default_code, 1)}
vcfg2 cfg2_a 0 {vdd*code_bit(default_code, 2)}
.include benches/lib/logic.sp

vdefault default 0 {default_code}

* CHANNEL
xrx vdd 0 in outp outn det swa_a swb_a code0_a code1_a code2_a rx_analog
cdet det 0 0.15p

* LATCH, 2.5 GHz clock with 30 ps edges through 50 ohm
vclk clk_src 0 pulse(0 {vdd} 100p 30p 30p 170p 400p)
vclkb clkb_src 0 pulse({vdd} 0 100p 30p 30p 170p 400p)
rclk clk_src clk 50
rclkb clkb_src clkb 50
xlatch outp outn vddl 0 clk clkb cml_latch

.control
save v(outp) v(outn) v(vdd) i(vdd) v(default) v(xrx.code0_b) v(xrx.code1_b) v(xrx.code2_b)
* The logic's simulation runs once, so the transient takes its own operating point.
tran 2p 101.6n 0 5p
let supply = -v(vdd) * i(vdd)
meas tran power_w avg supply from=0 to=101.6n
let power_mw = power_w * 1e3
echo "power_mw = $&power_mw"

* CODE AT THE EQUALIZER PINS
meas tran code0_level avg v(xrx.code0_b) from=10n to=101.6n
meas tran code1_level avg v(xrx.code1_b) from=10n to=101.6n
meas tran code2_level avg v(xrx.code2_b) from=10n to=101.6n
meas tran default_level avg v(default) from=10n to=101.6n
let half = v(vdd)[0] / 2
let code_applied = (code0_level gt half) + 2*(code1_level gt half) + 4*(code2_level gt half)
let code_error = code_applied - default_level
echo "code_applied = $&code_applied"
echo "code_error = $&code_error"

let vdiff = v(outp) - v(outn)
wrdata eye.txt vdiff
.endc
.end
