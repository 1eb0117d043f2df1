power_detector: band response, law, settling and ripple of one detector on the preamp's source impedance
.param amp=0.12 freq=1.25g pattern=0

vsupply vdd 0 dc {vdd}

* BIAS CELL
xbias vdd 0 ib_tia ib_eq ib_la ib_ol ib_det ib_inj ib_ap ib_rl ib_pdix ib_pdr ib_cmp bias
vib ib_pdix ib_pdi dc 0
xd_tia ib_tia ib_tia 0 0 sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xd_eq ib_eq ib_eq 0 0 sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xd_la ib_la ib_la 0 0 sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xd_ol ib_ol ib_ol 0 0 sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xd_det ib_det ib_det 0 0 sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xd_inj ib_inj ib_inj 0 0 sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xd_ap ib_ap ib_ap 0 0 sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xd_rl ib_rl ib_rl 0 0 sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xd_pdr ib_pdr ib_pdr 0 0 sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xd_cmp ib_cmp ib_cmp 0 0 sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* SOURCE
* Preamp output modelled as a differential source at VDD - 0.2 V behind 1 kohm a side. A tone
* (pattern=0) or PRBS7 at 2.5 Gb/s with 30 ps edges (pattern=1), amp in V peak to peak a side.
btone tone 0 v = sin(2 * pi * {freq} * time)
vprbs prbs 0 pwl(
+ 0p 1 2785p 1 2815p -1 5185p -1 5215p 1 5585p 1 5615p -1 7585p -1 7615p 1 8385p 1 8415p -1 
+ 9985p -1 10015p 1 10385p 1 10415p -1 10785p -1 10815p 1 11185p 1 11215p -1 12385p -1 
+ 12415p 1 13985p 1 14015p -1 14785p -1 14815p 1 15185p 1 15215p -1 16385p -1 16415p 1 
+ 16785p 1 16815p -1 17185p -1 17215p 1 17985p 1 18015p -1 18785p -1 18815p 1 19985p 1 
+ 20015p -1 20385p -1 20415p 1 20785p 1 20815p -1 21185p -1 21215p 1 21585p 1 21615p -1 
+ 22385p -1 22415p 1 24385p 1 24415p -1 24785p -1 24815p 1 25185p 1 25215p -1 26785p -1 
+ 26815p 1 27985p 1 28015p -1 29185p -1 29215p 1 29585p 1 29615p -1 30385p -1 30415p 1 
+ 30785p 1 30815p -1 31585p -1 31615p 1 32385p 1 32415p -1 32785p -1 32815p 1 33585p 1 
+ 33615p -1 33985p -1 34015p 1 34385p 1 34415p -1 34785p -1 34815p 1 35585p 1 35615p -1 
+ 35985p -1 36015p 1 37585p 1 37615p -1 37985p -1 38015p 1 38785p 1 38815p -1 39985p -1 
+ 40015p 1 40785p 1 40815p -1 41185p -1 41215p 1 41585p 1 41615p -1 42385p -1 42415p 1 
+ 42785p 1 42815p -1 43185p -1 43215p 1 44385p 1 44415p -1 44785p -1 44815p 1 45985p 1 
+ 46015p -1 46785p -1 46815p 1 47585p 1 47615p -1 48385p -1 48415p 1 48785p 1 48815p -1 
+ 49185p -1 49215p 1 49585p 1 49615p -1 49985p -1 50015p 1 50385p 1 50415p -1 50785p -1 
+ 50800p 1
+ ) r=0 td={1-pattern}
btone_on tone_on 0 v = {1-pattern}
bprbs_on prbs_on 0 v = {pattern}
bsrcp srcp 0 v = v(vdd) - 0.2 + v(tone_on) * v(tone) * {amp/2} + v(prbs_on) * v(prbs) * {amp/2}
bsrcn srcn 0 v = v(vdd) - 0.2 - v(tone_on) * v(tone) * {amp/2} - v(prbs_on) * v(prbs) * {amp/2}
vacp srcp srcp_r dc 0 ac 0.5
vacn srcn srcn_r dc 0 ac -0.5
xrsp srcp_r inp 0 rppd w=2u l=7.44u
xrsn srcn_r inn 0 rppd w=2u l=7.44u

* DETECTOR
vdet vdd vdd_det dc 0
xdut vdd_det 0 inp inn highp highn lowp lown ib_pdi power_detector

* COMPARATOR LOAD
* Estimated 20 fF on each output: two transmission gates and a share of the input pair
chp highp 0 20f
chn highn 0 20f
clp lowp 0 20f
cln lown 0 20f

