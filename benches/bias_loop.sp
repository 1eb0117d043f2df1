bias Vbe loop gain from the fold node's impedance, loop closed and collector held
vsupply vdd 0 dc {vdd}

* CLOSED
xclosed vdd 0 c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 c11 bias
.include benches/lib/loop_diodes.sp
xloopc c7 c8 c9 c10 c11 0 loop_diodes
xlc1 c1 c1 0 0 sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xlc2 c2 c2 0 0 sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xlc3 c3 c3 0 0 sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xlc4 c4 c4 0 0 sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xlc5 c5 c5 0 0 sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xlc6 c6 c6 0 0 sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
iclosed 0 xclosed.fold dc 0 ac 1

* COLLECTOR HELD
* The collector is held for AC only. The operating point stays the closed loop's, and the common
* source's transconductance is the one controlled source taken out, so every path of the loop,
* the compensation included, is broken (Blackman).
xheld vdd 0 h1 h2 h3 h4 h5 h6 h7 h8 h9 h10 h11 bias
xlooph h7 h8 h9 h10 h11 0 loop_diodes
xlh1 h1 h1 0 0 sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xlh2 h2 h2 0 0 sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xlh3 h3 h3 0 0 sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xlh4 h4 h4 0 0 sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xlh5 h5 h5 0 0 sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xlh6 h6 h6 0 0 sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
cheld xheld.collector 0 1
iheld 0 xheld.fold dc 0 ac 1

.control
save v(xclosed.fold) v(xheld.fold)
ac dec 40 10 10g

* RETURN RATIO
let loop_gain = v(xheld.fold)/v(xclosed.fold) - 1
let loop_db = db(loop_gain)
let loop_phase = 180/pi*cph(loop_gain)
let dc_loop_gain_db = loop_db[0]
let dc_loop_phase = loop_phase[0]
meas ac unity_hz when loop_db=0 fall=1
meas ac phase_at_unity find loop_phase at=unity_hz
let unity_khz = unity_hz/1e3
let phase_margin_deg = 180 + phase_at_unity
print dc_loop_gain_db dc_loop_phase unity_khz phase_margin_deg
print loop_db[40] loop_phase[40] loop_db[80] loop_phase[80] loop_db[120] loop_phase[120] loop_db[160] loop_phase[160] loop_db[200] loop_phase[200] loop_db[240] loop_phase[240] loop_db[280] loop_phase[280]
.endc
.end
