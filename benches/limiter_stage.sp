limiter stage gain and pole, stage 1 loaded by its twin

.include benches/lib/cml_latch.sp

* SUPPLIES
VDD VDD 0 {vdd}
VDDL VDDL 0 {vdd}
VDDA VDDA 0 {vdd}

* BIAS
XBIAS VDD 0 VDD VDD IBLA IBOL IBDET VDD bias

* EQUALIZER STAND-IN
VCM CM 0 {0.8*vdd}
VINP SRCP CM dc 0 ac 0.5
VINN SRCN CM dc 0 ac -0.5
RSP SRCP INP 250
RSN SRCN INN 250
CSP SRCP INP 30f
CSN SRCN INN 30f

* LIMITER AND LOOP
VIB IBLA IBDUT 0
XDUT VDDA 0 INP INN OUTP OUTN IBDUT FBP FBN limiter
XOL VDD 0 OUTP OUTN FBP FBN IBOL offset_loop
CINP INP 0 8f  $ wire 8 fF
CINN INN 0 8f  $ wire 8 fF
CFBP FBP 0 5f  $ wire 5 fF
CFBN FBN 0 5f  $ wire 5 fF
COUTP OUTP 0 20f  $ wire 20 fF
COUTN OUTN 0 20f  $ wire 20 fF

* OUTPUT LOADS, LATCH TRACKING
VCLK CLKS 0 {vdd}
VCLKB CLKBS 0 0
RCLK CLKS CLK 50
RCLKB CLKBS CLKB 50
XLATCH OUTP OUTN VDDL 0 CLK CLKB cml_latch
XDET VDD 0 OUTP OUTN DET IBDET detector

.control
save all @n.xdut.xm1p.nsg13_lv_nmos[gm] @n.xdut.xm1p.nsg13_lv_nmos[ids]
+ @n.xdut.xm1t.nsg13_lv_nmos[vds] @n.xdut.xm1t.nsg13_lv_nmos[vdss]
+ @n.xdut.xm2t.nsg13_lv_nmos[vds] @n.xdut.xm2t.nsg13_lv_nmos[vdss]
+ @n.xdut.xm3t.nsg13_lv_nmos[vds] @n.xdut.xm3t.nsg13_lv_nmos[vdss]
+ @n.xdut.xm2p.nsg13_lv_nmos[gm] @n.xdut.xm2p.nsg13_lv_nmos[ids]
+ @n.xdut.xm3p.nsg13_lv_nmos[gm] @n.xdut.xm3p.nsg13_lv_nmos[ids]
op
let gm_id = @n.xdut.xm1p.nsg13_lv_nmos[gm] / @n.xdut.xm1p.nsg13_lv_nmos[ids]
let ua_per_um = @n.xdut.xm1p.nsg13_lv_nmos[ids] * 1e6 / 20
let vout_cm = (v(fbp) + v(fbn)) / 2
let gm_id_2 = @n.xdut.xm2p.nsg13_lv_nmos[gm] / @n.xdut.xm2p.nsg13_lv_nmos[ids]
let gm_id_3 = @n.xdut.xm3p.nsg13_lv_nmos[gm] / @n.xdut.xm3p.nsg13_lv_nmos[ids]
let vin_cm = (v(inp) + v(inn)) / 2
let out2_cm = (v(xdut.out2p) + v(xdut.out2n)) / 2
let out3_cm = (v(outp) + v(outn)) / 2
let tail1_margin = @n.xdut.xm1t.nsg13_lv_nmos[vds] - @n.xdut.xm1t.nsg13_lv_nmos[vdss]
let tail2_margin = @n.xdut.xm2t.nsg13_lv_nmos[vds] - @n.xdut.xm2t.nsg13_lv_nmos[vdss]
let tail3_margin = @n.xdut.xm3t.nsg13_lv_nmos[vds] - @n.xdut.xm3t.nsg13_lv_nmos[vdss]
let ib_ua = i(vib) * 1e6
let limiter_ma = -i(vdda) * 1000
let latch_ma = -i(vddl) * 1000
print gm_id ua_per_um vout_cm gm_id_2 gm_id_3 vin_cm out2_cm out3_cm tail1_margin tail2_margin tail3_margin ib_ua limiter_ma latch_ma
compose margins values 0 0 0
let margins[0] = tail1_margin
let margins[1] = tail2_margin
let margins[2] = tail3_margin
let margin_min_mv = 1e3 * vecmin(margins)
echo "margin_min_mv = $&margin_min_mv"

ac dec 40 10meg 40g
let stage1 = (v(fbp) - v(fbn)) / (v(inp) - v(inn))
let stage2 = (v(xdut.out2p) - v(xdut.out2n)) / (v(fbp) - v(fbn))
let stage3 = (v(outp) - v(outn)) / (v(xdut.out2p) - v(xdut.out2n))
let whole = (v(outp) - v(outn)) / (v(inp) - v(inn))
let stage1_db = db(stage1)
let stage2_db = db(stage2)
let stage3_db = db(stage3)
let whole_db = db(whole)
meas ac gain_db find stage1_db at=10meg
meas ac stage2_gain_db find stage2_db at=10meg
meas ac stage3_gain_db find stage3_db at=10meg
meas ac limiter_gain_db find whole_db at=10meg
let stage1_edge = gain_db - 3
let stage2_edge = stage2_gain_db - 3
let stage3_edge = stage3_gain_db - 3
let whole_edge = limiter_gain_db - 3
meas ac pole_hz when stage1_db=stage1_edge fall=1
meas ac stage2_pole_hz when stage2_db=stage2_edge fall=1
meas ac stage3_pole_hz when stage3_db=stage3_edge fall=1
meas ac limiter_bw_hz when whole_db=whole_edge fall=1
let pole_ghz = pole_hz / 1e9
let stage2_pole_ghz = stage2_pole_hz / 1e9
let stage3_pole_ghz = stage3_pole_hz / 1e9
let limiter_bw_ghz = limiter_bw_hz / 1e9
print pole_ghz stage2_pole_ghz stage3_pole_ghz limiter_bw_ghz
.endc
.end
