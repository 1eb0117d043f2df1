adapt_comparator: decision delay, coarse input offset and operand selection

vsupply vdd 0 dc {vdd}

* BIAS CELL
xbias vdd 0 ib_tia ib_eq ib_la ib_ol ib_det ib_inj ib_ap ib_rl ib_pdi ib_pdr ib_cmpx bias
vib ib_cmpx ib_cmp dc 0
xd_tia ib_tia ib_tia 0 0 sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xd_eq ib_eq ib_eq 0 0 sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xd_la ib_la ib_la 0 0 sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xd_ol ib_ol ib_ol 0 0 sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xd_det ib_det ib_det 0 0 sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xd_inj ib_inj ib_inj 0 0 sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xd_ap ib_ap ib_ap 0 0 sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xd_rl ib_rl ib_rl 0 0 sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xd_pdi ib_pdi ib_pdi 0 0 sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xd_pdr ib_pdr ib_pdr 0 0 sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* CLOCK AND CONTROLS
* TCK at 50 MHz, inverted by a kit cell, so CLK rises at 10 ns + k 20 ns. BAND and SWAP change at
* CLK's fall: cycles 0 to 3 take the high band, 4 to 7 the low band, SWAP toggles every cycle,
* and from cycle 8 on BAND is high and SWAP low for the offset ramp.
vtck tck_src 0 pulse(0 {vdd} 0 100p 100p 9.9n 20n)
xrtck tck_src tck 0 rppd w=2u l=7.44u
xinv_clk clk tck vdd 0 sg13g2_inv_1
vband band_src 0 pwl(0 {vdd} 80n {vdd} 80.2n 0 160n 0 160.2n {vdd})
xrband band_src band_in 0 rppd w=2u l=7.44u
xbuf_band band band_in vdd 0 sg13g2_buf_1
vswap swap_src 0 pwl(0 0 20n 0 20.2n {vdd} 40n {vdd} 40.2n 0 60n 0 60.2n {vdd} 80n {vdd} 80.2n 0 100n 0 100.2n {vdd} 120n {vdd} 120.2n 0 140n 0 140.2n {vdd} 160n {vdd} 160.2n 0)
xrswap swap_src swap_in 0 rppd w=2u l=7.44u
xbuf_swap swap swap_in vdd 0 sg13g2_buf_1

* INPUTS
* Each input is a source behind 100 kohm and 0.12 pF, an estimate of the detector's last filter
* section, at VDD - 0.72 V like the detector outputs at tt. The high band of IN leads REF by 1 mV,
* then ramps from -4 to +4 mV; the low band of REF leads IN by 20 mV, and the low band sits 30 mV
* above the high band.
.param base={vdd - 0.72}
vdh dh 0 pwl(0 1m 180n 1m 180.2n -4m 980n 4m)
bihp sihp 0 v = {base} + 0.5*v(dh)
bihn sihn 0 v = {base} - 0.5*v(dh)
vrhp srhp 0 dc {base}
vrhn srhn 0 dc {base}
vilp silp 0 dc {base + 0.03}
viln siln 0 dc {base + 0.03}
vrlp srlp 0 dc {base + 0.04}
vrln srln 0 dc {base + 0.02}
xr_in_highp sihp in_highp 0 rhigh w=0.5u l=34u
c_in_highp in_highp 0 0.12p
xr_in_highn sihn in_highn 0 rhigh w=0.5u l=34u
c_in_highn in_highn 0 0.12p
xr_in_lowp silp in_lowp 0 rhigh w=0.5u l=34u
c_in_lowp in_lowp 0 0.12p
xr_in_lown siln in_lown 0 rhigh w=0.5u l=34u
c_in_lown in_lown 0 0.12p
xr_ref_highp srhp ref_highp 0 rhigh w=0.5u l=34u
c_ref_highp ref_highp 0 0.12p
xr_ref_highn srhn ref_highn 0 rhigh w=0.5u l=34u
c_ref_highn ref_highn 0 0.12p
xr_ref_lowp srlp ref_lowp 0 rhigh w=0.5u l=34u
c_ref_lowp ref_lowp 0 0.12p
xr_ref_lown srln ref_lown 0 rhigh w=0.5u l=34u
c_ref_lown ref_lown 0 0.12p

