eye: PRBS7 at 2.5 Gb/s and 40 uApp through the channel into the clocked latch
.include benches/lib/eye_channel.sp

vdd vdd 0 {vdd}

.control
save v(outp) v(outn) v(vdd) i(vdd) v(default) v(xrx.code0_b) v(xrx.code1_b) v(xrx.code2_b) @i.xlight.ilight[current]
* The logic's simulation runs once, so the transient takes its own operating point.
tran 2p 101.6n 0 5p
let supply = -v(vdd) * i(vdd)
meas tran power_w avg supply from=0 to=101.6n
let power_mw = power_w * 1e3
echo "power_mw = $&power_mw"

* SUPPLY AND LIGHT AT THE CHANNEL'S PINS
meas tran supply_mean avg v(vdd) from=0 to=101.6n
let supply_v = supply_mean
meas tran light_mean avg @i.xlight.ilight[current] from=0 to=101.6n
meas tran light_high max @i.xlight.ilight[current] from=0 to=101.6n
meas tran light_low min @i.xlight.ilight[current] from=0 to=101.6n
let light_mean_ua = light_mean * 1e6
let light_app_ua = (light_high - light_low) * 1e6
echo "supply_v = $&supply_v"
echo "light_mean_ua = $&light_mean_ua"
echo "light_app_ua = $&light_app_ua"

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
