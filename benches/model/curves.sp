model curves: large-signal transfer of each limiter stage in the loaded channel
.include benches/lib/channel.sp
.include benches/lib/photodiode.sp

* LIGHT, a 20 MHz triangle of 160 uApp about the 20 uA mean
* It is slow against the stages and fast against the offset loop, so each stage is read at its
* static curve with the loop's correction held.
xpd in 0 photodiode
iin 0 in pwl(0 20u 12.5n 100u 37.5n -60u 62.5n 100u 87.5n -60u 100n 20u)

.control
save v(xrx.eq_p) v(xrx.eq_n) v(xrx.fb_p) v(xrx.fb_n) v(xrx.xla.out2p) v(xrx.xla.out2n) v(outp) v(outn)
+ v(vdd) v(xrx.code0_b) v(xrx.code1_b) v(xrx.code2_b) @iin[current]
set wr_singlescale
set wr_vecnames
tran 20p 100n 0 20p

* CODE, SUPPLY AND LIGHT AT THE CHANNEL'S PINS
let half = v(vdd)[0] / 2
let code_applied = (v(xrx.code0_b)[0] gt half) + 2*(v(xrx.code1_b)[0] gt half) + 4*(v(xrx.code2_b)[0] gt half)
let supply_v = v(vdd)[0]
let light_max_ua = 1e6 * vecmax(@iin[current])
let light_min_ua = 1e6 * vecmin(@iin[current])
echo "code_applied = $&code_applied"
echo "supply_v = $&supply_v"
echo "light_max_ua = $&light_max_ua"
echo "light_min_ua = $&light_min_ua"
let eq_out = v(xrx.eq_p) - v(xrx.eq_n)
let stage1_out = v(xrx.fb_p) - v(xrx.fb_n)
let stage2_out = v(xrx.xla.out2p) - v(xrx.xla.out2n)
let stage3_out = v(outp) - v(outn)
wrdata curves.txt eq_out stage1_out stage2_out stage3_out
.endc
.end
