ac: channel transimpedance and bandwidth at the default boost code
.include benches/lib/channel.sp
.include benches/lib/photodiode.sp

* LIGHT
xpd in 0 photodiode
iin 0 in dc 20u ac 1

.control
save v(outp) v(outn) v(in) v(xrx.tia_p) v(xrx.tia_n) v(xrx.eq_p) v(xrx.eq_n) v(vdd) v(xrx.code0_b) v(xrx.code1_b) v(xrx.code2_b)
op
* CODE AND SUPPLY AT THE CHANNEL'S PINS
let half = v(vdd) / 2
let code_applied = (v(xrx.code0_b) gt half) + 2*(v(xrx.code1_b) gt half) + 4*(v(xrx.code2_b) gt half)
let supply_v = v(vdd)
echo "code_applied = $&code_applied"
echo "supply_v = $&supply_v"
let light_ua = 1e6 * @iin[current]
echo "light_ua = $&light_ua"

ac dec 100 10meg 20g
let zt = db(v(outp) - v(outn))
meas ac zt_dbohm find zt at=100e6
let target = zt_dbohm - 3
meas ac bw_hz when zt=target fall=1 from=100e6
meas ac zt_peak max zt from=100e6 to=20e9
let bw_ghz = bw_hz / 1e9
let peaking_db = zt_peak - zt_dbohm
echo "bw_ghz = $&bw_ghz"
echo "peaking_db = $&peaking_db"

* poles at IN and at the coupled TIA output
let zin = db(v(in))
meas ac zin_low find zin at=100e6
let zin_target = zin_low - 3
meas ac f_in when zin=zin_target fall=1 from=100e6
let ztia = db(v(xrx.tia_p) - v(xrx.tia_n))
meas ac ztia_low find ztia at=100e6
let ztia_target = ztia_low - 3
meas ac f_tia when ztia=ztia_target fall=1 from=100e6
let pole_in_ghz = f_in / 1e9
let pole_tia_ghz = f_tia / 1e9
echo "pole_in_ghz = $&pole_in_ghz"
echo "pole_tia_ghz = $&pole_tia_ghz"

* GAIN BY STAGE AT 100 MHZ
let zeq = db(v(xrx.eq_p) - v(xrx.eq_n))
meas ac zeq_low find zeq at=100e6
let tia_dbohm = ztia_low
let equalizer_db = zeq_low - ztia_low
let limiter_db = zt_dbohm - zeq_low
echo "tia_dbohm = $&tia_dbohm"
echo "equalizer_db = $&equalizer_db"
echo "limiter_db = $&limiter_db"
.endc
.end
