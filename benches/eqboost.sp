eqboost: equalizer boost between its own input and output nets in the channel, every code
.include benches/lib/channel.sp
.include benches/lib/photodiode.sp

* LIGHT
xpd in 0 photodiode
iin 0 in dc 20u ac 1

* REPLICAS OF THE EQUALIZER'S DEVICES
.include benches/lib/eq_replica.sp
xreplica xrx.eq_p xrx.eq_n xrx.tia_p xrx.xeq.sp xrx.xeq.np xrx.xeq.nn xrx.ib_eq 0 eq_replica

.control
* BODY AND OUTPUT CONDUCTANCE OF THE PAIR
op
let supply_v = v(vdd)
echo "supply_v = $&supply_v"
let light_ua = 1e6 * @iin[current]
echo "light_ua = $&light_ua"
let feed = 1 + (@n.xreplica.xpair.nsg13_lv_nmos[gmb] + @n.xreplica.xpair.nsg13_lv_nmos[gds])/@n.xreplica.xpair.nsg13_lv_nmos[gm]
set feed = "$&feed"

foreach c 0 1 2 3 4 5 6 7
  alterparam code = $c
  reset
  * code at the equalizer's pins, from the operating point of this code
  op
  let half = v(vdd) / 2
  let code_applied = (v(xrx.code0_b) gt half) + 2*(v(xrx.code1_b) gt half) + 4*(v(xrx.code2_b) gt half)
  echo "code{$c}_applied = $&code_applied"
  ac dec 50 1e6 5e9
  let gain = db((v(xrx.eq_p) - v(xrx.eq_n))/(v(xrx.tia_p) - v(xrx.tia_n)))
  meas ac gain_low find gain at=1e6
  meas ac gain_mid find gain at=1.25e9
  let boost = gain_mid - gain_low
  set boost$c = "$&boost"
  echo "boost{$c}_db = $&boost"
  set low$c = "$&gain_low"

  * Zero of the source network from its admittance at 100 MHz.
  * The gain curve's 3 dB-up point is not used because code 0 never rises 3 dB below the output pole.
  let ratio = (v(xrx.tia_p) - v(xrx.tia_n))/(v(xrx.xeq.sp) - v(xrx.xeq.sn))
  let ratio_re = real(ratio)
  let ratio_im = imag(ratio)
  meas ac conductive find ratio_re at=1e8
  meas ac capacitive find ratio_im at=1e8
  let zero = (conductive - $feed)*0.1/capacitive
  echo "zero{$c}_ghz = $&zero"
end

let span_db = $boost7 - $boost0
let boost0_db = $boost0
let boost7_db = $boost7
let dc_gain0_db = $low0
let dc_gain7_db = $low7
echo "boost0_db = $&boost0_db"
echo "boost7_db = $&boost7_db"
echo "dc_gain0_db = $&dc_gain0_db"
echo "span_db = $&span_db"
.endc
.end
