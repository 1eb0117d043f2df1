.subckt tia VDD VSS IN IB OUTP OUTN

* BIAS MIRRORS
xmdiode IB IB VSS VSS sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u                 ; pin near 0.41 V
xmtail tail IB VSS VSS sg13_lv_nmos w=8u l=1u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u             ; 2x IB
xmturn turn IB VSS VSS sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmpdiode turn turn VDD VDD sg13_lv_pmos w=64u l=0.5u ng=8 as=14.56p ad=12.16p ps=83.64u pd=67.04u
xmpsource gate turn VDD VDD sg13_lv_pmos w=64u l=0.5u ng=8 as=14.56p ad=12.16p ps=83.64u pd=67.04u   ; low vdsat, gate at 0.86 V on 1.08 V

* GATE REPLICA
* The replica sink is rhigh while the cg sinks are rppd. Its negative tempco cancels most of the
* constant-gm rise, so IN stays within 0.23 to 0.33 V over the corners instead of 0.2 to 0.45 V.
xmcg_replica gate gate source_replica VSS sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u   ; 1/40 of a cg
xrsink_replica source_replica VSS VSS rhigh w=1u l=8.5u b=0
xcgate gate VSS cap_cmim w=10u l=10u

* DRAIN COMMON-MODE LOOP
* The drain level is the small difference of the cg and bleed currents, so a few percent of mirror
* error would move it by 0.1 V. The pair steers the bleed replica through two mirrors until the drain
* average meets drain_reference, because the pair sits too high to drive the bleed gate directly.
xrsense_signal drain_signal drain_average VSS rhigh w=0.5u l=42u b=0                            ; 125k, 1 % of the load
xrsense_dummy drain_dummy drain_average VSS rhigh w=0.5u l=42u b=0
xmsense_average VDD drain_average tail VSS sg13_lv_nmos w=8u l=1u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
xmsense_reference steer drain_reference tail VSS sg13_lv_nmos w=8u l=1u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u     ; tail headroom at ss_hot
xmsteer_diode steer steer VDD VDD sg13_lv_pmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmsteer_mirror return steer VDD VDD sg13_lv_pmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmreturn_diode return return VSS VSS sg13_lv_nmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmreturn_sink bleed_gate return VSS VSS sg13_lv_nmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xrbleed_replica VDD bleed_source_replica VSS rppd w=1u l=18.5u b=0                                ; 40x a bleed resistor
xmbleed_replica bleed_gate bleed_gate bleed_source_replica VDD sg13_lv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u   ; 1/40 of a bleed
xcbleed bleed_gate VDD cap_cmim w=35u l=35u                                                     ; loop pole

* SIGNAL HALF
xmcg_signal fold_signal gate IN VSS sg13_lv_nmos w=120u l=0.13u ng=24 as=24.3p ad=22.8p ps=139.7u pd=129.1u   ; gm 10.6 mS at 0.58 mA, ss_cold
xrsink_signal IN VSS VSS rppd w=10u l=13u b=0                                                 ; 345 ohm
xrbleed_signal VDD bleed_source_signal VSS rppd w=10u l=4.5u b=0                              ; 75 mV of degeneration, leaves the return sink room at ss_hot
xmbleed_signal fold_signal bleed_gate bleed_source_signal VDD sg13_lv_pmos w=80u l=0.5u ng=10 as=17.6p ad=15.2p ps=100.4u pd=83.8u   ; small fold capacitance
xmcascode_signal drain_signal cascode_gate fold_signal VSS sg13_lv_nmos w=24u l=0.16u ng=4 as=6.36p ad=4.56p ps=38.12u pd=25.52u   ; narrow for drain capacitance, 0.16 um for cg headroom at ss_hot
xrload_signal VDD drain_signal VSS rppd w=4u l=25u b=0                                        ; 1.63k, drain pole 0.85 GHz
xccouple_signal OUTP drain_signal cap_cmim w=36.5u l=36.5u                                    ; 2 pF, corner 165 kHz
cbottom_signal drain_signal VSS 16f        ; MIM bottom plate
cwire_signal drain_signal VSS 10f          ; wire

* DUMMY HALF
xcdummy input_dummy VSS cap_cmim w=16.3u l=16.3u                                              ; photodiode and pad, 0.4 pF
cwire_input input_dummy VSS 10f            ; wire
xmcg_dummy fold_dummy gate input_dummy VSS sg13_lv_nmos w=120u l=0.13u ng=24 as=24.3p ad=22.8p ps=139.7u pd=129.1u
xrsink_dummy input_dummy VSS VSS rppd w=10u l=13u b=0
xrbleed_dummy VDD bleed_source_dummy VSS rppd w=10u l=4.5u b=0
xmbleed_dummy fold_dummy bleed_gate bleed_source_dummy VDD sg13_lv_pmos w=80u l=0.5u ng=10 as=17.6p ad=15.2p ps=100.4u pd=83.8u
xmcascode_dummy drain_dummy cascode_gate fold_dummy VSS sg13_lv_nmos w=24u l=0.16u ng=4 as=6.36p ad=4.56p ps=38.12u pd=25.52u
xrload_dummy VDD drain_dummy VSS rppd w=4u l=25u b=0
xccouple_dummy OUTN drain_dummy cap_cmim w=36.5u l=36.5u
cbottom_dummy drain_dummy VSS 16f          ; MIM bottom plate
cwire_dummy drain_dummy VSS 10f            ; wire

* REFERENCE DIVIDER
xrdivider_cascode VDD cascode_gate VSS rhigh w=1u l=0.86u b=0                                 ; 0.99 VDD
xrdivider_common cascode_gate common_mode VSS rhigh w=1u l=15.25u b=0                         ; 0.81 VDD
xrdivider_drain common_mode drain_reference VSS rhigh w=1u l=9.36u b=0                        ; 0.70 VDD
xrdivider_bottom drain_reference VSS VSS rhigh w=1u l=60.2u b=0
xccascode cascode_gate VSS cap_cmim w=20u l=20u
xccommon common_mode VSS cap_cmim w=20u l=20u
xcreference drain_reference VSS cap_cmim w=10u l=10u

* OUTPUT BIAS
xrbias_p common_mode OUTP VSS rhigh w=0.5u l=140u b=0                                         ; 410k
xrbias_n common_mode OUTN VSS rhigh w=0.5u l=140u b=0
.ends tia
