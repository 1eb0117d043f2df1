equalizer operating point, output pole, input capacitance and noise

* STAND-IN SOURCE
* TIA drain (2 kOhm and 130 fF) behind the 2 pF coupling and its 400 kOhm bias, one per input
.subckt tia_standin VDD VSS OUT phase=0
vdrain drain_dc VSS dc 0.5 ac 0 {phase}
xrload drain_dc drain VSS rppd w=1u l=7.4u
Cdrain drain VSS 130f
xcouple drain OUT cap_cmim w=36.5u l=36.5u
xrbias OUT cm VSS rhigh w=0.5u l=135u
vcm cm VSS {0.87 + 0.5*(vdd - 1.08)}
.ends tia_standin

vdd vdd 0 {vdd}
xbias vdd 0 ib_tia ib_eq ib_la ib_ol ib_det ib_inj bias
vdet ib_det 0 0.6
vinj ib_inj 0 0.6

xsrcp vdd 0 inp_src tia_standin phase=0
xsrcn vdd 0 inn_src tia_standin phase=180
vsensep inp_src inp 0
vsensen inn_src inn 0

* CODE BUFFERS
xcode0 code0 code0_in vdd 0 sg13g2_buf_1
xcode1 code1 code1_in vdd 0 sg13g2_buf_1
xcode2 code2 code2_in vdd 0 sg13g2_buf_1
vc0 code0_in 0 {vdd}
vc1 code1_in 0 {vdd}
vc2 code2_in 0 0

xeq vdd 0 inp inn outp outn ib_eq code0 code1 code2 equalizer
Cwp outp 0 8f                      $ wire, equalizer to limiter
Cwn outn 0 8f
xla vdd 0 outp outn lap lan ib_la fbp fbn limiter

* OUTPUT PROBE
* one test current each way
iprobep 0 outp dc 0 ac 1 0
iproben 0 outn dc 0 ac 1 180

* NOISE COPY
* A second equalizer and limiter on two spare bias outputs, inputs held at the common mode
* through a floating source, so the stand-in's own resistors stay out of the noise figure.
vcmq inq_n 0 {0.87 + 0.5*(vdd - 1.08)}
vdiffq inq_p inq_n dc 0 ac 1
xeqq vdd 0 inq_p inq_n outq_p outq_n ib_tia code0 code1 code2 equalizer
Cwqp outq_p 0 8f                   $ wire, equalizer to limiter
Cwqn outq_n 0 8f
xlaq vdd 0 outq_p outq_n laq_p laq_n ib_ol fbq_p fbq_n limiter

.control
op
let out_cm_v = v(outp)
let out_diff_mv = (v(outp) - v(outn))*1e3
let in_cm_v = v(inp)
let ib_ua = @n.xeq.xmdiode.nsg13_lv_nmos[ids]*1e6
let pair_ma = @n.xeq.xm1.nsg13_lv_nmos[ids]*1e3
let nic_ma = @n.xeq.xmnic1.nsg13_lv_nmos[ids]*1e3
let load_ma = pair_ma + nic_ma
let gm_ms = @n.xeq.xm1.nsg13_lv_nmos[gm]*1e3
let gm_id = gm_ms/pair_ma
let nic_gm_ms = @n.xeq.xmnic1.nsg13_lv_nmos[gm]*1e3
let eq_ma = 2*load_ma + ib_ua/1e3
print out_cm_v out_diff_mv in_cm_v v(xeq.sp) v(xeq.np) v(ib_eq)
print ib_ua pair_ma nic_ma load_ma eq_ma gm_ms gm_id nic_gm_ms

* SATURATION MARGINS, VDS LESS VDSAT
let tail_mv = (@n.xeq.xmtail1.nsg13_lv_nmos[vds] - @n.xeq.xmtail1.nsg13_lv_nmos[vdss])*1e3
let ntail_mv = (@n.xeq.xmntail1.nsg13_lv_nmos[vds] - @n.xeq.xmntail1.nsg13_lv_nmos[vdss])*1e3
let pair_mv = (@n.xeq.xm1.nsg13_lv_nmos[vds] - @n.xeq.xm1.nsg13_lv_nmos[vdss])*1e3
let nicdev_mv = (@n.xeq.xmnic1.nsg13_lv_nmos[vds] - @n.xeq.xmnic1.nsg13_lv_nmos[vdss])*1e3
let least_margin_mv = min(min(tail_mv, ntail_mv), min(pair_mv, nicdev_mv))
print tail_mv ntail_mv pair_mv nicdev_mv least_margin_mv
set gm_keep = "$&gm_ms"

* OUTPUT IMPEDANCE AND POLE
* The pole is where the output impedance, NIC included, falls 3 dB below its 10 MHz value.
ac dec 40 1e6 2e10
let zside = (v(outp) - v(outn))/2
let zmag = mag(zside)
meas ac rd_ohm find zmag at=1e7
let corner_level = rd_ohm/sqrt(2)
meas ac pole_hz when zmag = corner_level fall = 1
let eq_pole_ghz = pole_hz/1e9
let gm_rd = $gm_keep*rd_ohm/1e3
let c_net_ff = 1e15/(2*pi*pole_hz*rd_ohm)
print rd_ohm gm_rd eq_pole_ghz c_net_ff

* INPUT CAPACITANCE AT THE DEFAULT CODE
alter @iprobep[acmag] = 0
alter @iproben[acmag] = 0
alter @v.xsrcp.vdrain[acmag] = 1
alter @v.xsrcn.vdrain[acmag] = 1
ac lin 1 1e9 1e9
let c_in_ff = imag(i(vsensep)/v(inp))/(2*pi*1e9)*1e15
print c_in_ff

* INPUT-REFERRED NOISE OF THE COPY
noise v(outq_p, outq_n) vdiffq lin 2 1e8 1e9
setplot noise2
let eq_noise_100m_nv = inoise_spectrum[0]*1e9
let eq_noise_nv = inoise_spectrum[1]*1e9
print eq_noise_100m_nv eq_noise_nv
.endc
.end
