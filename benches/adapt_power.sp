adapt_power: supply power of the adaptive loop's blocks while the comparator is clocked
.include benches/lib/code.sp
.include benches/lib/loop_diodes.sp

vdd vdd 0 {vdd}
vloop vloop 0 {vdd}

* BIAS CELL, the loop's five outputs into the loop's blocks
xbias vdd 0 ib1 ib2 ib3 ib4 ib5 ib6 ib_ap ib_rl ib_pdi ib_pdr ib_cmp bias
xother ib1 ib2 ib3 ib4 ib5 0 loop_diodes
xinj ib6 ib6 0 0 sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* DATA NODES AT THEIR OPERATING POINTS
* The limiter input and output rest near these common modes at tt, behind their loads.
vcm_in cm_in 0 0.96
vcm_out cm_out 0 {vdd - 0.26}
xr_ip cm_in eq_p 0 rppd w=2u l=4.7u
xr_in cm_in eq_n 0 rppd w=2u l=4.7u
xr_op cm_out outp 0 rppd w=2u l=4.7u
xr_on cm_out outn 0 rppd w=2u l=4.7u

* CONTROLS, swing at its reset word, TCK at 50 MHz
vtck tck 0 pulse(0 {vdd} 5n 1n 1n 9n 20n)
vband band 0 0
vswap swap 0 pulse(0 {vdd} 15n 1n 1n 19n 40n)
vadapt adapt 0 {vdd}
xinv_adapt adapt_n adapt vloop 0 sg13g2_inv_1
xgate_tck cmp_clk tck adapt_n vloop 0 sg13g2_nor2_1
xbuf_band band_b band vloop 0 sg13g2_buf_1
xbuf_swap swap_b swap vloop 0 sg13g2_buf_1
vsw0 sw0 0 {vdd*code_bit(swing_reset, 0)}
vsw1 sw1 0 {vdd*code_bit(swing_reset, 1)}
vsw2 sw2 0 {vdd*code_bit(swing_reset, 2)}
vsw3 sw3 0 {vdd*code_bit(swing_reset, 3)}
vsw4 sw4 0 {vdd*code_bit(swing_reset, 4)}
vsw5 sw5 0 {vdd*code_bit(swing_reset, 5)}
vsw6 sw6 0 {vdd*code_bit(swing_reset, 6)}
vsw7 sw7 0 {vdd*code_bit(swing_reset, 7)}
vsw8 sw8 0 {vdd*code_bit(swing_reset, 8)}
vsw9 sw9 0 {vdd*code_bit(swing_reset, 9)}
xbuf0 sw0_b sw0 vloop 0 sg13g2_buf_1
xbuf1 sw1_b sw1 vloop 0 sg13g2_buf_1
xbuf2 sw2_b sw2 vloop 0 sg13g2_buf_1
xbuf3 sw3_b sw3 vloop 0 sg13g2_buf_1
xbuf4 sw4_b sw4 vloop 0 sg13g2_buf_1
xbuf5 sw5_b sw5 vloop 0 sg13g2_buf_1
xbuf6 sw6_b sw6 vloop 0 sg13g2_buf_1
xbuf7 sw7_b sw7 vloop 0 sg13g2_buf_1
xbuf8 sw8_b sw8 vloop 0 sg13g2_buf_1
xbuf9 sw9_b sw9 vloop 0 sg13g2_buf_1

* LOOP BLOCKS, as joined in rx_analog
xap vloop 0 eq_p eq_n ap_p ap_n ib_ap adapt_preamp
xrl vloop 0 outp outn rl_p rl_n sw0_b sw1_b sw2_b sw3_b sw4_b sw5_b sw6_b sw7_b sw8_b sw9_b ib_rl reference_limiter
cw_ap_p ap_p 0 5f
cw_ap_n ap_n 0 5f
cw_rl_p rl_p 0 5f
cw_rl_n rl_n 0 5f
xpdi vloop 0 ap_p ap_n in_hp in_hn in_lp in_ln ib_pdi power_detector
xpdr vloop 0 rl_p rl_n ref_hp ref_hn ref_lp ref_ln ib_pdr power_detector
xcmp vloop 0 cmp_clk band_b swap_b in_hp in_hn in_lp in_ln ref_hp ref_hn ref_lp ref_ln decide ib_cmp adapt_comparator
cdecide decide 0 5f

.control
save v(vloop) i(vloop) v(vdd) v(decide)
* The comparator is dynamic and its idle state metastable, so the power is a transient average.
tran 20p 205n 0 100p
let supply_v = v(vdd)[0]
echo "supply_v = $&supply_v"
let loop_supply = -v(vloop) * i(vloop)
meas tran blocks_w avg loop_supply from=85n to=205n
* The bias cell's five outputs for the loop, 20 uA each from VDD
let bias_w = 5 * 20e-6 * supply_v
let power_mw = (blocks_w + bias_w) * 1e3
let blocks_mw = blocks_w * 1e3
echo "blocks_mw = $&blocks_mw"
echo "power_mw = $&power_mw"
.endc
.end
