limiter_stage: limiter stages in the channel, stage 1 loaded by its twin
.include benches/lib/channel.sp
.include benches/lib/photodiode.sp

* LIGHT
xpd in 0 photodiode
iin 0 in dc 20u ac 1

.control
save all @n.xrx.xla.xm1p.nsg13_lv_nmos[gm] @n.xrx.xla.xm1p.nsg13_lv_nmos[ids]
+ @n.xrx.xla.xm1t.nsg13_lv_nmos[vds] @n.xrx.xla.xm1t.nsg13_lv_nmos[vdss]
+ @n.xrx.xla.xm2t.nsg13_lv_nmos[vds] @n.xrx.xla.xm2t.nsg13_lv_nmos[vdss]
+ @n.xrx.xla.xm3t.nsg13_lv_nmos[vds] @n.xrx.xla.xm3t.nsg13_lv_nmos[vdss]
+ @n.xrx.xla.xm2p.nsg13_lv_nmos[gm] @n.xrx.xla.xm2p.nsg13_lv_nmos[ids]
+ @n.xrx.xla.xm3p.nsg13_lv_nmos[gm] @n.xrx.xla.xm3p.nsg13_lv_nmos[ids]
+ @n.xrx.xla.xm1t.nsg13_lv_nmos[ids] @n.xrx.xla.xm2t.nsg13_lv_nmos[ids] @n.xrx.xla.xm3t.nsg13_lv_nmos[ids]
+ @n.xrx.xla.xmb.nsg13_lv_nmos[ids]
op
* CODE AND SUPPLY AT THE CHANNEL'S PINS
let half = v(vdd) / 2
let code_applied = (v(xrx.code0_b) gt half) + 2*(v(xrx.code1_b) gt half) + 4*(v(xrx.code2_b) gt half)
let supply_v = v(vdd)
echo "code_applied = $&code_applied"
echo "supply_v = $&supply_v"

let gm_id = @n.xrx.xla.xm1p.nsg13_lv_nmos[gm] / @n.xrx.xla.xm1p.nsg13_lv_nmos[ids]
let ua_per_um = @n.xrx.xla.xm1p.nsg13_lv_nmos[ids] * 1e6 / 30
let vout_cm = (v(xrx.fb_p) + v(xrx.fb_n)) / 2
let gm_id_2 = @n.xrx.xla.xm2p.nsg13_lv_nmos[gm] / @n.xrx.xla.xm2p.nsg13_lv_nmos[ids]
let gm_id_3 = @n.xrx.xla.xm3p.nsg13_lv_nmos[gm] / @n.xrx.xla.xm3p.nsg13_lv_nmos[ids]
let vin_cm = (v(xrx.eq_p) + v(xrx.eq_n)) / 2
let out2_cm = (v(xrx.xla.out2p) + v(xrx.xla.out2n)) / 2
let out3_cm = (v(outp) + v(outn)) / 2
let tail1_margin = @n.xrx.xla.xm1t.nsg13_lv_nmos[vds] - @n.xrx.xla.xm1t.nsg13_lv_nmos[vdss]
let tail2_margin = @n.xrx.xla.xm2t.nsg13_lv_nmos[vds] - @n.xrx.xla.xm2t.nsg13_lv_nmos[vdss]
let tail3_margin = @n.xrx.xla.xm3t.nsg13_lv_nmos[vds] - @n.xrx.xla.xm3t.nsg13_lv_nmos[vdss]
let ib_ua = @n.xrx.xla.xmb.nsg13_lv_nmos[ids] * 1e6
let limiter_ma = (@n.xrx.xla.xm1t.nsg13_lv_nmos[ids] + @n.xrx.xla.xm2t.nsg13_lv_nmos[ids] + @n.xrx.xla.xm3t.nsg13_lv_nmos[ids]) * 1000
let latch_ma = -i(vddl) * 1000
print gm_id ua_per_um vout_cm gm_id_2 gm_id_3 vin_cm out2_cm out3_cm tail1_margin tail2_margin tail3_margin ib_ua limiter_ma latch_ma
compose margins values 0 0 0
let margins[0] = tail1_margin
let margins[1] = tail2_margin
let margins[2] = tail3_margin
let margin_min_mv = 1e3 * vecmin(margins)
echo "margin_min_mv = $&margin_min_mv"

ac dec 40 10meg 40g
let stage1 = (v(xrx.fb_p) - v(xrx.fb_n)) / (v(xrx.eq_p) - v(xrx.eq_n))
let stage2 = (v(xrx.xla.out2p) - v(xrx.xla.out2n)) / (v(xrx.fb_p) - v(xrx.fb_n))
let stage3 = (v(outp) - v(outn)) / (v(xrx.xla.out2p) - v(xrx.xla.out2n))
let whole = (v(outp) - v(outn)) / (v(xrx.eq_p) - v(xrx.eq_n))
let stage1_db = db(stage1)
let stage2_db = db(stage2)
let stage3_db = db(stage3)
let whole_db = db(whole)
meas ac gain_db find stage1_db at=10meg
meas ac stage2_gain_db find stage2_db at=10meg
meas ac stage3_gain_db find stage3_db at=10meg
meas ac limiter_gain_db find whole_db at=10meg
let stage1_edge = gain_db - 3
let stage2_edge = stage2_gain_db - 3
let stage3_edge = stage3_gain_db - 3
let whole_edge = limiter_gain_db - 3
meas ac pole_hz when stage1_db=stage1_edge fall=1
meas ac stage2_pole_hz when stage2_db=stage2_edge fall=1
meas ac stage3_pole_hz when stage3_db=stage3_edge fall=1
meas ac limiter_bw_hz when whole_db=whole_edge fall=1
let pole_ghz = pole_hz / 1e9
let stage2_pole_ghz = stage2_pole_hz / 1e9
let stage3_pole_ghz = stage3_pole_hz / 1e9
let limiter_bw_ghz = limiter_bw_hz / 1e9
print pole_ghz stage2_pole_ghz stage3_pole_ghz limiter_bw_ghz
.endc
.end
