bias cell operating point
vsupply vdd 0 dc {vdd}
xbias vdd 0 ib1 ib2 ib3 ib4 ib5 ib6 bias
xl1 ib1 ib1 0 0 sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xl2 ib2 ib2 0 0 sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xl3 ib3 ib3 0 0 sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xl4 ib4 ib4 0 0 sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xl5 ib5 ib5 0 0 sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* highest block pin
vpin ib6x 0 dc 0.75
vmeas ib6 ib6x dc 0

.control
op
let iout_ua = 1e6*i(vmeas)
let iref_ua = 1e6*abs(@n.xbias.xm4.nsg13_lv_pmos[ids])
let isupply_ua = -1e6*i(vsupply)
let v_ngate = v(xbias.ngate)
let v_pgate = v(xbias.pgate)
let v_kick = v(xbias.kick)
let v_pin = v(ib1)
let margin_out = @n.xbias.xmo6.nsg13_lv_pmos[vds] - @n.xbias.xmo6.nsg13_lv_pmos[vdss]
let margin_m2 = @n.xbias.xm2.nsg13_lv_nmos[vds] - @n.xbias.xm2.nsg13_lv_nmos[vdss]
let margin_m4 = @n.xbias.xm4.nsg13_lv_pmos[vds] - @n.xbias.xm4.nsg13_lv_pmos[vdss]
print iref_ua iout_ua isupply_ua v_ngate v_pgate v_kick v_pin margin_out margin_m2 margin_m4
.endc
.end
