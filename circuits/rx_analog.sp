* schooner-rx analog channel: the leaf cells joined with estimated wire loads
* Included by the benches; the control pins take the logic's outputs and are buffered here by kit cells.
.subckt rx_analog VDD VSS IN OUTP OUTN DET SWA SWB CODE0 CODE1 CODE2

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
.ends rx_analog