.control
set num_threads=1
save v(highp) i(vacp) v(inp) v(highn) v(lowp) v(lown) v(vdd) i(vdet) i(vib)
+ @n.xdut.xmhtp.nsg13_lv_nmos[vds] @n.xdut.xmhtp.nsg13_lv_nmos[vdss]
+ @n.xdut.xmhtn.nsg13_lv_nmos[vds] @n.xdut.xmhtn.nsg13_lv_nmos[vdss]
+ @n.xdut.xmlt.nsg13_lv_nmos[vds] @n.xdut.xmlt.nsg13_lv_nmos[vdss]
+ @n.xdut.xmth1.nsg13_lv_nmos[vds] @n.xdut.xmth1.nsg13_lv_nmos[vdss]
+ @n.xdut.xmth2.nsg13_lv_nmos[vds] @n.xdut.xmth2.nsg13_lv_nmos[vdss]
+ @n.xdut.xmtl1.nsg13_lv_nmos[vds] @n.xdut.xmtl1.nsg13_lv_nmos[vdss]
+ @n.xdut.xmtl2.nsg13_lv_nmos[vds] @n.xdut.xmtl2.nsg13_lv_nmos[vdss]
+ v(xdut.hampp) v(xdut.hampn) v(xdut.hsig) v(xdut.lsig) v(inp)
alterparam amp=0
reset
op

* IDLE POINT
let supply_v = v(vdd)
echo "supply_v = $&supply_v"
let idle_high = v(highp) - v(highn)
let idle_low = v(lowp) - v(lown)
let idle_high_mv = 1e3 * idle_high
let idle_low_mv = 1e3 * idle_low
let amp_cm = (v(xdut.hampp) + v(xdut.hampn)) / 2
let rect_cm = v(xdut.hsig)
print idle_high_mv idle_low_mv amp_cm rect_cm
let current_ma = 1e3 * (i(vdet) + i(vib))
echo "current_ma = $&current_ma"
compose margins values 0 0 0 0 0 0 0
let margins[0] = @n.xdut.xmhtp.nsg13_lv_nmos[vds] - @n.xdut.xmhtp.nsg13_lv_nmos[vdss]
let margins[1] = @n.xdut.xmhtn.nsg13_lv_nmos[vds] - @n.xdut.xmhtn.nsg13_lv_nmos[vdss]
let margins[2] = @n.xdut.xmlt.nsg13_lv_nmos[vds] - @n.xdut.xmlt.nsg13_lv_nmos[vdss]
let margins[3] = @n.xdut.xmth1.nsg13_lv_nmos[vds] - @n.xdut.xmth1.nsg13_lv_nmos[vdss]
let margins[4] = @n.xdut.xmth2.nsg13_lv_nmos[vds] - @n.xdut.xmth2.nsg13_lv_nmos[vdss]
let margins[5] = @n.xdut.xmtl1.nsg13_lv_nmos[vds] - @n.xdut.xmtl1.nsg13_lv_nmos[vdss]
let margins[6] = @n.xdut.xmtl2.nsg13_lv_nmos[vds] - @n.xdut.xmtl2.nsg13_lv_nmos[vdss]
let margin_min_mv = 1e3 * vecmin(margins)
echo "margin_min_mv = $&margin_min_mv"
set idle_h = "$&idle_high"

set idle_l = "$&idle_low"

* INPUT CAPACITANCE
* Differential drive, so the value holds the input pair's Miller charge as the preamp sees it
ac lin 3 0.5g 1.5g
let y_in = i(vacp) / v(inp)
let y_imag = imag(y_in)
meas ac y_im find y_imag at=1g
let cin_ff = 1e15 * abs(y_im) / (2 * pi * 1e9)
echo "cin_ff = $&cin_ff"

* BAND RESPONSE
* 120 mVpp tones, each starting at t = 0 from the idle point, so two of the runs also give the
* settling time. Outputs are averaged over the last 40 ns and taken from the idle point.
alterparam amp=0.12
alterparam pattern=0
alterparam freq=100meg
* differential peak to peak of the band-response tones
let tone_mv = 2 * 0.12 * 1e3
echo "tone_mv = $&tone_mv"
reset
tran 20p 200n 0 20p
let outh = v(highp) - v(highn) - $idle_h
let outl = v(lowp) - v(lown) - $idle_l
meas tran avg_h avg outh from=160n to=200n
meas tran avg_l avg outl from=160n to=200n
let high_100m_mv = 1e3 * avg_h
let low_100m_mv = 1e3 * avg_l
echo "high_100m_mv = $&high_100m_mv"
echo "low_100m_mv = $&low_100m_mv"
let errl = abs(outl - avg_l) / abs(avg_l)
let late_low = vecmax((errl gt 0.01) * time)
set settle_low = "$&late_low"
set low_full = "$&avg_l"

