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

.control
save all @n.xrx.xeq.xmtail1.nsg13_lv_nmos[vds] @n.xrx.xeq.xmtail1.nsg13_lv_nmos[vdss]
+ @n.xrx.xeq.xmtail2.nsg13_lv_nmos[vds] @n.xrx.xeq.xmtail2.nsg13_lv_nmos[vdss]
+ @n.xrx.xeq.xmntail1.nsg13_lv_nmos[vds] @n.xrx.xeq.xmntail1.nsg13_lv_nmos[vdss]
+ @n.xrx.xeq.xmntail2.nsg13_lv_nmos[vds] @n.xrx.xeq.xmntail2.nsg13_lv_nmos[vdss]
+ @n.xrx.xeq.xm1.nsg13_lv_nmos[vds] @n.xrx.xeq.xm1.nsg13_lv_nmos[vdss]
+ @n.xrx.xeq.xmnic1.nsg13_lv_nmos[vds] @n.xrx.xeq.xmnic1.nsg13_lv_nmos[vdss]
op
let default = v(default)
set default = "$&default"

* EQUALIZER HEADROOM AT THE DEFAULT CODE
compose margins values 0 0 0 0 0 0
let margins[0] = @n.xrx.xeq.xmtail1.nsg13_lv_nmos[vds] - @n.xrx.xeq.xmtail1.nsg13_lv_nmos[vdss]
let margins[1] = @n.xrx.xeq.xmtail2.nsg13_lv_nmos[vds] - @n.xrx.xeq.xmtail2.nsg13_lv_nmos[vdss]
let margins[2] = @n.xrx.xeq.xmntail1.nsg13_lv_nmos[vds] - @n.xrx.xeq.xmntail1.nsg13_lv_nmos[vdss]
let margins[3] = @n.xrx.xeq.xmntail2.nsg13_lv_nmos[vds] - @n.xrx.xeq.xmntail2.nsg13_lv_nmos[vdss]
let margins[4] = @n.xrx.xeq.xm1.nsg13_lv_nmos[vds] - @n.xrx.xeq.xm1.nsg13_lv_nmos[vdss]
let margins[5] = @n.xrx.xeq.xmnic1.nsg13_lv_nmos[vds] - @n.xrx.xeq.xmnic1.nsg13_lv_nmos[vdss]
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
alterparam code = $default
reset
ac lin 1 1e9 1e9
let cnet = imag(2/(v(xrx.eq_p) - v(xrx.eq_n)))/(2*pi*real(frequency))
set cnet = "$&cnet"
alter c.xrx.xeq.xcc1.c1 w=1e-9 l=1e-9
alter c.xrx.xeq.xcc2.c1 w=1e-9 l=1e-9
ac lin 1 1e9 1e9
let cbare = imag(2/(v(xrx.eq_p) - v(xrx.eq_n)))/(2*pi*real(frequency))
let cancel_pct = 100*(1 - $cnet/cbare)
echo "cancel_pct = $&cancel_pct"
.endc
.end
