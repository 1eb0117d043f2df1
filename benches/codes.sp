codes: channel transimpedance, bandwidth and peaking at every boost code
.include benches/lib/channel.sp
.include benches/lib/photodiode.sp

* LIGHT
xpd in 0 photodiode
iin 0 in dc 20u ac 1

.control
save v(outp) v(outn)
op
foreach c 0 1 2 3 4 5 6 7
  alterparam code = $c
  reset
  ac dec 50 10meg 10g
  let zt = db(v(outp) - v(outn))
  meas ac zt_low find zt at=100e6
  let target = zt_low - 3
  meas ac bw_hz when zt=target fall=1 from=100e6
  meas ac zt_peak max zt from=100e6 to=10e9
  let zt_code = zt_low
  let bw_code = bw_hz / 1e9
  let peaking_code = zt_peak - zt_low
  echo "zt{$c}_dbohm = $&zt_code"
  echo "bw{$c}_ghz = $&bw_code"
  echo "peaking{$c}_db = $&peaking_code"
  set curve = zt_code{$c}.txt
  wrdata $curve zt
end
.endc
.end
