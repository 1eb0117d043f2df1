bias start-up from an all-zero state
vsupply vdd 0 dc {vdd} pwl(0 0 1u {vdd})
xbias vdd 0 ib1x ib2 ib3 ib4 ib5 ib6x ib7 ib8 ib9 ib10 ib11 bias
.include benches/lib/loop_diodes.sp
xloop ib7 ib8 ib9 ib10 ib11 0 loop_diodes

* BLOCK DIODES
vblock ib1x ib1 dc 0
xl1 ib1 ib1 0 0 sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xl2 ib2 ib2 0 0 sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xl3 ib3 ib3 0 0 sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xl4 ib4 ib4 0 0 sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xl5 ib5 ib5 0 0 sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
vmeas ib6x ib6 dc 0
xl6 ib6 ib6 0 0 sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

.control
save i(vmeas) i(vblock) v(vdd) @n.xbias.xmkick.nsg13_lv_pmos[ids] @n.xbias.xm4.nsg13_lv_pmos[ids]

* OPERATING POINT
op
let iref_op = i(vmeas)
let iblock_op = i(vblock)
let icore_op = abs(@n.xbias.xm4.nsg13_lv_pmos[ids])
let ikick_op = abs(@n.xbias.xmkick.nsg13_lv_pmos[ids])
let iref_op_ua = 1e6*iref_op
let iblock_op_ua = 1e6*iblock_op
let icore_op_ua = 1e6*icore_op
let supply = v(vdd)
let iref_low = 10e-6
let iref_high = 40e-6
print iref_op_ua iblock_op_ua icore_op_ua

* FAST RAMP
tran 2n 3.2u uic
meas tran iref_fast find i(vmeas) at=3u
meas tran iblock_fast find i(vblock) at=3u
meas tran ikick_fast find @n.xbias.xmkick.nsg13_lv_pmos[ids] at=3u

* SLOW RAMP
* The step is capped so that the 10 ms ramp stays near 2000 points. Displacement current into the
* gates is near 1 nA here, so a core that starts only by coupling shows up in one ramp or the other.
let ramp_end = op1.supply
alter @vsupply[pwl] = [ 0 0 10m $&ramp_end ]
tran 5u 10.004m 0 5u uic
meas tran iref_slow find i(vmeas) at=10.002m
meas tran iblock_slow find i(vblock) at=10.002m
meas tran ikick_slow find @n.xbias.xmkick.nsg13_lv_pmos[ids] at=10.002m

* KICK AT REST
* The kick must be off once the core runs, so its share of the core current is read at the
* operating point and at the end of both ramps.
let kick_op_pct = 100*op1.ikick_op/op1.icore_op
let kick_fast_pct = 100*abs(tran1.ikick_fast)/op1.icore_op
let kick_slow_pct = 100*abs(ikick_slow)/op1.icore_op
let kick_pct = kick_op_pct
if kick_fast_pct > kick_pct
  let kick_pct = kick_fast_pct
end
if kick_slow_pct > kick_pct
  let kick_pct = kick_slow_pct
end
let kick_na = 1e9*op1.ikick_op
print kick_na kick_op_pct kick_fast_pct kick_slow_pct kick_pct

* RESULT
let ratio_fast = tran1.iref_fast/op1.iref_op
let ratio_slow = iref_slow/op1.iref_op
let ratio_block_fast = tran1.iblock_fast/op1.iblock_op
let ratio_block_slow = iblock_slow/op1.iblock_op
print ratio_fast ratio_slow ratio_block_fast ratio_block_slow
let worse = ratio_fast
if abs(ratio_slow - 1) > abs(worse - 1)
  let worse = ratio_slow
end
if abs(ratio_block_fast - 1) > abs(worse - 1)
  let worse = ratio_block_fast
end
if abs(ratio_block_slow - 1) > abs(worse - 1)
  let worse = ratio_block_slow
end

* No ratio is printed when the operating point is off its window or the kick still conducts
if op1.iref_op > op1.iref_low & op1.iref_op < op1.iref_high & kick_pct < 1
  let bias_ratio = worse
  print bias_ratio
else
  echo "operating current out of its window or kick above 1 % of the core current, no bias_ratio"
end
.endc
.end
