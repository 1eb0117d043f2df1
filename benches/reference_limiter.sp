reference_limiter: swing against the code and limiting from the smallest input
.param wcode = 256
.param vin_pp = 0.1
.func swing_bit(w, b) {floor(w/pow(2, b)) - 2*floor(w/pow(2, b + 1))}

vdd vdd 0 {vdd}
vrl vdd rl_vdd dc 0

* BIAS CELL AND ITS OTHER LOADS
xbias vdd 0 ib1 ib2 ib3 ib4 ib5 ib6 ib7 ib8 ib9 ib10 ib11 bias
xl1 ib1 ib1 0 0 sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xl2 ib2 ib2 0 0 sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xl3 ib3 ib3 0 0 sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xl4 ib4 ib4 0 0 sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xl5 ib5 ib5 0 0 sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
vinj ib6 0 dc 0.75
xl7 ib7 ib7 0 0 sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xl9 ib9 ib9 0 0 sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xl10 ib10 ib10 0 0 sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xl11 ib11 ib11 0 0 sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
cw_ib8 ib8 0 20f                 $ wire, bias line

* SWING CODE, held by the logic
vsw0 sw0 0 {vdd*swing_bit(wcode, 0)}
vsw1 sw1 0 {vdd*swing_bit(wcode, 1)}
vsw2 sw2 0 {vdd*swing_bit(wcode, 2)}
vsw3 sw3 0 {vdd*swing_bit(wcode, 3)}
vsw4 sw4 0 {vdd*swing_bit(wcode, 4)}
vsw5 sw5 0 {vdd*swing_bit(wcode, 5)}
vsw6 sw6 0 {vdd*swing_bit(wcode, 6)}
vsw7 sw7 0 {vdd*swing_bit(wcode, 7)}
vsw8 sw8 0 {vdd*swing_bit(wcode, 8)}
vsw9 sw9 0 {vdd*swing_bit(wcode, 9)}
xbuf0 sw0_b sw0 vdd 0 sg13g2_buf_1
xbuf1 sw1_b sw1 vdd 0 sg13g2_buf_1
xbuf2 sw2_b sw2 vdd 0 sg13g2_buf_1
xbuf3 sw3_b sw3 vdd 0 sg13g2_buf_1
xbuf4 sw4_b sw4 vdd 0 sg13g2_buf_1
xbuf5 sw5_b sw5 vdd 0 sg13g2_buf_1
xbuf6 sw6_b sw6 vdd 0 sg13g2_buf_1
xbuf7 sw7_b sw7 vdd 0 sg13g2_buf_1
xbuf8 sw8_b sw8 vdd 0 sg13g2_buf_1
xbuf9 sw9_b sw9 vdd 0 sg13g2_buf_1

* DATA FROM THE LIMITER OUTPUT
* 16 bits at 2.5 Gb/s with 30 ps edges: 1110000101101000, unit amplitude, scaled below
vpat pat 0 pwl(0 0.5 1.185n 0.5 1.215n -0.5 2.785n -0.5 2.815n 0.5 3.185n 0.5 3.215n -0.5
+ 3.585n -0.5 3.615n 0.5 4.385n 0.5 4.415n -0.5 4.785n -0.5 4.815n 0.5 5.185n 0.5 5.215n -0.5 6.4n -0.5)
vcm cm 0 {vdd - 0.26}
esrc_p src_p cm pat 0 {vin_pp/2}
esrc_n src_n cm pat 0 {-vin_pp/2}
xrs_p src_p inp_src 0 rppd w=2u l=4.7u     $ limiter stage 3 load
xrs_n src_n inn_src 0 rppd w=2u l=4.7u
vcin_p inp_src inp dc 0 ac 0.5    $ input current sense, differential drive in the ac run
vcin_n inn_src inn dc 0 ac 0.5 180

* REFERENCE LIMITER
xrl rl_vdd 0 inp inn outp outn sw0_b sw1_b sw2_b sw3_b sw4_b sw5_b sw6_b sw7_b sw8_b sw9_b ib8 reference_limiter
cdet_p outp 0 15f                $ estimate of one power_detector input, its band filters
cdet_n outn 0 15f