* COMPARATOR
vcmp vdd vdd_cmp dc 0
xdut vdd_cmp 0 clk band swap in_highp in_highn in_lowp in_lown ref_highp ref_highn ref_lowp ref_lown decide ib_cmp adapt_comparator
cdecide decide 0 5f  $ logic input and wire, estimated

.control
set num_threads=1
save v(clk) v(decide) v(band) v(swap) v(dh) v(vdd) i(vcmp) i(vib)
+ @n.xdut.xmta.nsg13_lv_pmos[vds] @n.xdut.xmta.nsg13_lv_pmos[vdss]
+ @n.xdut.xmtb.nsg13_lv_pmos[vds] @n.xdut.xmtb.nsg13_lv_pmos[vdss]
tran 0.1n 1000n
let half = v(vdd)[0] / 2
let supply_v = v(vdd)[0]
echo "supply_v = $&supply_v"

* CURRENT
* Static current is read late in a low clock phase, because the operating point can leave the latch
* metastable. The mean over the whole run includes the switching charge.
meas tran i_static avg i(vcmp) from=123n to=129.5n
meas tran i_bias avg i(vib) from=123n to=129.5n
let current_ma = 1e3 * (i_static + i_bias)
echo "current_ma = $&current_ma"
let current_avg_ma = 1e3 * mean(i(vcmp))
print current_avg_ma

* TAIL MARGIN
* Read in the same quiet window as the static current
let vds_a = @n.xdut.xmta.nsg13_lv_pmos[vds]
let vdss_a = @n.xdut.xmta.nsg13_lv_pmos[vdss]
let vds_b = @n.xdut.xmtb.nsg13_lv_pmos[vds]
let vdss_b = @n.xdut.xmtb.nsg13_lv_pmos[vdss]
meas tran tail_vds avg vds_a from=123n to=129.5n
meas tran tail_vdss avg vdss_a from=123n to=129.5n
meas tran tail_vds_b avg vds_b from=123n to=129.5n
meas tran tail_vdss_b avg vdss_b from=123n to=129.5n
let tail_a = abs(tail_vds) - abs(tail_vdss)
let tail_b = abs(tail_vds_b) - abs(tail_vdss_b)
let margin_min_mv = 1e3 * tail_a
if tail_b < tail_a
  let margin_min_mv = 1e3 * tail_b
end
echo "margin_min_mv = $&margin_min_mv"

* OPERAND SELECTION
* DECIDE is read 3 ns after each rise and 0.5 ns before the next
compose expected values 1 0 1 0 0 1 0 1
let select_errors = 0
let k = 0
while k < 8
  let t_early = 13e-9 + 20e-9 * k
  let t_late = 29.5e-9 + 20e-9 * k
  meas tran d_early find v(decide) at=$&t_early
  meas tran d_late find v(decide) at=$&t_late
  if (d_early > half) ne expected[k]
    let select_errors = select_errors + 1
  end
  if (d_late > half) ne expected[k]
    let select_errors = select_errors + 1
  end
  let k = k + 1
end
echo "select_errors = $&select_errors"

* DECISION DELAY
* 1 mV of overdrive in cycles 1 to 3, where DECIDE falls, rises and falls again
compose delays values 0 0 0
let k = 1
while k < 4
  let rise_index = k + 1
  meas tran t_clk when v(clk)=$&half rise=$&rise_index
  meas tran t_dec when v(decide)=$&half cross=1 from=$&t_clk
  let delays[k - 1] = t_dec - t_clk
  let k = k + 1
end
let delays_ns = 1e9 * delays
print delays_ns
let delay_ns = vecmax(delays_ns)
echo "delay_ns = $&delay_ns"

* INPUT OFFSET
* IN's high band leads by d, ramped in 0.2 mV steps a cycle; the offset is the d midway
* between the last low and the first high decision, positive when IN must lead to win. The
* search starts at cycle 11, because the inputs' 12 ns time constant has not yet followed the
* ramp's 5 mV start at cycle 9.
let offset_mv = 999
let k = 11
while k < 49
  let t_rise = 10e-9 + 20e-9 * k
  let t_read = t_rise + 9e-9
  meas tran d_read find v(decide) at=$&t_read
  meas tran d_in find v(dh) at=$&t_rise
  if (d_read > half) and (offset_mv > 900)
    let offset_mv = 1e3 * d_in - 0.1
  end
  let k = k + 1
end
echo "offset_mv = $&offset_mv"
.endc
.end
