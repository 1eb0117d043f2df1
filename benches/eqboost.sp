equalizer boost against code

.param code=0

* STAND-IN SOURCE
* TIA drain (2 kOhm and 130 fF) behind the 2 pF coupling and its 400 kOhm bias, one per input
.subckt tia_standin VDD VSS OUT phase=0
vdrain drain_dc VSS dc 0.5 ac 0.5 {phase}
xrload drain_dc drain VSS rppd w=1u l=7.4u
Cdrain drain VSS 130f
xcouple drain OUT cap_cmim w=36.5u l=36.5u
xrbias OUT cm VSS rhigh w=0.5u l=135u
vcm cm VSS {0.87 + 0.5*(vdd - 1.08)}
.ends tia_standin

vdd vdd 0 {vdd}
xbias vdd 0 ib_tia ib_eq ib_la ib_ol ib_det ib_inj bias
vtia ib_tia 0 0.6
vol ib_ol 0 0.6
vdet ib_det 0 0.6
vinj ib_inj 0 0.6

xsrcp vdd 0 inp tia_standin phase=0
xsrcn vdd 0 inn tia_standin phase=180

* CODE BUFFERS
xcode0 code0 code0_in vdd 0 sg13g2_buf_1
xcode1 code1 code1_in vdd 0 sg13g2_buf_1
xcode2 code2 code2_in vdd 0 sg13g2_buf_1
vc0 code0_in 0 {vdd*(code - 2*floor(code/2))}
vc1 code1_in 0 {vdd*(floor(code/2) - 2*floor(code/4))}
vc2 code2_in 0 {vdd*floor(code/4)}

xeq vdd 0 inp inn outp outn ib_eq code0 code1 code2 equalizer
Cwp outp 0 8f                      $ wire, equalizer to limiter
Cwn outn 0 8f
xla vdd 0 outp outn lap lan ib_la fbp fbn limiter

.control
* BODY AND OUTPUT CONDUCTANCE OF THE PAIR
op
let feed = 1 + (@n.xeq.xm1.nsg13_lv_nmos[gmb] + @n.xeq.xm1.nsg13_lv_nmos[gds])/@n.xeq.xm1.nsg13_lv_nmos[gm]
set feed = "$&feed"

foreach c 0 1 2 3 4 5 6 7
  alterparam code = $c
  reset
  ac dec 50 1e6 5e9
  let gain = db((v(outp) - v(outn))/(v(inp) - v(inn)))
  meas ac gain_low find gain at=1e6
  meas ac gain_mid find gain at=1.25e9
  let boost = gain_mid - gain_low
  set boost$c = "$&boost"

  * Zero of the source network from its admittance at 100 MHz.
  * The gain curve's 3 dB-up point is not used because code 0 never rises 3 dB below the output pole.
  let ratio = (v(inp) - v(inn))/(v(xeq.sp) - v(xeq.sn))
  let ratio_re = real(ratio)
  let ratio_im = imag(ratio)
  meas ac conductive find ratio_re at=1e8
  meas ac capacitive find ratio_im at=1e8
  let zero = (conductive - $feed)*0.1/capacitive
  echo "zero{$c}_ghz = $&zero"
  if $c = 3
    let dc_gain_db = gain_low
    print dc_gain_db
  end
end

let span_db = $boost7 - $boost0
let boost0_db = $boost0
let boost7_db = $boost7
print boost0_db boost7_db span_db
.endc
.end
