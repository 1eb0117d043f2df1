offset: residual input-referred offset with the loop closed and no light
.include benches/lib/channel.sp
.include benches/lib/photodiode.sp

* DARK
xpd in 0 photodiode
iin 0 in dc 0 ac 1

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
