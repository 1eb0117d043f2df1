eye_supply: PRBS7 eye with a 20 mV supply step in the middle of the run
.include benches/lib/eye_channel.sp

* SUPPLY
* 20 mV step with a 100 ps edge behind 1 ohm and 1 nH of package and board, halfway through the
* judged bits. The latch keeps its own clean supply.
vsupply supply 0 pwl(0 {vdd} 50.8n {vdd} 50.9n {vdd + 0.02})
rsupply supply supply_pin 1
lsupply supply_pin vdd 1n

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