.control
save v(outp) v(outn) v(vdd) v(inp) v(inn) i(vrl) i(vcin_p)
+ v(sw0_b) v(sw1_b) v(sw2_b) v(sw3_b) v(sw4_b) v(sw5_b) v(sw6_b) v(sw7_b) v(sw8_b) v(sw9_b)
+ @n.xrl.xm1t.nsg13_lv_nmos[vds] @n.xrl.xm1t.nsg13_lv_nmos[vdss]
+ @n.xrl.xm2t.nsg13_lv_nmos[vds] @n.xrl.xm2t.nsg13_lv_nmos[vdss]
+ @n.xrl.xm3t.nsg13_lv_nmos[vds] @n.xrl.xm3t.nsg13_lv_nmos[vdss]
+ @n.xrl.xm4t.nsg13_lv_nmos[vds] @n.xrl.xm4t.nsg13_lv_nmos[vdss]
+ @n.xrl.xm5t.nsg13_lv_nmos[vds] @n.xrl.xm5t.nsg13_lv_nmos[vdss]
+ @n.xrl.xmd9.nsg13_lv_nmos[vds] @n.xrl.xmd9.nsg13_lv_nmos[vdss]
+ @n.xrl.xmd8.nsg13_lv_nmos[vds] @n.xrl.xmd8.nsg13_lv_nmos[vdss]
+ @n.xrl.xmd5.nsg13_lv_nmos[vds] @n.xrl.xmd5.nsg13_lv_nmos[vdss]
+ @n.xrl.xmd0.nsg13_lv_nmos[vds] @n.xrl.xmd0.nsg13_lv_nmos[vdss]
+ @n.xrl.xm1p.nsg13_lv_nmos[ids] @n.xrl.xm1n.nsg13_lv_nmos[ids]
set wcodes = ( 32 64 128 512 1023 )

* OPERATING POINT AT W = 1023, balanced input
alterparam wcode = 1023
alterparam vin_pp = 0
reset
op
let supply_v = v(vdd)
echo "supply_v = $&supply_v"
let tail1_margin_mv = 1e3 * (@n.xrl.xm1t.nsg13_lv_nmos[vds] - @n.xrl.xm1t.nsg13_lv_nmos[vdss])
let tail2_margin_mv = 1e3 * (@n.xrl.xm2t.nsg13_lv_nmos[vds] - @n.xrl.xm2t.nsg13_lv_nmos[vdss])
let tail3_margin_mv = 1e3 * (@n.xrl.xm3t.nsg13_lv_nmos[vds] - @n.xrl.xm3t.nsg13_lv_nmos[vdss])
let tail4_margin_mv = 1e3 * (@n.xrl.xm4t.nsg13_lv_nmos[vds] - @n.xrl.xm4t.nsg13_lv_nmos[vdss])
let tail5_margin_mv = 1e3 * (@n.xrl.xm5t.nsg13_lv_nmos[vds] - @n.xrl.xm5t.nsg13_lv_nmos[vdss])
let dac9_margin_mv = 1e3 * (@n.xrl.xmd9.nsg13_lv_nmos[vds] - @n.xrl.xmd9.nsg13_lv_nmos[vdss])
let dac8_margin_mv = 1e3 * (@n.xrl.xmd8.nsg13_lv_nmos[vds] - @n.xrl.xmd8.nsg13_lv_nmos[vdss])
let dac5_margin_mv = 1e3 * (@n.xrl.xmd5.nsg13_lv_nmos[vds] - @n.xrl.xmd5.nsg13_lv_nmos[vdss])
let dac0_margin_mv = 1e3 * (@n.xrl.xmd0.nsg13_lv_nmos[vds] - @n.xrl.xmd0.nsg13_lv_nmos[vdss])
let input_cm = (v(inp) + v(inn)) / 2
let output_tail_v = v(xrl.tail6)
print input_cm output_tail_v tail1_margin_mv tail2_margin_mv tail3_margin_mv tail4_margin_mv tail5_margin_mv dac9_margin_mv dac8_margin_mv dac5_margin_mv dac0_margin_mv
compose margins values 0 0 0 0 0 0 0 0 0
let margins[0] = tail1_margin_mv
let margins[1] = tail2_margin_mv
let margins[2] = tail3_margin_mv
let margins[3] = tail4_margin_mv
let margins[4] = tail5_margin_mv
let margins[5] = dac9_margin_mv
let margins[6] = dac8_margin_mv
let margins[7] = dac5_margin_mv
let margins[8] = dac0_margin_mv
let margin_min_mv = vecmin(margins)
let current_ma = 1e3 * i(vrl)
echo "margin_min_mv = $&margin_min_mv"
echo "current_ma = $&current_ma"

