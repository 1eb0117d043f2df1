bias cell operating point
vsupply vdd 0 dc {vdd}
xbias vdd 0 ib1 ib2 ib3 ib4 ib5 ib6 bias
vblock ib1 ib1x dc 0
xl1 ib1x ib1x 0 0 sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xl2 ib2 ib2 0 0 sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xl3 ib3 ib3 0 0 sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xl4 ib4 ib4 0 0 sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xl5 ib5 ib5 0 0 sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* highest block pin
vpin ib6x 0 dc 0.75
vmeas ib6 ib6x dc 0

* LOAD RESISTORS
* Two rppd geometries that the blocks use as loads, each read with 0.2 V across it
vload_long long 0 dc 0.2
xrload_long long 0 0 rppd w=4u l=25u b=0
vload_short short 0 dc 0.2
xrload_short short 0 0 rppd w=2u l=4u b=0

.control
op
let iout_ua = 1e6*i(vmeas)
let iref_ua = 1e6*abs(@n.xbias.xm4.nsg13_lv_pmos[ids])
let ictat_ua = 1e6*abs(@n.xbias.xmdrive.nsg13_lv_pmos[ids])
let iblock_ua = 1e6*i(vblock)
let ixr_mv = 1e3*i(vblock)*0.2/abs(i(vload_long))
let ixr_short_mv = 1e3*i(vblock)*0.2/abs(i(vload_short))
let isupply_ua = -1e6*i(vsupply)
let v_r1_mv = 1e3*v(xbias.r1top)
let v_base = v(xbias.base)
let v_collector = v(xbias.collector)
let v_kick = v(xbias.kick)
let i_kick_na = 1e9*abs(@n.xbias.xmkick.nsg13_lv_pmos[ids])
let kick_share_pct = 100*i_kick_na*1e-9/(iref_ua*1e-6)
let v_pin = v(ib1x)
let margin_out = @n.xbias.xmp_inj.nsg13_lv_pmos[vds] - @n.xbias.xmp_inj.nsg13_lv_pmos[vdss]
let margin_m1 = @n.xbias.xm1.nsg13_lv_nmos[vds]
let vds_m2 = @n.xbias.xm2.nsg13_lv_nmos[vds]
let margin_m4 = @n.xbias.xm4.nsg13_lv_pmos[vds] - @n.xbias.xm4.nsg13_lv_pmos[vdss]
let margin_m4c = @n.xbias.xm4c.nsg13_lv_pmos[vds] - @n.xbias.xm4c.nsg13_lv_pmos[vdss]
let margin_m3 = @n.xbias.xm3.nsg13_lv_pmos[vds] - @n.xbias.xm3.nsg13_lv_pmos[vdss]
let margin_m3c = @n.xbias.xm3c.nsg13_lv_pmos[vds] - @n.xbias.xm3c.nsg13_lv_pmos[vdss]
let margin_m2c = @n.xbias.xm2c.nsg13_lv_nmos[vds] - @n.xbias.xm2c.nsg13_lv_nmos[vdss]
let margin_drive = @n.xbias.xmdrive.nsg13_lv_pmos[vds] - @n.xbias.xmdrive.nsg13_lv_pmos[vdss]
let margin_qc = @n.xbias.xmqc.nsg13_lv_pmos[vds] - @n.xbias.xmqc.nsg13_lv_pmos[vdss]
let v_bc = v(xbias.base) - v(xbias.collector)
print iref_ua ictat_ua iblock_ua iout_ua ixr_mv ixr_short_mv isupply_ua v_r1_mv v_base v_collector v_bc v_kick i_kick_na kick_share_pct v_pin
let v_ngate = v(xbias.ngate)
let v_ncas = v(xbias.ncas)
let v_pcas = v(xbias.pcas)
let v_ptat_gate = v(xbias.ptat_gate)
let v_fold = v(xbias.fold)
let ip_tia = 1e6*abs(@n.xbias.xmp_tia.nsg13_lv_pmos[ids])
let ic_tia = 1e6*abs(@n.xbias.xmc_tia.nsg13_lv_pmos[ids])
let vsd3 = @n.xbias.xm3.nsg13_lv_pmos[vds]
let vsd3c = @n.xbias.xm3c.nsg13_lv_pmos[vds]
let vdss3c = @n.xbias.xm3c.nsg13_lv_pmos[vdss]
let vdss3 = @n.xbias.xm3.nsg13_lv_pmos[vdss]
let vsd4 = @n.xbias.xm4.nsg13_lv_pmos[vds]
let vsd4c = @n.xbias.xm4c.nsg13_lv_pmos[vds]
let vdss4c = @n.xbias.xm4c.nsg13_lv_pmos[vdss]
let margin_ctat = @n.xbias.xmc_inj.nsg13_lv_pmos[vds] - @n.xbias.xmc_inj.nsg13_lv_pmos[vdss]
let ic_npn_ua = 1e6*@q.xbias.xq1.qnpn13g2[ic]
let ib_npn_na = 1e9*@q.xbias.xq1.qnpn13g2[ib]
let ip_inj = 1e6*abs(@n.xbias.xmp_inj.nsg13_lv_pmos[ids])
let ic_inj = 1e6*abs(@n.xbias.xmc_inj.nsg13_lv_pmos[ids])
let rlong = 0.2/abs(i(vload_long))
print ip_inj ic_inj rlong
print margin_ctat ic_npn_ua ib_npn_na
print ip_tia ic_tia vsd3 vdss3 vsd3c vdss3c vsd4 vsd4c vdss4c
print v_ngate v_ncas v_pcas v_ptat_gate v_fold
print margin_out margin_m1 vds_m2 margin_m4 margin_m4c margin_m3 margin_m3c margin_m2c margin_drive margin_qc
.endc
.end
