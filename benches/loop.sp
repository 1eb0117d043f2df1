loop: offset-loop gain broken at the sense input, and the channel's low corner from IN
.include benches/lib/channel.sp
.include benches/lib/photodiode.sp

* CLOSED CHANNEL
xpd in 0 photodiode
iin 0 in dc 20u ac 1

* OPEN CHANNEL
* The offset loop's sense input is fed back through 1 kH and driven through 1 F, so the loop is
* closed at DC only.
.include benches/lib/open_channel.sp
xopen vdd vddl code0 code1 code2 outp_open outn_open average average sense_p sense_n open_channel

lbreak_p outp_open sense_p 1k
lbreak_n outn_open sense_n 1k
vtest_p test_p 0 dc 0 ac 0.5
vtest_n test_n 0 dc 0 ac -0.5
ctest_p test_p sense_p 1
ctest_n test_n sense_n 1

.control
save all
+ @n.xrx.xol.xmgp.nsg13_lv_nmos[vds] @n.xrx.xol.xmgp.nsg13_lv_nmos[vdss]
+ @n.xrx.xol.xmgn.nsg13_lv_nmos[vds] @n.xrx.xol.xmgn.nsg13_lv_nmos[vdss]
+ @n.xrx.xol.xmgt.nsg13_lv_nmos[vds] @n.xrx.xol.xmgt.nsg13_lv_nmos[vdss]
+ @n.xrx.xol.xmdp.nsg13_lv_nmos[vds] @n.xrx.xol.xmdp.nsg13_lv_nmos[vdss]
+ @n.xrx.xol.xmdn.nsg13_lv_nmos[vds] @n.xrx.xol.xmdn.nsg13_lv_nmos[vdss]
+ @n.xrx.xol.xmdt.nsg13_lv_nmos[vds] @n.xrx.xol.xmdt.nsg13_lv_nmos[vdss]
+ @n.xrx.xol.xmcp.nsg13_lv_nmos[vds] @n.xrx.xol.xmcp.nsg13_lv_nmos[vdss]
+ @n.xrx.xol.xmcn.nsg13_lv_nmos[vds] @n.xrx.xol.xmcn.nsg13_lv_nmos[vdss]
op
* CODE AND SUPPLY AT THE CHANNEL'S PINS
let half = v(vdd) / 2
let code_applied = (v(xrx.code0_b) gt half) + 2*(v(xrx.code1_b) gt half) + 4*(v(xrx.code2_b) gt half)
let supply_v = v(vdd)
echo "code_applied = $&code_applied"
echo "supply_v = $&supply_v"

* GAIN PAIRS AND CORRECTION PAIR IN SATURATION
let first_p_mv = 1e3 * (@n.xrx.xol.xmgp.nsg13_lv_nmos[vds] - @n.xrx.xol.xmgp.nsg13_lv_nmos[vdss])
let first_n_mv = 1e3 * (@n.xrx.xol.xmgn.nsg13_lv_nmos[vds] - @n.xrx.xol.xmgn.nsg13_lv_nmos[vdss])
let first_tail_mv = 1e3 * (@n.xrx.xol.xmgt.nsg13_lv_nmos[vds] - @n.xrx.xol.xmgt.nsg13_lv_nmos[vdss])
let second_p_mv = 1e3 * (@n.xrx.xol.xmdp.nsg13_lv_nmos[vds] - @n.xrx.xol.xmdp.nsg13_lv_nmos[vdss])
let second_n_mv = 1e3 * (@n.xrx.xol.xmdn.nsg13_lv_nmos[vds] - @n.xrx.xol.xmdn.nsg13_lv_nmos[vdss])
let second_tail_mv = 1e3 * (@n.xrx.xol.xmdt.nsg13_lv_nmos[vds] - @n.xrx.xol.xmdt.nsg13_lv_nmos[vdss])
let correction_p_mv = 1e3 * (@n.xrx.xol.xmcp.nsg13_lv_nmos[vds] - @n.xrx.xol.xmcp.nsg13_lv_nmos[vdss])
let correction_n_mv = 1e3 * (@n.xrx.xol.xmcn.nsg13_lv_nmos[vds] - @n.xrx.xol.xmcn.nsg13_lv_nmos[vdss])
print first_p_mv first_n_mv first_tail_mv second_p_mv second_n_mv second_tail_mv correction_p_mv correction_n_mv
let gain_cm = (v(xrx.xol.gainp) + v(xrx.xol.gainn)) / 2
let drive_cm = (v(xrx.xol.drivep) + v(xrx.xol.driven)) / 2
let filter_cm = (v(xrx.xol.filtp) + v(xrx.xol.filtn)) / 2
print filter_cm gain_cm drive_cm
let gain_margins = vector(6)
let gain_margins[0] = first_p_mv
let gain_margins[1] = first_n_mv
let gain_margins[2] = first_tail_mv
let gain_margins[3] = second_p_mv
let gain_margins[4] = second_n_mv
let gain_margins[5] = second_tail_mv
let gain_margin_min_mv = vecmin(gain_margins)
echo "gain_margin_min_mv = $&gain_margin_min_mv"

ac dec 20 1 10g
let loop = -(v(outp_open) - v(outn_open)) / (v(sense_p) - v(sense_n))
let loop_db = db(loop)
let loop_deg = 180 / pi * cph(loop)
meas ac dc_loop_db find loop_db at=1
meas ac unity_hz when loop_db=0 fall=1
meas ac unity_deg find loop_deg when loop_db=0 fall=1
let dc_loop_gain = 10 ^ (dc_loop_db / 20)
let unity_gain_khz = unity_hz / 1e3
let phase_margin_deg = 180 + unity_deg
echo "dc_loop_gain = $&dc_loop_gain"
echo "unity_gain_khz = $&unity_gain_khz"
echo "phase_margin_deg = $&phase_margin_deg"

* GAIN STAGES OF THE OPEN LOOP
let first_stage = (v(xopen.xol.gainp) - v(xopen.xol.gainn)) / (v(xopen.xol.filtp) - v(xopen.xol.filtn))
let second_stage = (v(xopen.xol.drivep) - v(xopen.xol.driven)) / (v(xopen.xol.gainp) - v(xopen.xol.gainn))
let first_db = db(first_stage)
let second_db = db(second_stage)
meas ac first_gain_db find first_db at=1
meas ac second_gain_db find second_db at=1
let first_edge = first_gain_db - 3
let second_edge = second_gain_db - 3
meas ac first_pole_hz when first_db=first_edge fall=1
meas ac second_pole_hz when second_db=second_edge fall=1
let first_gain = 10 ^ (first_gain_db / 20)
let second_gain = 10 ^ (second_gain_db / 20)
let first_pole_mhz = first_pole_hz / 1e6
let second_pole_mhz = second_pole_hz / 1e6
print first_gain second_gain first_pole_mhz second_pole_mhz

* low corner of the transimpedance from IN, coupling and loop together
let zt = db(v(outp) - v(outn))
meas ac zt_band find zt at=100e6
let corner_level = zt_band - 3
meas ac corner_hz when zt=corner_level rise=1
let corner_khz = corner_hz / 1e3
echo "corner_khz = $&corner_khz"
.endc
.end
