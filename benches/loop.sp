loop: offset-loop gain broken at the sense input, and the channel's low corner from IN
.include benches/lib/channel.sp
.include benches/lib/photodiode.sp

* CLOSED CHANNEL
xpd in 0 photodiode
iin 0 in dc 20u ac 1

* OPEN CHANNEL
* The same cells and wire loads as rx_analog, with the loop's sense input fed back through 1 kH and
* driven through 1 F, so the loop is closed at DC only.
xbias_open vdd 0 ib_tia_open ib_eq_open ib_la_open ib_ol_open ib_det_open ib_inj_open bias
cib_open1 ib_tia_open 0 20f
cib_open2 ib_eq_open 0 20f
cib_open3 ib_la_open 0 20f
cib_open4 ib_ol_open 0 20f
cib_open5 ib_det_open 0 20f
cib_open6 ib_inj_open 0 20f
xbuf_code0 code0_open code0 vdd 0 sg13g2_buf_1
xbuf_code1 code1_open code1 vdd 0 sg13g2_buf_1
xbuf_code2 code2_open code2 vdd 0 sg13g2_buf_1
xbuf_swa swa_open 0 vdd 0 sg13g2_buf_1
xbuf_swb swb_open 0 vdd 0 sg13g2_buf_1
xpd_open in_open 0 photodiode
iin_open 0 in_open dc 20u
xinj_open vdd 0 in_open ib_inj_open swa_open swb_open injector
cin_open in_open 0 15f
xtia_open vdd 0 in_open ib_tia_open tia_p_open tia_n_open tia
ctia_open_p tia_p_open 0 5f
ctia_open_n tia_n_open 0 5f
xeq_open vdd 0 tia_p_open tia_n_open eq_p_open eq_n_open ib_eq_open code0_open code1_open code2_open equalizer
ceq_open_p eq_p_open 0 8f
ceq_open_n eq_n_open 0 8f
xla_open vdd 0 eq_p_open eq_n_open outp_open outn_open ib_la_open fb_p_open fb_n_open limiter
cfb_open_p fb_p_open 0 5f
cfb_open_n fb_n_open 0 5f
xol_open vdd 0 sense_p sense_n fb_p_open fb_n_open ib_ol_open offset_loop
cout_open_p outp_open 0 20f
cout_open_n outn_open 0 20f
xdet_open vdd 0 outp_open outn_open det_open ib_det_open detector
cdet_open det_open 0 0.15p
xlatch_open outp_open outn_open vddl 0 vddl 0 cml_latch

lbreak_p outp_open sense_p 1k
lbreak_n outn_open sense_n 1k
vtest_p test_p 0 dc 0 ac 0.5
vtest_n test_n 0 dc 0 ac -0.5
ctest_p test_p sense_p 1
ctest_n test_n sense_n 1

.control
op
* CODE AND SUPPLY AT THE CHANNEL'S PINS
let half = v(vdd) / 2
let code_applied = (v(xrx.code0_b) gt half) + 2*(v(xrx.code1_b) gt half) + 4*(v(xrx.code2_b) gt half)
let supply_v = v(vdd)
echo "code_applied = $&code_applied"
echo "supply_v = $&supply_v"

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

* low corner of the transimpedance from IN, coupling and loop together
let zt = db(v(outp) - v(outn))
meas ac zt_band find zt at=100e6
let corner_level = zt_band - 3
meas ac corner_hz when zt=corner_level rise=1
let corner_khz = corner_hz / 1e3
echo "corner_khz = $&corner_khz"
.endc
.end
