* schooner-rx analog channel: the leaf cells joined with estimated wire loads
* Included by the benches; the control pins take the logic's outputs and are buffered here by kit cells.
.subckt rx_analog VDD VSS IN OUTP OUTN DET SWA SWB CODE0 CODE1 CODE2 TCK ADAPT_EN BAND SWAP
+ SWING0 SWING1 SWING2 SWING3 SWING4 SWING5 SWING6 SWING7 SWING8 SWING9 DECIDE

* BIAS
xbias VDD VSS ib_tia ib_eq ib_la ib_ol ib_det ib_inj ib_ap ib_rl ib_pdi ib_pdr ib_cmp bias
Cw_ib_tia ib_tia VSS 20f         $ wire, bias lines run about 150 um
Cw_ib_eq ib_eq VSS 20f
Cw_ib_la ib_la VSS 20f
Cw_ib_ol ib_ol VSS 20f
Cw_ib_det ib_det VSS 20f
Cw_ib_inj ib_inj VSS 20f
Cw_ib_ap ib_ap VSS 20f
Cw_ib_rl ib_rl VSS 20f
Cw_ib_pdi ib_pdi VSS 20f
Cw_ib_pdr ib_pdr VSS 20f
Cw_ib_cmp ib_cmp VSS 20f

* CONTROL BUFFERS
xbuf_swa swa_b SWA VDD VSS sg13g2_buf_1
xbuf_swb swb_b SWB VDD VSS sg13g2_buf_1
xbuf_code0 code0_b CODE0 VDD VSS sg13g2_buf_1
xbuf_code1 code1_b CODE1 VDD VSS sg13g2_buf_1
xbuf_code2 code2_b CODE2 VDD VSS sg13g2_buf_1
Cw_swa swa_b VSS 5f
Cw_swb swb_b VSS 5f
Cw_code0 code0_b VSS 5f
Cw_code1 code1_b VSS 5f
Cw_code2 code2_b VSS 5f

* TEST INJECTOR
xinj VDD VSS IN ib_inj swa_b swb_b injector

* TIA
Cw_in IN VSS 15f                 $ wire, pad to CG source
xtia VDD VSS IN ib_tia tia_p tia_n tia

* EQUALIZER
Cw_tia_p tia_p VSS 5f            $ wire, coupling cap to equalizer gate
Cw_tia_n tia_n VSS 5f
xeq VDD VSS tia_p tia_n eq_p eq_n ib_eq code0_b code1_b code2_b equalizer

* LIMITER AND OFFSET LOOP
Cw_eq_p eq_p VSS 8f              $ wire, equalizer to limiter input
Cw_eq_n eq_n VSS 8f
xla VDD VSS eq_p eq_n OUTP OUTN ib_la fb_p fb_n limiter
xol VDD VSS OUTP OUTN fb_p fb_n ib_ol offset_loop
Cw_fb_p fb_p VSS 5f
Cw_fb_n fb_n VSS 5f

* OUTPUTS AND DETECTOR
Cw_outp OUTP VSS 20f             $ wire, limiter to latch, loop and detector
Cw_outn OUTN VSS 20f
xdet VDD VSS OUTP OUTN DET ib_det detector

* ADAPTIVE LOOP
* The preamp and the reference limiter are the only loads on the data path: at most 5 fF a side on
* the limiter input and 3 fF a side on OUTP/OUTN, wires included in each block.
xbuf_band band_b BAND VDD VSS sg13g2_buf_1
xbuf_swap swap_b SWAP VDD VSS sg13g2_buf_1
* The comparator evaluates while TCK is low and ADAPT_EN high. With ADAPT_EN low it rests in reset, so
* it draws no clock power in normal and test modes. Resting in evaluation stalled every channel
* transient at ff_hot.
xinv_adapt adapt_n ADAPT_EN VDD VSS sg13g2_inv_1
xgate_tck cmp_clk TCK adapt_n VDD VSS sg13g2_nor2_1
Cw_adapt_n adapt_n VSS 2f
Cw_band band_b VSS 5f
Cw_swap swap_b VSS 5f
Cw_cmp_clk cmp_clk VSS 5f
xbuf_swing0 swing0_b SWING0 VDD VSS sg13g2_buf_1
xbuf_swing1 swing1_b SWING1 VDD VSS sg13g2_buf_1
xbuf_swing2 swing2_b SWING2 VDD VSS sg13g2_buf_1
xbuf_swing3 swing3_b SWING3 VDD VSS sg13g2_buf_1
xbuf_swing4 swing4_b SWING4 VDD VSS sg13g2_buf_1
xbuf_swing5 swing5_b SWING5 VDD VSS sg13g2_buf_1
xbuf_swing6 swing6_b SWING6 VDD VSS sg13g2_buf_1
xbuf_swing7 swing7_b SWING7 VDD VSS sg13g2_buf_1
xbuf_swing8 swing8_b SWING8 VDD VSS sg13g2_buf_1
xbuf_swing9 swing9_b SWING9 VDD VSS sg13g2_buf_1
Cw_swing0 swing0_b VSS 5f
Cw_swing1 swing1_b VSS 5f
Cw_swing2 swing2_b VSS 5f
Cw_swing3 swing3_b VSS 5f
Cw_swing4 swing4_b VSS 5f
Cw_swing5 swing5_b VSS 5f
Cw_swing6 swing6_b VSS 5f
Cw_swing7 swing7_b VSS 5f
Cw_swing8 swing8_b VSS 5f
Cw_swing9 swing9_b VSS 5f
xap VDD VSS eq_p eq_n ap_p ap_n ib_ap adapt_preamp
xrl VDD VSS OUTP OUTN rl_p rl_n swing0_b swing1_b swing2_b swing3_b swing4_b swing5_b swing6_b swing7_b
+ swing8_b swing9_b ib_rl reference_limiter
Cw_ap_p ap_p VSS 5f               $ wire, preamp to its detector
Cw_ap_n ap_n VSS 5f
Cw_rl_p rl_p VSS 5f               $ wire, reference limiter to its detector
Cw_rl_n rl_n VSS 5f
xpdi VDD VSS ap_p ap_n in_hp in_hn in_lp in_ln ib_pdi power_detector
xpdr VDD VSS rl_p rl_n ref_hp ref_hn ref_lp ref_ln ib_pdr power_detector
xcmp VDD VSS cmp_clk band_b swap_b in_hp in_hn in_lp in_ln ref_hp ref_hn ref_lp ref_ln DECIDE ib_cmp
+ adapt_comparator
.ends rx_analog
