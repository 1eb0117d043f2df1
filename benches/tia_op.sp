tia_op: TIA operating point, transimpedance, poles and noise in the channel
.include benches/lib/channel.sp
.include benches/lib/photodiode.sp

* PHOTODIODE AT ITS MEAN CURRENT
xphoto in 0 photodiode
iphoto 0 in dc 20u ac 1

* Drain probe, driven only in its own .ac
iprobe_signal 0 xrx.xtia.xcore.drain_signal dc 0 ac 0

.control
save all @n.xrx.xtia.xcore.xmcg_signal.nsg13_lv_nmos[ids] @n.xrx.xtia.xcore.xmcg_signal.nsg13_lv_nmos[gm] @n.xrx.xtia.xcore.xmcg_signal.nsg13_lv_nmos[gmb]

op
* CODE AND SUPPLY AT THE CHANNEL'S PINS
let half = v(vdd) / 2
let code_applied = (v(xrx.code0_b) gt half) + 2*(v(xrx.code1_b) gt half) + 4*(v(xrx.code2_b) gt half)
let supply_v = v(vdd)
echo "code_applied = $&code_applied"
echo "supply_v = $&supply_v"

let v_in = v(in)
let v_gate = v(xrx.xtia.xcore.gate)
let v_drain = v(xrx.xtia.xcore.drain_signal)
let v_drain_dummy = v(xrx.xtia.xcore.drain_dummy)
let v_fold = v(xrx.xtia.xcore.fold_signal)
let v_cascode_gate = v(xrx.xtia.xcore.cascode_gate)
let v_bleed_gate = v(xrx.xtia.xcore.bleed_gate)
let v_drain_reference = v(xrx.xtia.xcore.drain_reference)
let v_degeneration = v(vdd) - v(xrx.xtia.xcore.bleed_source_signal)
let r_load = (v(vdd) - v(xrx.xtia.xcore.drain_signal)) / @n.xrx.xtia.xcore.xmcascode_signal.nsg13_lv_nmos[ids]
let v_ib = v(xrx.ib_tia)
let v_outcm = v(xrx.tia_p)
let i_cg = 1e3*@n.xrx.xtia.xcore.xmcg_signal.nsg13_lv_nmos[ids]
let gm_cg = 1e3*@n.xrx.xtia.xcore.xmcg_signal.nsg13_lv_nmos[gm]
let gmb_cg = 1e3*@n.xrx.xtia.xcore.xmcg_signal.nsg13_lv_nmos[gmb]
let i_load = 1e3*@n.xrx.xtia.xcore.xmcascode_signal.nsg13_lv_nmos[ids]
let i_bleed = 1e3*abs(@n.xrx.xtia.xcore.xmbleed_signal.nsg13_lv_pmos[ids])
let i_supply = -1e3*i(vdd)   $ whole channel
print v_in v_gate v_fold v_cascode_gate v_drain v_drain_dummy v_bleed_gate v_drain_reference v_degeneration r_load v_ib v_outcm i_cg gm_cg gmb_cg i_bleed i_load i_supply

