eye_supply: PRBS7 eye with a 20 mV supply step in the middle of the run
.include circuits/rx_analog.sp
.include benches/lib/photodiode.sp
.include benches/lib/cml_latch.sp
.include benches/lib/prbs7.sp
.include benches/lib/code.sp

* SUPPLY
* 20 mV step with a 100 ps edge behind 1 ohm and 1 nH of package and board, halfway through the
* judged bits. The latch keeps its own clean supply.
vsupply supply 0 pwl(0 {vdd} 50.8n {vdd} 50.9n {vdd + 0.02})
rsupply supply supply_pin 1
lsupply supply_pin vdd 1n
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
save v(outp) v(outn) v(vdd) v(default) v(xrx.code0_b) v(xrx.code1_b) v(xrx.code2_b)
* The logic's simulation runs once, so the transient takes its own operating point.
tran 2p 101.6n 0 5p

* SUPPLY AND CODE AT THE CHANNEL'S PINS
meas tran supply_before avg v(vdd) from=40n to=50n
meas tran supply_after avg v(vdd) from=90n to=101.6n
let supply_step_mv = 1e3 * (supply_after - supply_before)
echo "supply_step_mv = $&supply_step_mv"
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
