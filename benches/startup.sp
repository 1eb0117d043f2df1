bias start-up from an all-zero state
vsupply vdd 0 dc {vdd} pwl(0 0 1u {vdd})
xbias vdd 0 ib1 ib2 ib3 ib4 ib5 ib6x bias

* BLOCK DIODES
xl1 ib1 ib1 0 0 sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xl2 ib2 ib2 0 0 sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xl3 ib3 ib3 0 0 sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xl4 ib4 ib4 0 0 sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xl5 ib5 ib5 0 0 sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
vmeas ib6x ib6 dc 0
xl6 ib6 ib6 0 0 sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

.control
save i(vmeas) v(vdd)

* OPERATING POINT
op
let iref_op = i(vmeas)
let iref_op_ua = 1e6*iref_op
let supply = v(vdd)
let iref_low = 10e-6
let iref_high = 40e-6
print iref_op_ua

* FAST RAMP
tran 2n 3.2u uic
meas tran iref_fast find i(vmeas) at=3u

* SLOW RAMP
* The step is capped so that the 10 ms ramp stays near 2000 points. Displacement current into the
* gates is near 1 nA here, so a core that starts only by coupling shows up in one ramp or the other.
let ramp_end = op1.supply
alter @vsupply[pwl] = [ 0 0 10m $&ramp_end ]
tran 5u 10.004m 0 5u uic
meas tran iref_slow find i(vmeas) at=10.002m

* RESULT
let ratio_fast = tran1.iref_fast/op1.iref_op
let ratio_slow = iref_slow/op1.iref_op
print ratio_fast ratio_slow
let worse = ratio_fast
if abs(ratio_slow - 1) > abs(ratio_fast - 1)
  let worse = ratio_slow
end
* No ratio is printed when the operating point itself is off its window
if op1.iref_op > op1.iref_low & op1.iref_op < op1.iref_high
  let bias_ratio = worse
  print bias_ratio
else
  echo "reference current at the operating point out of its window, no bias_ratio"
end
.endc
.end