alterparam freq=300meg
reset
tran 20p 200n 0 20p
let outh = v(highp) - v(highn) - $idle_h
let outl = v(lowp) - v(lown) - $idle_l
meas tran avg_h avg outh from=160n to=200n
meas tran avg_l avg outl from=160n to=200n
let high_300m_mv = 1e3 * avg_h
let low_300m_mv = 1e3 * avg_l
echo "high_300m_mv = $&high_300m_mv"
echo "low_300m_mv = $&low_300m_mv"

alterparam freq=1.25g
reset
tran 20p 200n 0 20p
let outh = v(highp) - v(highn) - $idle_h
let outl = v(lowp) - v(lown) - $idle_l
meas tran avg_h avg outh from=160n to=200n
meas tran avg_l avg outl from=160n to=200n
let high_1g25_mv = 1e3 * avg_h
let low_1g25_mv = 1e3 * avg_l
echo "high_1g25_mv = $&high_1g25_mv"
echo "low_1g25_mv = $&low_1g25_mv"
let errh = abs(outh - avg_h) / abs(avg_h)
let late_high = vecmax((errh gt 0.01) * time)
set settle_high = "$&late_high"
set high_full = "$&avg_h"

alterparam freq=2g
reset
tran 20p 200n 0 20p
let outh = v(highp) - v(highn) - $idle_h
let outl = v(lowp) - v(lown) - $idle_l
meas tran avg_h avg outh from=160n to=200n
meas tran avg_l avg outl from=160n to=200n
let high_2g_mv = 1e3 * avg_h
let low_2g_mv = 1e3 * avg_l
echo "high_2g_mv = $&high_2g_mv"
echo "low_2g_mv = $&low_2g_mv"

* The high band above the data's main lobe, so that the model's fit has its upper poles
alterparam freq=3g
reset
tran 5p 200n 0 5p
let outh = v(highp) - v(highn) - $idle_h
meas tran avg_h avg outh from=160n to=200n
let high_3g_mv = 1e3 * avg_h
echo "high_3g_mv = $&high_3g_mv"

alterparam freq=5g
reset
tran 5p 200n 0 5p
let outh = v(highp) - v(highn) - $idle_h
meas tran avg_h avg outh from=160n to=200n
let high_5g_mv = 1e3 * avg_h
echo "high_5g_mv = $&high_5g_mv"

let settle_high_ns = 1e9 * $settle_high
let settle_low_ns = 1e9 * $settle_low
let settle_ns = settle_high_ns
if settle_low_ns > settle_high_ns
  let settle_ns = settle_low_ns
end
print settle_high_ns settle_low_ns
echo "settle_ns = $&settle_ns"

* LAW
* Half the amplitude, high band at 1.25 GHz and low band at 0.1 GHz
alterparam amp=0.06
alterparam freq=1.25g
reset
tran 20p 200n 0 20p
let outh = v(highp) - v(highn) - $idle_h
meas tran half_h avg outh from=160n to=200n
let high_law = ln($high_full / half_h) / ln(2)
echo "high_law = $&high_law"
alterparam freq=100meg
reset
tran 20p 200n 0 20p
let outl = v(lowp) - v(lown) - $idle_l
meas tran half_l avg outl from=160n to=200n
let low_law = ln($low_full / half_l) / ln(2)
echo "low_law = $&low_law"

* PRBS7 RIPPLE
* 100 mVpp, peak to peak over the last pattern period against the mean
alterparam amp=0.1
alterparam pattern=1
reset
tran 20p 200n 0 20p
let outh = v(highp) - v(highn) - $idle_h
let outl = v(lowp) - v(lown) - $idle_l
meas tran prbs_h avg outh from=149.2n to=200n
meas tran prbs_l avg outl from=149.2n to=200n
meas tran pp_h pp outh from=149.2n to=200n
meas tran pp_l pp outl from=149.2n to=200n
let prbs_high_mv = 1e3 * prbs_h
let prbs_low_mv = 1e3 * prbs_l
print prbs_high_mv prbs_low_mv
let ripple_pct = 100 * pp_h / prbs_h
let ripple_low_pct = 100 * pp_l / prbs_l
echo "ripple_pct = $&ripple_pct"
echo "ripple_low_pct = $&ripple_low_pct"
.endc
.end
