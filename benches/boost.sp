boost: equalizer alone behind the TIA's coupling network, loaded by the limiter's first stage, every code
.include benches/lib/code.sp

.param code = 0
vdd vdd 0 {vdd}

* BIAS
* One explicit 20 uA reference, mirrored by copies of the bias cell's output devices into the
* equalizer's and the limiter stage's diodes.
iref pgate 0 dc 20u
xmref pgate pgate vdd vdd sg13_lv_pmos w=40u l=2u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u
xmeq ib_eq pgate vdd vdd sg13_lv_pmos w=40u l=2u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u
xmla ib_la pgate vdd vdd sg13_lv_pmos w=40u l=2u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u
xcib_eq ib_eq 0 cap_cmim w=3.6u l=3.6u          $ bias line, about 20 fF
xcib_la ib_la 0 cap_cmim w=3.6u l=3.6u

* DRIVER
* Each side stands in for a TIA drain: its signal current into an rppd load of 1.8 kOhm with
* about 100 fF on the node.
idrive_p drain_p 0 dc 0.17m ac 0.5
idrive_n drain_n 0 dc 0.17m ac 0.5 180
xrload_p vdd drain_p 0 rppd w=2u l=13.55u b=0
xrload_n vdd drain_n 0 rppd w=2u l=13.55u b=0
xcdrain_p drain_p 0 cap_cmim w=8u l=8u
xcdrain_n drain_n 0 cap_cmim w=8u l=8u

* COUPLING AND INPUT BIAS
xccouple_p inp drain_p cap_cmim w=36.5u l=36.5u
xccouple_n inn drain_n cap_cmim w=36.5u l=36.5u
xrbias_p common_mode inp 0 rhigh w=0.5u l=140u b=0
xrbias_n common_mode inn 0 rhigh w=0.5u l=140u b=0
xrdivider_top vdd common_mode 0 rhigh w=1u l=16.11u b=0             $ 0.81 VDD
xrdivider_bottom common_mode 0 0 rhigh w=1u l=69.56u b=0
xccommon common_mode 0 cap_cmim w=20u l=20u

* CODE, static through kit buffers
vcode0 code0_in 0 {vdd*code_bit(code, 0)}
vcode1 code1_in 0 {vdd*code_bit(code, 1)}
vcode2 code2_in 0 {vdd*code_bit(code, 2)}
xbuf_code0 code0 code0_in vdd 0 sg13g2_buf_1
xbuf_code1 code1 code1_in vdd 0 sg13g2_buf_1
xbuf_code2 code2 code2_in vdd 0 sg13g2_buf_1

* EQUALIZER
xeq vdd 0 inp inn outp outn ib_eq code0 code1 code2 equalizer

* LIMITER STAGE 1 AS THE LOAD
* Its mirror and stage 1 keep the sizes of circuits/limiter.sp (tests/test_replica.py).
xmb ib_la ib_la 0 0 sg13_lv_nmos w=12u l=0.5u ng=3 as=2.88p ad=2.88p ps=17.44u pd=17.44u
xrsup vdd supply_branch 0 rppd w=0.5u l=34u
xmsup supply_branch supply_branch ib_la 0 sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xr1p vdd fbp 0 rppd w=2u l=4.02u
xr1n vdd fbn 0 rppd w=2u l=4.02u
xm1p fbn outp tail1 0 sg13_lv_nmos w=30u l=0.13u ng=6 as=7.95p ad=5.7p ps=48.0u pd=32.4u
xm1n fbp outn tail1 0 sg13_lv_nmos w=30u l=0.13u ng=6 as=7.95p ad=5.7p ps=48.0u pd=32.4u
xm1t tail1 ib_la 0 0 sg13_lv_nmos w=316u l=0.5u ng=79 as=60.64p ad=60.64p ps=350.32u pd=350.32u

.control
save v(inp) v(inn) v(outp) v(outn) v(ib_eq) v(vdd) v(code0) v(code1) v(code2)
op
let supply_v = v(vdd)
echo "supply_v = $&supply_v"
let in_cm = (v(inp) + v(inn)) / 2
let out_cm = (v(outp) + v(outn)) / 2
let ib_v = v(ib_eq)
echo "in_cm = $&in_cm"
echo "out_cm = $&out_cm"
echo "ib_v = $&ib_v"

foreach c 0 1 2 3 4 5 6 7
  alterparam code = $c
  reset
  * code at the equalizer's pins, from the operating point of this code
  op
  let half = v(vdd) / 2
  let code_applied = (v(code0) gt half) + 2*(v(code1) gt half) + 4*(v(code2) gt half)
  echo "code{$c}_applied = $&code_applied"
  ac dec 50 1e6 5e9
  let gain = db((v(outp) - v(outn))/(v(inp) - v(inn)))
  meas ac gain_low find gain at=1e6
  meas ac gain_mid find gain at=1.25e9
  let boost = gain_mid - gain_low
  set boost$c = "$&boost"
  set low$c = "$&gain_low"
  echo "boost{$c}_db = $&boost"
end

let span_db = $boost7 - $boost0
let dc_gain0_db = $low0
let dc_gain7_db = $low7
echo "dc_gain0_db = $&dc_gain0_db"
echo "dc_gain7_db = $&dc_gain7_db"
echo "span_db = $&span_db"
.endc
.end
