adapt_run: the adaptive loop on transistors from ADAPT_EN to ADAPT_DONE, logic in d_cosim
.include circuits/rx_analog.sp
.include benches/lib/photodiode.sp
.include benches/lib/cml_latch.sp
.include benches/lib/prbs7_repeat.sp
.include benches/lib/code.sp

* Start code and light of the recorded run, from the channel model's closed loop at tt
.param start_code = 6
.param light_app = 40u

vdd vdd 0 {vdd}
vddl vddl 0 {vdd}

* LIGHT, PRBS7 at light_app around the 20 uA mean
xpd in 0 photodiode
xpattern pattern 0 prbs7_repeat
glight 0 in pattern 0 {light_app}
imean 0 in dc {20u - light_app/2}

* TESTER, TCK at 50 MHz with 1 ns edges, ADAPT_EN after the reset
vtck tck_a 0 pulse(0 {vdd} 10n 1n 1n 9n 20n)
vrst rst_a 0 pwl(0 {vdd} 5n {vdd} 5.1n 0 45n 0 46n {vdd})
vtest test_a 0 0
vadapt adapt_a 0 pwl(0 0 100n 0 101n {vdd})
vcfg0 cfg0_a 0 {vdd*code_bit(start_code, 0)}
vcfg1 cfg1_a 0 {vdd*code_bit(start_code, 1)}
vcfg2 cfg2_a 0 {vdd*code_bit(start_code, 2)}

* LOGIC
.include benches/lib/logic.sp

* CHANNEL
xrx vdd 0 in outp outn det swa_a swb_a code0_a code1_a code2_a tck_a adapt_a band_a swap_a
+ swing0_a swing1_a swing2_a swing3_a swing4_a swing5_a swing6_a swing7_a swing8_a swing9_a decide_a rx_analog
cdet det 0 0.15p

* LATCH, clock held in track
xlatch outp outn vddl 0 clk clkb cml_latch
rclk clk vddl 50
rclkb clkb 0 50

.control
save v(vdd) v(tck_a) v(adapt_a) v(adapt_done_a) v(band_a) v(swap_a) v(decide_a)
+ v(xrx.code0_b) v(xrx.code1_b) v(xrx.code2_b)
+ v(swing0_a) v(swing1_a) v(swing2_a) v(swing3_a) v(swing4_a) v(swing5_a) v(swing6_a) v(swing7_a) v(swing8_a) v(swing9_a)
+ v(xrx.in_hp) v(xrx.in_hn) v(xrx.in_lp) v(xrx.in_ln) v(xrx.ref_hp) v(xrx.ref_hn) v(xrx.ref_lp) v(xrx.ref_ln)
* The run pauses once ADAPT_DONE is high. It also pauses every 500 ns to write the table so far,
* because one run takes hours and a time-out must still leave the decisions it reached.
* RELTOL 1e-3 and a 50 ps step limit make it 2.4 times faster than the channel's other benches. Over
* the first 400 ns at tt the detectors' differences moved 0.4 % against RELTOL 1e-4 with 10 ps.
set wr_singlescale
set wr_vecnames
option reltol=1e-3
stop when v(adapt_done_a) > 0.9
stop when time > 600n
tran 10p 10.5u 0 50p
let supply_v = v(vdd)[0]
echo "supply_v = $&supply_v"
let checkpoint = 600n
let running = 1
while running
  let half = supply_v / 2
  let code_applied = (v(xrx.code0_b) gt half) + 2*(v(xrx.code1_b) gt half) + 4*(v(xrx.code2_b) gt half)
  let word = (v(swing0_a) gt half) + 2*(v(swing1_a) gt half) + 4*(v(swing2_a) gt half) + 8*(v(swing3_a) gt half)
+ + 16*(v(swing4_a) gt half) + 32*(v(swing5_a) gt half) + 64*(v(swing6_a) gt half) + 128*(v(swing7_a) gt half)
+ + 256*(v(swing8_a) gt half) + 512*(v(swing9_a) gt half)
  let done_level = v(adapt_done_a)
  let band_level = v(band_a)
  let high_difference = (v(xrx.in_hp) - v(xrx.in_hn)) - (v(xrx.ref_hp) - v(xrx.ref_hn))
  let low_difference = (v(xrx.in_lp) - v(xrx.in_ln)) - (v(xrx.ref_lp) - v(xrx.ref_ln))
  wrdata adapt_run.txt code_applied word done_level band_level high_difference low_difference
  let last = length(time) - 1
  let now = time[last]
  echo "# checkpoint at $&now s"
  let running = (done_level[last] lt 0.9) and (now lt 10.49u)
  if running
    let checkpoint = checkpoint + 500n
    delete all
    stop when v(adapt_done_a) > 0.9
    stop when time > $&checkpoint
    resume
  end
end
.endc
.end
