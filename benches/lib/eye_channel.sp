* Channel in normal mode with the host's default code, PRBS7 light and the clocked latch; the deck drives vdd
.include circuits/rx_analog.sp
.include benches/lib/photodiode.sp
.include benches/lib/cml_latch.sp
.include benches/lib/prbs7.sp
.include benches/lib/code.sp

vddl vddl 0 {vdd}

* LIGHT, from the 20 uA mean
xpd in 0 photodiode
xlight in 0 prbs7_light

* LOGIC, normal mode with the host code
vtck tck_a 0 0
vrst rst_a 0 pwl(0 {vdd} 1n {vdd} 1.1n 0 3n 0 3.1n {vdd})
vtest test_a 0 0
vadapt adapt_a 0 0
vcfg0 cfg0_a 0 {vdd*code_bit(default_code, 0)}
vcfg1 cfg1_a 0 {vdd*code_bit(default_code, 1)}
vcfg2 cfg2_a 0 {vdd*code_bit(default_code, 2)}
.include benches/lib/logic.sp

vdefault default 0 {default_code}

* CHANNEL
xrx vdd 0 in outp outn det swa_a swb_a code0_a code1_a code2_a tck_a adapt_a band_a swap_a
+ swing0_a swing1_a swing2_a swing3_a swing4_a swing5_a swing6_a swing7_a swing8_a swing9_a decide_a rx_analog
cdet det 0 0.15p

* LATCH, 2.5 GHz clock with 30 ps edges through 50 ohm
vclk clk_src 0 pulse(0 {vdd} 100p 30p 30p 170p 400p)
vclkb clkb_src 0 pulse({vdd} 0 100p 30p 30p 170p 400p)
rclk clk_src clk 50
rclkb clkb_src clkb 50
xlatch outp outn vddl 0 clk clkb cml_latch
