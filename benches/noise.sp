noise: input-referred channel noise from 1 MHz to 1.9 GHz
.include benches/lib/channel.sp
.include benches/lib/photodiode.sp

* LIGHT
xpd in 0 photodiode
iin 0 in dc 20u ac 1

.control
op
* CODE AND SUPPLY AT THE CHANNEL'S PINS
let half = v(vdd) / 2
let code_applied = (v(xrx.code0_b) gt half) + 2*(v(xrx.code1_b) gt half) + 4*(v(xrx.code2_b) gt half)
let supply_v = v(vdd)
echo "code_applied = $&code_applied"
echo "supply_v = $&supply_v"

noise v(outp,outn) iin dec 50 1meg 1.9g
setplot noise2
let in_rms_ua = inoise_total * 1e6
let out_rms_mv = onoise_total * 1e3
echo "in_rms_ua = $&in_rms_ua"
echo "out_rms_mv = $&out_rms_mv"
.endc
.end
