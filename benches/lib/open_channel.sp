* Second copy of the channel for loop-gain benches: the same cells and wire loads as rx_analog, with
* the TIA's drain common-mode loop brought out at AVERAGE and SENSE and the offset loop's sense input
* at SENP and SENN, so that a bench can break either loop. Its input is held at 20 uA.
.subckt open_channel VDD VDDL CODE0 CODE1 CODE2 OUTP OUTN AVERAGE SENSE SENP SENN

* BIAS
xbias VDD 0 ib_tia ib_eq ib_la ib_ol ib_det ib_inj ib_ap ib_rl ib_pdi ib_pdr ib_cmp bias
cib_tia ib_tia 0 20f
cib_eq ib_eq 0 20f
cib_la ib_la 0 20f
cib_ol ib_ol 0 20f
cib_det ib_det 0 20f
cib_inj ib_inj 0 20f
cib_ap ib_ap 0 20f
cib_rl ib_rl 0 20f
cib_pdi ib_pdi 0 20f
cib_pdr ib_pdr 0 20f
cib_cmp ib_cmp 0 20f

* CONTROL BUFFERS
xbuf_code0 code0_b CODE0 VDD 0 sg13g2_buf_1
xbuf_code1 code1_b CODE1 VDD 0 sg13g2_buf_1
xbuf_code2 code2_b CODE2 VDD 0 sg13g2_buf_1
xbuf_swa swa_b 0 VDD 0 sg13g2_buf_1
xbuf_swb swb_b 0 VDD 0 sg13g2_buf_1

* INPUT
xpd in 0 photodiode
iin 0 in dc 20u
xinj VDD 0 in ib_inj swa_b swb_b injector
cin in 0 15f

* CHANNEL
xtia VDD 0 in ib_tia tia_p tia_n AVERAGE SENSE tia_core
ctia_p tia_p 0 5f
ctia_n tia_n 0 5f
xeq VDD 0 tia_p tia_n eq_p eq_n ib_eq code0_b code1_b code2_b equalizer
ceq_p eq_p 0 8f
ceq_n eq_n 0 8f
xla VDD 0 eq_p eq_n OUTP OUTN ib_la fb_p fb_n limiter
cfb_p fb_p 0 5f
cfb_n fb_n 0 5f
xol VDD 0 SENP SENN fb_p fb_n ib_ol offset_loop
cout_p OUTP 0 20f
cout_n OUTN 0 20f
xdet VDD 0 OUTP OUTN det ib_det detector
cdet det 0 0.15p
xlatch OUTP OUTN VDDL 0 VDDL 0 cml_latch
* ADAPTIVE LOOP LOADS, swing at its reset word 181 and comparator left out
xap VDD 0 eq_p eq_n ap_p ap_n ib_ap adapt_preamp
xrl VDD 0 OUTP OUTN rl_p rl_n VDD 0 VDD 0 VDD VDD 0 VDD 0 0 ib_rl reference_limiter
cap_p ap_p 0 5f
cap_n ap_n 0 5f
crl_p rl_p 0 5f
crl_n rl_n 0 5f
xpdi VDD 0 ap_p ap_n in_hp in_hn in_lp in_ln ib_pdi power_detector
xpdr VDD 0 rl_p rl_n ref_hp ref_hn ref_lp ref_ln ib_pdr power_detector
xdcmp ib_cmp ib_cmp 0 0 sg13_lv_nmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
.ends open_channel
