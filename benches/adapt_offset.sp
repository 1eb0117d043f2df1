adapt_offset: combined offset of two power detectors and the comparator, referred to band power
.param tone_high=0.057 tone_low=0.036 tone_on=1 trim_high=0 trim_low=0 band=1

vsupply vdd 0 dc {vdd}

* BIAS CELL
xbias vdd 0 ib_tia ib_eq ib_la ib_ol ib_det ib_inj ib_ap ib_rl ib_pdi ib_pdr ib_cmp bias
xd_tia ib_tia ib_tia 0 0 sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xd_eq ib_eq ib_eq 0 0 sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xd_la ib_la ib_la 0 0 sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xd_ol ib_ol ib_ol 0 0 sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xd_det ib_det ib_det 0 0 sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xd_inj ib_inj ib_inj 0 0 sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xd_ap ib_ap ib_ap 0 0 sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xd_rl ib_rl ib_rl 0 0 sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* SOURCE
* Both detectors see the same two tones, 1.25 GHz for the high band and 0.1 GHz for the low band.
* Each tone's amplitude (V peak to peak a side) gives its band the output that 60 mVpp of PRBS7
* gives at tt. Preamp output at VDD - 0.2 V behind 1 kohm a side, each detector with its own resistors.
btone tone 0 v = {tone_on} * ({tone_high / 2} * sin(2 * pi * 1.25e9 * time) + {tone_low / 2} * sin(2 * pi * 1e8 * time))
bsrcp_in srcp_in 0 v = v(vdd) - 0.2 + v(tone)
bsrcn_in srcn_in 0 v = v(vdd) - 0.2 - v(tone)
bsrcp_ref srcp_ref 0 v = v(vdd) - 0.2 + v(tone)
bsrcn_ref srcn_ref 0 v = v(vdd) - 0.2 - v(tone)
xrsp_in srcp_in inp_in 0 rppd w=2u l=7.44u
xrsn_in srcn_in inn_in 0 rppd w=2u l=7.44u
xrsp_ref srcp_ref inp_ref 0 rppd w=2u l=7.44u
xrsn_ref srcn_ref inn_ref 0 rppd w=2u l=7.44u

* DETECTORS
xdet_in vdd 0 inp_in inn_in in_highp in_highn in_lowp in_lown ib_pdi power_detector
xdet_ref vdd 0 inp_ref inn_ref ref_highp ref_highn ref_lowp ref_lown ib_pdr power_detector

* TRIM
* Bench-side series sources on IN's positive outputs
btrim_high cmp_highp in_highp v = {trim_high}
btrim_low cmp_lowp in_lowp v = {trim_low}

* CONTROLS
* Static levels, CLK low, so that the operating point leaves the latch in reset
vtck tck_src 0 dc {vdd}
xrtck tck_src tck 0 rppd w=2u l=7.44u
xinv_clk clk tck vdd 0 sg13g2_inv_1
vband band_src 0 dc {band * vdd}
xrband band_src band_in 0 rppd w=2u l=7.44u
xbuf_band band band_in vdd 0 sg13g2_buf_1
xrswap 0 swap_in 0 rppd w=2u l=7.44u
xbuf_swap swap swap_in vdd 0 sg13g2_buf_1

* COMPARATOR
xcmp vdd 0 clk band swap cmp_highp in_highn cmp_lowp in_lown ref_highp ref_highn ref_lowp ref_lown
+ decide ib_cmp adapt_comparator
cdecide decide 0 5f  $ logic input and wire, estimated

.control
set num_threads=1
save v(in_highp) v(in_highn) v(in_lowp) v(in_lown) v(ref_highp) v(ref_highn) v(ref_lowp) v(ref_lown)
+ v(vdd) v(xcmp.pal) v(xcmp.par)

* METHOD
* The offset is the input-side output difference that the comparator sees as a tie, over the band's
* slope in volts per dB. Equal tones give the detectors' difference and the band's output. The
* comparator's own offset is its preamplifier's static output at idle inputs, over its gain. The
* latch's offset behind the preamplifier is left out.

