cmloop: TIA drain common-mode loop broken at the sense pair's gate
.include benches/lib/channel.sp
.include benches/lib/photodiode.sp

* CLOSED CHANNEL
xpd in 0 photodiode
iin 0 in dc 20u

* OPEN CHANNEL
* The TIA's sense pair gate is fed from the drain average through 1 MH and driven through 1 F, so
* the common-mode loop is closed at DC only.
.include benches/lib/open_channel.sp
xopen vdd vddl code0 code1 code2 outp_open outn_open average sense outp_open outn_open open_channel

* BREAK
lbreak average sense 1meg
vtest test 0 dc 0 ac 1
ctest test sense 1

.control
save v(average) v(sense)
op
ac dec 20 1 10g
let loop = -v(average) / v(sense)
let loop_db = db(loop)
let loop_deg = 180 / pi * cph(loop)
meas ac dc_loop_db find loop_db at=1
meas ac unity_hz when loop_db=0 fall=1
meas ac unity_deg find loop_deg when loop_db=0 fall=1
let dc_loop_gain = 10 ^ (dc_loop_db / 20)
let unity_gain_mhz = unity_hz / 1e6
let phase_margin_deg = 180 + unity_deg
echo "dc_loop_gain = $&dc_loop_gain"
echo "unity_gain_mhz = $&unity_gain_mhz"
echo "phase_margin_deg = $&phase_margin_deg"
.endc
.end
