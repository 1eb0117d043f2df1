nic: equalizer output admittance and NIC stability in the channel, every code
.include benches/lib/channel.sp
.include benches/lib/photodiode.sp
vdefault default 0 {default_code}

* LIGHT AT ITS MEAN
xpd in 0 photodiode
iin 0 in dc 20u

* PROBE AT THE EQUALIZER OUTPUT
* One test current each way, AC for the admittance and a 50 ps pulse to kick the ring.
iprobep 0 xrx.eq_p dc 0 ac 1 0 pulse(0 100u 0.5n 20p 20p 50p 1)
iproben 0 xrx.eq_n dc 0 ac 1 180 pulse(0 -100u 0.5n 20p 20p 50p 1)

* REPLICAS OF THE EQUALIZER'S DEVICES
.include benches/lib/eq_replica.sp
xreplica xrx.eq_p xrx.eq_n xrx.tia_p xrx.xeq.sp xrx.xeq.np xrx.xeq.nn xrx.ib_eq 0 eq_replica

.control
save all @n.xreplica.xtail.nsg13_lv_nmos[vds] @n.xreplica.xtail.nsg13_lv_nmos[vdss]
+ @n.xreplica.xntail.nsg13_lv_nmos[vds] @n.xreplica.xntail.nsg13_lv_nmos[vdss]
+ @n.xreplica.xpair.nsg13_lv_nmos[vds] @n.xreplica.xpair.nsg13_lv_nmos[vdss]
+ @n.xreplica.xnic.nsg13_lv_nmos[vds] @n.xreplica.xnic.nsg13_lv_nmos[vdss]
op
* CODE AND SUPPLY AT THE CHANNEL'S PINS
let half = v(vdd) / 2
let code_applied = (v(xrx.code0_b) gt half) + 2*(v(xrx.code1_b) gt half) + 4*(v(xrx.code2_b) gt half)
let supply_v = v(vdd)
echo "code_applied = $&code_applied"
echo "supply_v = $&supply_v"

let default = v(default)
set default = "$&default"

* EQUALIZER HEADROOM AT THE DEFAULT CODE
compose margins values 0 0 0 0
let margins[0] = @n.xreplica.xtail.nsg13_lv_nmos[vds] - @n.xreplica.xtail.nsg13_lv_nmos[vdss]
let margins[1] = @n.xreplica.xntail.nsg13_lv_nmos[vds] - @n.xreplica.xntail.nsg13_lv_nmos[vdss]
let margins[2] = @n.xreplica.xpair.nsg13_lv_nmos[vds] - @n.xreplica.xpair.nsg13_lv_nmos[vdss]
let margins[3] = @n.xreplica.xnic.nsg13_lv_nmos[vds] - @n.xreplica.xnic.nsg13_lv_nmos[vdss]
let eq_margin_min_mv = 1e3 * vecmin(margins)
let eq_out_cm = (v(xrx.eq_p) + v(xrx.eq_n)) / 2
echo "eq_margin_min_mv = $&eq_margin_min_mv"
echo "eq_out_cm = $&eq_out_cm"
set lowest = 1e3
set growing = 0

* ADMITTANCE AND KICKED RING AT EVERY CODE
foreach c 0 1 2 3 4 5 6 7
  alterparam code = $c
  reset
  ac dec 40 1e8 5e9
  let cside = imag(2/(v(xrx.eq_p) - v(xrx.eq_n)))/(2*pi*real(frequency))*1e15
  let least = vecmin(cside)
  echo "code $c least $&least"
  if least < $lowest
    set lowest = "$&least"
  end

  * A ring that is larger late than early is a right-half-plane pair.
  tran 2p 8n
  let ring = abs(v(xrx.eq_p) - v(xrx.eq_n))
  meas tran early max ring from=0.7n to=2.5n
  meas tran late max ring from=6n to=8n
  if late > early
    let growing = $growing + 1
    set growing = "$&growing"
  end
end
let net_cap_ff = $lowest
let rhp_poles = $growing
echo "net_cap_ff = $&net_cap_ff"
echo "rhp_poles = $&rhp_poles"

* SHARE CANCELLED AT THE DEFAULT CODE
* The bare capacitance is the net one less what Cc adds through the NIC, taken from the two replicas.
alterparam code = $default
reset
ac lin 1 1e9 1e9
let vdiff = v(xrx.eq_p) - v(xrx.eq_n)
let cnet = imag(2/vdiff)/(2*pi*real(frequency))
let inic = i(v.xreplica.vnicp) - i(v.xreplica.vnicn) - i(v.xreplica.vbarep) + i(v.xreplica.vbaren)
let cnic = imag(inic/vdiff)/(2*pi*real(frequency))
let cbare = cnet - cnic
let cancel_pct = 100*(1 - cnet/cbare)
let nic_ff = 1e15*cnic
echo "nic_ff = $&nic_ff"
echo "cancel_pct = $&cancel_pct"
.endc
.end