* INPUT CAPACITANCE, differential drive with the pattern off
ac lin 3 0.5g 1.5g
let cin = imag(i(vcin_p) / v(inp)) / (2 * pi * frequency)
meas ac cin_f find cin at=1e9
let cin_ff = 1e15 * cin_f
echo "cin_ff = $&cin_ff"

* LIMITING AT W = 1023
* Swing per side is OUTP's peak-to-peak over the last 12 bits. The rise time is the differential
* output's 20-80 % edge on the single bit after the four zeros, and both crossings must fall on that bit.
alterparam vin_pp = 1
reset
tran 4p 6.4n
meas tran big_max max v(outp) from=1.6n to=6.4n
meas tran big_min min v(outp) from=1.6n to=6.4n
let big_mv = 1e3 * (big_max - big_min)
let vd = v(outp) - v(outn)
meas tran vd_max max vd from=1.6n to=6.4n
meas tran vd_min min vd from=1.6n to=6.4n
let lo20 = vd_min + 0.2 * (vd_max - vd_min)
let hi80 = vd_min + 0.8 * (vd_max - vd_min)
meas tran t20 when vd=lo20 rise=1 from=2.6n to=3.6n
meas tran t80 when vd=hi80 rise=1 from=2.6n to=3.6n
let rise_1vpp_ps = 1e12 * (t80 - t20)
echo "swing_1vpp_mv = $&big_mv"
set big_swing = "$&big_mv"
echo "rise_1vpp_ps = $&rise_1vpp_ps"

alterparam vin_pp = 0.1
reset
tran 4p 6.4n
meas tran small_max max v(outp) from=1.6n to=6.4n
meas tran small_min min v(outp) from=1.6n to=6.4n
let small_mv = 1e3 * (small_max - small_min)
let vd = v(outp) - v(outn)
meas tran vd_max max vd from=1.6n to=6.4n
meas tran vd_min min vd from=1.6n to=6.4n
let lo20 = vd_min + 0.2 * (vd_max - vd_min)
let hi80 = vd_min + 0.8 * (vd_max - vd_min)
meas tran t20_small when vd=lo20 rise=1 from=2.6n to=3.6n
meas tran t80_small when vd=hi80 rise=1 from=2.6n to=3.6n
let rise_ps = 1e12 * (t80_small - t20_small)
let limit_ratio = small_mv / $big_swing
echo "swing_w1023_mv = $&small_mv"
echo "limit_ratio = $&limit_ratio"
echo "rise_ps = $&rise_ps"

* SWING AGAINST THE CODE, 0.1 Vpp in
foreach w 32 64 128 256 512
  alterparam wcode = $w
  reset
  tran 4p 6.4n
  meas tran sw_max max v(outp) from=1.6n to=6.4n
  meas tran sw_min min v(outp) from=1.6n to=6.4n
  let sw_mv = 1e3 * (sw_max - sw_min)
  echo "swing_w{$w}_mv = $&sw_mv"
  * word at the DAC's pins, from the last point of this run
  let last = length(v(outp)) - 1
  let half = v(vdd)[last] / 2
  let word_applied = (v(sw0_b)[last] gt half) + 2*(v(sw1_b)[last] gt half) + 4*(v(sw2_b)[last] gt half)
  + + 8*(v(sw3_b)[last] gt half) + 16*(v(sw4_b)[last] gt half) + 32*(v(sw5_b)[last] gt half)
  + + 64*(v(sw6_b)[last] gt half) + 128*(v(sw7_b)[last] gt half) + 256*(v(sw8_b)[last] gt half)
  + + 512*(v(sw9_b)[last] gt half)
  echo "word_w{$w}_applied = $&word_applied"
  if $w = 256
    echo "swing_mv = $&sw_mv"
  end
end
.endc
.end
