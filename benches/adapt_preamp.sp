adapt_preamp: adaptive loop preamplifier on the limiter input of the channel
.include benches/lib/channel.sp
.include benches/lib/photodiode.sp

* LIGHT
xpd in 0 photodiode
iin 0 in dc 20u ac 1

* COPY FOR THE INPUT CAPACITANCE AND THE SATURATED LEVEL
* Fed by a 1 GHz tone through rppd of about the equalizer's output resistance, biased from a bias
* cell of its own, so that the channel's own preamplifier keeps its current.
xbias_copy vdd 0 cb1 cb2 cb3 cb4 cb5 cb6 ib_copy cb8 cb9 cb10 cb11 bias
.include benches/lib/loop_diodes.sp
xcopy_diodes cb1 cb2 cb3 cb4 cb5 0 loop_diodes
xcopy_diodes2 cb6 cb8 cb9 cb10 cb11 0 loop_diodes
vtone_cm tone_cm 0 0.9
vtone_p tone_p tone_cm dc 0 ac 0.5 sin(0 0.2 1g)
vtone_n tone_n tone_cm dc 0 ac -0.5 sin(0 -0.2 1g)
xrtone_p tone_p sense_p 0 rppd w=2u l=4.7u
xrtone_n tone_n sense_n 0 rppd w=2u l=4.7u
vsense_p sense_p sat_in_p dc 0
vsense_n sense_n sat_in_n dc 0
xsat vdd 0 sat_in_p sat_in_n sat_p sat_n ib_copy adapt_preamp
csat_p sat_p 0 15f               $ estimate of one power_detector input
csat_n sat_n 0 15f

.control
save v(outp) v(outn) v(vdd) v(xrx.code0_b) v(xrx.code1_b) v(xrx.code2_b)
+ v(xrx.eq_p) v(xrx.eq_n) v(xrx.ap_p) v(xrx.ap_n) v(sat_p) v(sat_n) i(vsense_p) v(sat_in_p)
+ v(xrx.xap.a1p) v(xrx.xap.a1n) v(xrx.xap.a2p) v(xrx.xap.a2n)
+ @n.xrx.xap.xm1t.nsg13_lv_nmos[ids] @n.xrx.xap.xm2t.nsg13_lv_nmos[ids] @n.xrx.xap.xm3t.nsg13_lv_nmos[ids]
+ @n.xrx.xap.xm1t.nsg13_lv_nmos[vds] @n.xrx.xap.xm1t.nsg13_lv_nmos[vdss]
+ @n.xrx.xap.xm2t.nsg13_lv_nmos[vds] @n.xrx.xap.xm2t.nsg13_lv_nmos[vdss]
+ @n.xrx.xap.xm3t.nsg13_lv_nmos[vds] @n.xrx.xap.xm3t.nsg13_lv_nmos[vdss]
+ @n.xrx.xap.xm1p.nsg13_lv_nmos[vds] @n.xrx.xap.xm1p.nsg13_lv_nmos[vdss]
+ @n.xrx.xap.xm2p.nsg13_lv_nmos[vds] @n.xrx.xap.xm2p.nsg13_lv_nmos[vdss]
+ @n.xrx.xap.xm3p.nsg13_lv_nmos[vds] @n.xrx.xap.xm3p.nsg13_lv_nmos[vdss]
op
* CODE AND SUPPLY AT THE CHANNEL'S PINS
let half = v(vdd) / 2
let code_applied = (v(xrx.code0_b) gt half) + 2*(v(xrx.code1_b) gt half) + 4*(v(xrx.code2_b) gt half)
let supply_v = v(vdd)
echo "code_applied = $&code_applied"
echo "supply_v = $&supply_v"

