offset: residual input-referred offset with the loop closed and no light
.include benches/lib/channel.sp
.include benches/lib/photodiode.sp

* DARK
xpd in 0 photodiode
iin 0 in dc 0 ac 1

.control
save v(outp) v(outn) v(vdd) v(xrx.code0_b) v(xrx.code1_b) v(xrx.code2_b)
op
* CODE AND SUPPLY AT THE CHANNEL'S PINS
let half = v(vdd) / 2
let code_applied = (v(xrx.code0_b) gt half) + 2*(v(xrx.code1_b) gt half) + 4*(v(xrx.code2_b) gt half)
let supply_v = v(vdd)
echo "code_applied = $&code_applied"
echo "supply_v = $&supply_v"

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
