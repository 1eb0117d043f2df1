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