* SOURCE MARGINS
let margin_bleed = @n.xrx.xtia.xcore.xmbleed_signal.nsg13_lv_pmos[vds] - @n.xrx.xtia.xcore.xmbleed_signal.nsg13_lv_pmos[vdss]
let margin_bleed_dummy = @n.xrx.xtia.xcore.xmbleed_dummy.nsg13_lv_pmos[vds] - @n.xrx.xtia.xcore.xmbleed_dummy.nsg13_lv_pmos[vdss]
let margin_cg = @n.xrx.xtia.xcore.xmcg_signal.nsg13_lv_nmos[vds] - @n.xrx.xtia.xcore.xmcg_signal.nsg13_lv_nmos[vdss]
let margin_cascode = @n.xrx.xtia.xcore.xmcascode_signal.nsg13_lv_nmos[vds] - @n.xrx.xtia.xcore.xmcascode_signal.nsg13_lv_nmos[vdss]
let margin_gate_source = @n.xrx.xtia.xcore.xmpsource.nsg13_lv_pmos[vds] - @n.xrx.xtia.xcore.xmpsource.nsg13_lv_pmos[vdss]
let margin_tail = @n.xrx.xtia.xcore.xmtail.nsg13_lv_nmos[vds] - @n.xrx.xtia.xcore.xmtail.nsg13_lv_nmos[vdss]
let margin_turn = @n.xrx.xtia.xcore.xmturn.nsg13_lv_nmos[vds] - @n.xrx.xtia.xcore.xmturn.nsg13_lv_nmos[vdss]
let margin_steer = @n.xrx.xtia.xcore.xmsteer_mirror.nsg13_lv_pmos[vds] - @n.xrx.xtia.xcore.xmsteer_mirror.nsg13_lv_pmos[vdss]
let margin_return = @n.xrx.xtia.xcore.xmreturn_sink.nsg13_lv_nmos[vds] - @n.xrx.xtia.xcore.xmreturn_sink.nsg13_lv_nmos[vdss]
let margin_bias_output = @n.xrx.xbias.xmo1.nsg13_lv_pmos[vds] - @n.xrx.xbias.xmo1.nsg13_lv_pmos[vdss]
print margin_bleed margin_bleed_dummy margin_cg margin_cascode margin_gate_source margin_tail margin_turn margin_steer margin_return margin_bias_output
compose margins values 0 0 0 0 0 0 0 0 0 0
let margins[0] = margin_bleed
let margins[1] = margin_bleed_dummy
let margins[2] = margin_cg
let margins[3] = margin_cascode
let margins[4] = margin_gate_source
let margins[5] = margin_tail
let margins[6] = margin_turn
let margins[7] = margin_steer
let margins[8] = margin_return
let margins[9] = margin_bias_output
let margin_min_mv = 1e3 * vecmin(margins)
echo "margin_min_mv = $&margin_min_mv"

* TRANSIMPEDANCE AND POLES
* The input pole is the node's own G/C taken at 1 GHz, where the drain no longer lifts the cg input resistance.
ac dec 40 1e3 2e10
let zt = abs(v(xrx.tia_p) - v(xrx.tia_n))
let zt_dbohm_curve = db(zt)
meas ac zt_dbohm find zt_dbohm_curve at=100e6
let yin = 1/v(in)
let f_in_curve = real(yin)/imag(yin)*frequency
let c_in_curve = imag(yin)/(2*3.14159265*frequency)
let g_in_curve = real(yin)
meas ac f_in find f_in_curve at=1e9
meas ac c_in find c_in_curve at=1e9
meas ac g_in find g_in_curve at=1e9
meas ac zt_ref find zt at=100e6
meas ac f_tia find frequency when zt=zt_ref/sqrt(2) cross=last
meas ac f_low find frequency when zt=zt_ref/sqrt(2) cross=1
let f_in_pole_ghz = f_in/1e9
let f_tia_ghz = f_tia/1e9
let f_low_khz = f_low/1e3
let c_in_ff = 1e15*c_in
let g_in_ms = 1e3*g_in
print zt_dbohm f_in_pole_ghz c_in_ff g_in_ms f_tia_ghz f_low_khz

* DRAIN POLE
* Probed at the signal drain alone, because the dummy drain is held by its filter capacitor above 20 MHz.
alter iphoto ac=0
alter iprobe_signal ac=1
ac dec 40 1e6 2e10
let zd = abs(v(xrx.xtia.xcore.drain_signal))
meas ac zd_ref find zd at=100e6
meas ac f_drain find frequency when zd=zd_ref/sqrt(2)
let f_drain_pole_ghz = f_drain/1e9
let c_drain_ff = 1e15/(2*3.14159265*zd_ref*f_drain)
print f_drain_pole_ghz c_drain_ff

* What is left once the equalizer zero cancels the drain pole
setplot ac1
let zt_rest = zt*sqrt(1 + (frequency/ac2.f_drain)^2)
meas ac zt_rest_ref find zt_rest at=100e6
meas ac f_rest find frequency when zt_rest=zt_rest_ref/sqrt(2) cross=last
let f_rest_ghz = f_rest/1e9
print f_rest_ghz
setplot ac2
alter iprobe_signal ac=0
alter iphoto ac=1

* NOISE
noise v(xrx.tia_p,xrx.tia_n) iphoto dec 40 1e6 1.9e9
let in_total_ua = 1e6*inoise_total
setplot previous
let density = inoise_spectrum*inoise_spectrum
let points = length(frequency)
let steps = frequency[1,points-1] - frequency[0,points-2]
let areas = steps*(density[1,points-1] + density[0,points-2])/2
let in_rms_ua_tia = 1e6*sqrt(mean(areas)*length(areas))
print in_rms_ua_tia
.endc
.end
