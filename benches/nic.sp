equalizer output admittance and NIC stability

.param code=0

* STAND-IN SOURCE
* TIA drain (2 kOhm and 130 fF) behind the 2 pF coupling and its 400 kOhm bias, one per input
.subckt tia_standin VDD VSS OUT
vdrain drain_dc VSS 0.5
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

xsrcp vdd 0 inp tia_standin
xsrcn vdd 0 inn tia_standin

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

* PROBE
* one test current each way, AC for the admittance and a 50 ps pulse to kick the ring
iprobep 0 outp dc 0 ac 1 0 pulse(0 100u 0.5n 20p 20p 50p 1)
iproben 0 outn dc 0 ac 1 180 pulse(0 -100u 0.5n 20p 20p 50p 1)

.control
set lowest = 1e3
set growing = 0

* ADMITTANCE AT EVERY CODE
foreach c 0 1 2 3 4 5 6 7
  alterparam code = $c
  reset
  ac dec 40 1e8 5e9
  let cside = imag(2/(v(outp) - v(outn)))/(2*pi*real(frequency))*1e15
  let least = vecmin(cside)
  echo "code $c least $&least"
  if least < $lowest
    set lowest = "$&least"
  end

  tran 2p 8n
  let ring = abs(v(outp) - v(outn))
  meas tran early max ring from=0.7n to=2.5n
  meas tran late max ring from=6n to=8n
  if late > early
    let growing = $growing + 1
    set growing = "$&growing"
  end
end
let net_cap_ff = $lowest
let rhp_poles = $growing
print net_cap_ff rhp_poles

* SHARE CANCELLED AT THE DEFAULT CODE
alterparam code = 3
reset
ac lin 1 1e9 1e9
let cnet = imag(2/(v(outp) - v(outn)))/(2*pi*real(frequency))
set cnet = "$&cnet"
alter c.xeq.xcc1.c1 w=1e-9 l=1e-9
alter c.xeq.xcc2.c1 w=1e-9 l=1e-9
ac lin 1 1e9 1e9
let cbare = imag(2/(v(outp) - v(outn)))/(2*pi*real(frequency))
let cancel_pct = 100*(1 - $cnet/cbare)
let cnet_ff = $cnet*1e15
let cbare_ff = cbare*1e15
print cnet_ff cbare_ff cancel_pct
.endc
.end