* OPERATING POINT
let vin_cm = (v(xrx.eq_p) + v(xrx.eq_n)) / 2
let stage1_cm = (v(xrx.xap.a1p) + v(xrx.xap.a1n)) / 2
let stage2_cm = (v(xrx.xap.a2p) + v(xrx.xap.a2n)) / 2
let vout_cm = (v(xrx.ap_p) + v(xrx.ap_n)) / 2
let tail1_margin_mv = 1e3 * (@n.xrx.xap.xm1t.nsg13_lv_nmos[vds] - @n.xrx.xap.xm1t.nsg13_lv_nmos[vdss])
let tail2_margin_mv = 1e3 * (@n.xrx.xap.xm2t.nsg13_lv_nmos[vds] - @n.xrx.xap.xm2t.nsg13_lv_nmos[vdss])
let tail3_margin_mv = 1e3 * (@n.xrx.xap.xm3t.nsg13_lv_nmos[vds] - @n.xrx.xap.xm3t.nsg13_lv_nmos[vdss])
let pair1_margin_mv = 1e3 * (@n.xrx.xap.xm1p.nsg13_lv_nmos[vds] - @n.xrx.xap.xm1p.nsg13_lv_nmos[vdss])
let pair2_margin_mv = 1e3 * (@n.xrx.xap.xm2p.nsg13_lv_nmos[vds] - @n.xrx.xap.xm2p.nsg13_lv_nmos[vdss])
let pair3_margin_mv = 1e3 * (@n.xrx.xap.xm3p.nsg13_lv_nmos[vds] - @n.xrx.xap.xm3p.nsg13_lv_nmos[vdss])
print vin_cm stage1_cm stage2_cm vout_cm pair1_margin_mv pair2_margin_mv pair3_margin_mv
echo "tail1_margin_mv = $&tail1_margin_mv"
echo "tail2_margin_mv = $&tail2_margin_mv"
echo "tail3_margin_mv = $&tail3_margin_mv"
compose margins values 0 0 0
let margins[0] = tail1_margin_mv
let margins[1] = tail2_margin_mv
let margins[2] = tail3_margin_mv
let margin_min_mv = vecmin(margins)
let current_ma = 1e3 * (@n.xrx.xap.xm1t.nsg13_lv_nmos[ids] + @n.xrx.xap.xm2t.nsg13_lv_nmos[ids] + @n.xrx.xap.xm3t.nsg13_lv_nmos[ids] + 20e-6)
echo "vout_cm = $&vout_cm"
echo "margin_min_mv = $&margin_min_mv"
echo "current_ma = $&current_ma"

* GAIN, BANDWIDTH AND INPUT CAPACITANCE
ac dec 100 100k 20g
let gain = db((v(xrx.ap_p) - v(xrx.ap_n)) / (v(xrx.eq_p) - v(xrx.eq_n)))
meas ac gain_db find gain at=100e6
let gain_edge = gain_db - 3
meas ac bw_hz when gain=gain_edge fall=1 from=100e6
meas ac gain_peak_db max gain from=100e6 to=20e9
let bw_ghz = bw_hz / 1e9
* The stages are directly coupled, so the gain is flat down to the sweep's start. The start is then
* printed as the corner, an upper bound that keeps the channel model's high-pass below the data band.
meas ac gain_start_db find gain at=100e3
if gain_start_db > gain_edge
  let low_corner_mhz = 0.1
else
  meas ac low_hz when gain=gain_edge rise=1 to=100e6
  let low_corner_mhz = low_hz / 1e6
end
let cin = imag(i(vsense_p) / v(sat_in_p)) / (2 * pi * frequency)
meas ac cin_f find cin at=1e9
let cin_ff = cin_f * 1e15
echo "bw_ghz = $&bw_ghz"
echo "gain_peak_db = $&gain_peak_db"
echo "low_corner_mhz = $&low_corner_mhz"
echo "cin_ff = $&cin_ff"

* CHANNEL WITH THE LOOP'S LOADS, as in the ac bench
let zt = db(v(outp) - v(outn))
meas ac zt_dbohm find zt at=100e6
let target = zt_dbohm - 3
meas ac channel_bw_hz when zt=target fall=1 from=100e6
let channel_bw_ghz = channel_bw_hz / 1e9
echo "channel_bw_ghz = $&channel_bw_ghz"

* SATURATED OUTPUT
* Peak-to-peak differential output of the copy for 0.4 Vpp differential at 1 GHz, over the last two periods.
tran 2p 4n
let sat_diff = v(sat_p) - v(sat_n)
meas tran sat_max max sat_diff from=2n to=4n
meas tran sat_min min sat_diff from=2n to=4n
let sat_mv = 1e3 * (sat_max - sat_min)
echo "sat_mv = $&sat_mv"
.endc
.end
