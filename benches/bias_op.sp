bias cell operating point
vsupply vdd 0 dc {vdd}
xbias vdd 0 ib1x ib2 ib3 ib4 ib5 ib6 ib7 ib8 ib9 ib10 ib11 bias
.include benches/lib/loop_diodes.sp
xloop ib7 ib8 ib9 ib10 ib11 0 loop_diodes

* BLOCK DIODES
vblock ib1x ib1 dc 0
xl1 ib1 ib1 0 0 sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xl2 ib2 ib2 0 0 sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xl3 ib3 ib3 0 0 sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xl4 ib4 ib4 0 0 sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xl5 ib5 ib5 0 0 sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* HIGHEST BLOCK PIN
vpin ib6x 0 dc 0.75
vmeas ib6 ib6x dc 0

* LOAD RESISTORS
* Two rppd shapes that the blocks use as loads, each read with 0.2 V across it
vload_long long 0 dc 0.2
xrload_long long 0 0 rppd w=4u l=25u b=0
vload_short short 0 dc 0.2
xrload_short short 0 0 rppd w=2u l=4u b=0

.control
op

* CURRENTS
let iref_ua = 1e6*abs(@n.xbias.xm4.nsg13_lv_pmos[ids])
let ictat_ua = 1e6*abs(@n.xbias.xmdrive.nsg13_lv_pmos[ids])
let iblock_ua = 1e6*i(vblock)
let iinj_ua = 1e6*i(vmeas)
let isupply_ua = -1e6*i(vsupply)
print iref_ua ictat_ua iblock_ua iinj_ua isupply_ua

* LOAD DROPS
let ixr_mv = 1e3*i(vblock)*0.2/abs(i(vload_long))
let ixr_short_mv = 1e3*i(vblock)*0.2/abs(i(vload_short))
print ixr_mv ixr_short_mv

* CORE
let v_r1_mv = 1e3*v(xbias.r1top)
let vds_m1_mv = 1e3*@n.xbias.xm1.nsg13_lv_nmos[vds]
let vds_m2_mv = 1e3*@n.xbias.xm2.nsg13_lv_nmos[vds]
let vsd_m3_mv = 1e3*@n.xbias.xm3.nsg13_lv_pmos[vds]
let vsd_m4_mv = 1e3*@n.xbias.xm4.nsg13_lv_pmos[vds]
let v_base = v(xbias.base)
let v_collector = v(xbias.collector)
let vbc_mv = 1e3*(v_base - v_collector)
let kick_na = 1e9*abs(@n.xbias.xmkick.nsg13_lv_pmos[ids])
let pull_ua = 1e6*abs(@n.xbias.xmpull.nsg13_lv_nmos[ids])
print v_r1_mv vds_m1_mv vds_m2_mv vsd_m3_mv vsd_m4_mv v_base v_collector vbc_mv kick_na pull_ua

* HEADROOM
* Both halves of the output held at the highest block pin; the smaller margin is printed
let margin_ptat = @n.xbias.xmo6.nsg13_lv_pmos[vds] - @n.xbias.xmo6.nsg13_lv_pmos[vdss]
let margin_ctat = @n.xbias.xmo6_vbe.nsg13_lv_pmos[vds] - @n.xbias.xmo6_vbe.nsg13_lv_pmos[vdss]
let margin_out_mv = 1e3*margin_ptat
if margin_ctat < margin_ptat
  let margin_out_mv = 1e3*margin_ctat
end
let margin_m3_mv = 1e3*(@n.xbias.xm3.nsg13_lv_pmos[vds] - @n.xbias.xm3.nsg13_lv_pmos[vdss])
let margin_m3c_mv = 1e3*(@n.xbias.xm3c.nsg13_lv_pmos[vds] - @n.xbias.xm3c.nsg13_lv_pmos[vdss])
let margin_drive_mv = 1e3*(@n.xbias.xmdrive.nsg13_lv_pmos[vds] - @n.xbias.xmdrive.nsg13_lv_pmos[vdss])
print margin_out_mv margin_m3_mv margin_m3c_mv margin_drive_mv
.endc
.end
