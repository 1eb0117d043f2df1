model blocks: small-signal response of each block in the loaded channel, at every boost code
.include benches/lib/channel.sp
.include benches/lib/photodiode.sp

* LIGHT
xpd in 0 photodiode
iin 0 in dc 20u ac 1

.control
save v(in) v(xrx.tia_p) v(xrx.tia_n) v(xrx.eq_p) v(xrx.eq_n) v(xrx.fb_p) v(xrx.fb_n)
+ v(xrx.xla.out2p) v(xrx.xla.out2n) v(outp) v(outn) v(vdd) v(xrx.code0_b) v(xrx.code1_b) v(xrx.code2_b)
set wr_singlescale
set wr_vecnames
foreach c 0 1 2 3 4 5 6 7
  alterparam code = $c
  reset
  op
  let half = v(vdd) / 2
  let code_applied = (v(xrx.code0_b) gt half) + 2*(v(xrx.code1_b) gt half) + 4*(v(xrx.code2_b) gt half)
  echo "code{$c}_applied = $&code_applied"
  let supply_v = v(vdd)
  echo "supply{$c}_v = $&supply_v"
  let light_ua = 1e6 * @iin[current]
  echo "light{$c}_ua = $&light_ua"
  ac dec 40 1k 40g
  let in_out = v(in)
  let tia_out = v(xrx.tia_p) - v(xrx.tia_n)
  let eq_out = v(xrx.eq_p) - v(xrx.eq_n)
  let stage1_out = v(xrx.fb_p) - v(xrx.fb_n)
  let stage2_out = v(xrx.xla.out2p) - v(xrx.xla.out2n)
  let stage3_out = v(outp) - v(outn)
  set response = ac_code{$c}.txt
  wrdata $response in_out tia_out eq_out stage1_out stage2_out stage3_out
end
.endc
.end
