injector tone amplitude from the bias at DC
vsupply vdd 0 dc {vdd}
xbias vdd 0 ib1 ib2 ib3 ib4 ib5 ib_inj ib7 ib8 ib9 ib10 ib11 bias
.include benches/lib/loop_diodes.sp
xloop ib7 ib8 ib9 ib10 ib11 0 loop_diodes
xl1 ib1 ib1 0 0 sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xl2 ib2 ib2 0 0 sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xl3 ib3 ib3 0 0 sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xl4 ib4 ib4 0 0 sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xl5 ib5 ib5 0 0 sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* TIA INPUT
* The CG source sits near 0.2 V, so the input is held there.
vin in 0 dc 0.2
vswa swa 0 dc 0
vswb swb 0 dc 0
xinj vdd 0 in ib_inj swa swb injector

.control

* BOTH OFF
op
let off_ua = 1e6*i(vin)
let pin_ua = 1e6*abs(@n.xbias.xmo6.nsg13_lv_pmos[ids]) + 1e6*abs(@n.xbias.xmo6_vbe.nsg13_lv_pmos[ids])
let supply = v(vdd)

* ONE ON
alter vswa dc = $&supply
op
let half_ua = 1e6*i(vin)

* BOTH ON
alter vswb dc = $&op1.supply
op
let on_ua = 1e6*i(vin)
let margin_source_mv = 1e3*(@n.xinj.xmsource_a.nsg13_lv_pmos[vds] - @n.xinj.xmsource_a.nsg13_lv_pmos[vdss])
let v_common = v(xinj.common_a)
let v_mirror = v(xinj.mirror)
let v_pin = v(ib_inj)
let injector_dc_app_ua = on_ua - op1.off_ua
let pin_ua = op1.pin_ua
let off_ua = op1.off_ua
let half_ua = op2.half_ua
print pin_ua v_pin off_ua half_ua on_ua v_common v_mirror margin_source_mv injector_dc_app_ua
.endc
.end