* IDLE
alterparam tone_on=0
reset
op
let supply_v = v(vdd)
echo "supply_v = $&supply_v"
let idle_high = (v(in_highp) - v(in_highn)) - (v(ref_highp) - v(ref_highn))
let idle_low = (v(in_lowp) - v(in_lown)) - (v(ref_lowp) - v(ref_lown))
let rest_high = v(ref_highp) - v(ref_highn)
let rest_low = v(ref_lowp) - v(ref_lown)
let idle_high_mv = 1e3 * idle_high
let idle_low_mv = 1e3 * idle_low
print idle_high_mv idle_low_mv
let minus_high = -idle_high
let minus_low = -idle_low
let plus_high = minus_high + 1e-3
let plus_low = minus_low + 1e-3
set minus_h = "$&minus_high"
set minus_l = "$&minus_low"
set plus_h = "$&plus_high"
set plus_l = "$&plus_low"
set rest_h = "$&rest_high"
set rest_l = "$&rest_low"

* COMPARATOR OFFSET
* Detector difference trimmed out, then 1 mV of IN lead for the gain
alterparam trim_high=$minus_h
alterparam trim_low=$minus_l
alterparam band=1
reset
op
let pa = v(xcmp.pal) - v(xcmp.par)
set pa_h0 = "$&pa"
alterparam trim_high=$plus_h
reset
op
let pa = v(xcmp.pal) - v(xcmp.par)
set pa_h1 = "$&pa"
alterparam trim_high=$minus_h
alterparam band=0
reset
op
let pa = v(xcmp.pal) - v(xcmp.par)
set pa_l0 = "$&pa"
alterparam trim_low=$plus_l
reset
op
let pa = v(xcmp.pal) - v(xcmp.par)
set pa_l1 = "$&pa"
let gain_high = ($pa_h1 - $pa_h0) / 1e-3
let gain_low = ($pa_l1 - $pa_l0) / 1e-3
let cmp_high = -$pa_h0 / gain_high
let cmp_low = -$pa_l0 / gain_low
let cmp_high_mv = 1e3 * cmp_high
let cmp_low_mv = 1e3 * cmp_low
print gain_high gain_low cmp_high_mv cmp_low_mv
set cmp_h = "$&cmp_high"
set cmp_l = "$&cmp_low"

* EQUAL INPUTS
alterparam trim_high=0
alterparam trim_low=0
alterparam band=1
alterparam tone_on=1
reset
tran 20p 150n 0 40p
let diff_high = (v(in_highp) - v(in_highn)) - (v(ref_highp) - v(ref_highn))
let diff_low = (v(in_lowp) - v(in_lown)) - (v(ref_lowp) - v(ref_lown))
let sig_high = v(ref_highp) - v(ref_highn) - $rest_h
let sig_low = v(ref_lowp) - v(ref_lown) - $rest_l
meas tran eq_high avg diff_high from=110n to=150n
meas tran eq_low avg diff_low from=110n to=150n
meas tran out_high avg sig_high from=110n to=150n
meas tran out_low avg sig_low from=110n to=150n

* SLOPE
* From the reference detector's own output and the band's law, which the power_detector bench
* gives at tt as 1.95 (high) and 1.5 (low). A law of 2 would read the low band's offset 25 % low.
let slope_high = out_high * (10^(1.95 / 20) - 1)
let slope_low = out_low * (10^(1.5 / 20) - 1)

* RESULT
* Positive when the input side wins at equal power
let offset_db = (eq_high - $cmp_h) / slope_high
let offset_low_db = (eq_low - $cmp_l) / slope_low
let offset_detector_db = eq_high / slope_high
let offset_detector_low_db = eq_low / slope_low
let eq_high_mv = 1e3 * eq_high
let eq_low_mv = 1e3 * eq_low
let out_high_mv = 1e3 * out_high
let out_low_mv = 1e3 * out_low
let slope_mv_db = 1e3 * slope_high
let slope_low_mv_db = 1e3 * slope_low
let cmp_high_db = $cmp_h / slope_high
print eq_high_mv eq_low_mv out_high_mv out_low_mv cmp_high_db offset_detector_low_db
echo "slope_mv_db = $&slope_mv_db"
echo "slope_low_mv_db = $&slope_low_mv_db"
echo "offset_detector_db = $&offset_detector_db"
echo "offset_db = $&offset_db"
echo "offset_low_db = $&offset_low_db"
.endc
.end
