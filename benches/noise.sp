noise: input-referred channel noise from 1 MHz to 1.9 GHz
.include benches/lib/channel.sp
.include benches/lib/photodiode.sp

* LIGHT
xpd in 0 photodiode
iin 0 in dc 20u ac 1

.control
set wr_singlescale
set wr_vecnames
op
* CODE AND SUPPLY AT THE CHANNEL'S PINS
let half = v(vdd) / 2
let code_applied = (v(xrx.code0_b) gt half) + 2*(v(xrx.code1_b) gt half) + 4*(v(xrx.code2_b) gt half)
let supply_v = v(vdd)
echo "code_applied = $&code_applied"
echo "supply_v = $&supply_v"
let light_ua = 1e6 * @iin[current]
echo "light_ua = $&light_ua"

* The sweep runs past 1.9 GHz, so that the post's integral can end exactly at the band's edge.
noise v(outp,outn) iin dec 50 1meg 2g
setplot noise1
wrdata noise.txt inoise_spectrum onoise_spectrum
.endc
.end
