.subckt tia VDD VSS IN IB OUTP OUTN
xcore VDD VSS IN IB OUTP OUTN drain_average drain_average tia_core
.ends tia

* The drain common-mode loop closes through AVERAGE and SENSE, so a bench can open it there.
.subckt tia_core VDD VSS IN IB OUTP OUTN AVERAGE SENSE

* BIAS MIRRORS
xmdiode IB IB VSS VSS sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u   ; pin near 0.41 V
xmtail tail IB VSS VSS sg13_lv_nmos w=8u l=1u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u   ; 2x IB
xmturn turn IB VSS VSS sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmpdiode turn turn VDD VDD sg13_lv_pmos w=64u l=0.5u ng=8 as=14.56p ad=12.16p ps=83.64u pd=67.04u
xmpsource gate_replica turn VDD VDD sg13_lv_pmos w=64u l=0.5u ng=8 as=14.56p ad=12.16p ps=83.64u pd=67.04u   ; low vdsat, gate at 0.86 V on 1.08 V

* GATE REPLICA
xmcg_replica gate_replica gate_replica source_replica VSS sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u   ; 1/40 of a cg
* The replica sink is 40 times a cg sink, two thirds rppd so that IN follows the reference and one
* third rhigh, whose negative tempco keeps the stack inside 1.08 V at ff and 85 C.
xrsink_replica source_replica replica_mid VSS rppd w=1u l=35.5u b=0
xrsink_replica_cold replica_mid VSS VSS rhigh w=1u l=2.8u b=0
* The cg gate is filtered to about 0.2 MHz because the filtered dummy no longer cancels its noise.
xrgate gate_replica gate VSS rhigh w=0.5u l=67u b=0                                  ; 200k
xcgate gate VSS cap_cmim w=52u l=52u                                          ; 4 pF

* DRAIN COMMON-MODE LOOP
* The drain level is the small difference of the cg and bleed currents, so a few percent of mirror
* error would move it by 0.1 V. The pair steers the bleed replica through two mirrors until the drain
* average meets drain_reference, because the pair sits too high to drive the bleed gate directly.
xrsense_signal drain_signal AVERAGE VSS rhigh w=0.5u l=42u b=0                            ; 125k, 1 % of the load
xrsense_dummy drain_dummy AVERAGE VSS rhigh w=0.5u l=42u b=0
xmsense_average VDD SENSE tail VSS sg13_lv_nmos w=8u l=1u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
xmsense_reference steer drain_reference tail VSS sg13_lv_nmos w=8u l=1u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u   ; tail headroom at ss_hot
xmsteer_diode steer steer VDD VDD sg13_lv_pmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmsteer_mirror return steer VDD VDD sg13_lv_pmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmreturn_diode return return VSS VSS sg13_lv_nmos w=8u l=0.5u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xmreturn_sink bleed_drive return VSS VSS sg13_lv_nmos w=8u l=0.5u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xrbleed_replica VDD bleed_source_replica VSS rppd w=1u l=26u b=0                ; 40x a bleed resistor
xmbleed_replica bleed_drive bleed_drive bleed_source_replica VDD sg13_lv_pmos w=1.8u l=0.35u ng=1 as=0.612p ad=0.612p ps=4.28u pd=4.28u   ; 1/40 of a bleed
xcdrive bleed_drive VDD cap_cmim w=10u l=10u                                ; second pole well above the loop's unity gain

* BLEED GATE FILTER
* The loop only has to hold the drain level, so its pole is set near 80 kHz. Mirror and sense noise then
* stays below the band, where the dummy half no longer cancels it.
xrfilter bleed_drive bleed_gate VSS rhigh w=0.5u l=168u b=0                          ; 500k
xcfilter bleed_gate VDD cap_cmim w=52u l=52u                                ; 4 pF to VDD, so the bleeds hold their current on a supply step

* SIGNAL HALF
xmcg_signal fold_signal gate IN VSS sg13_lv_nmos w=120u l=0.13u ng=24 as=24.3p ad=22.8p ps=139.72u pd=129.12u   ; gm 11.4 mS at 0.65 mA, ss_cold
xrsink_signal IN VSS VSS rppd w=10u l=14u b=0                                                 ; 370 ohm, 6 % less current for the bleeds' noise
xrbleed_signal VDD bleed_source_signal VSS rppd w=10u l=6.5u b=0                             ; 0.12 V of degeneration at tt, leaving the bleed 60 mV at ff, 85 C and 1.08 V with rppd at wcs
xmbleed_signal fold_signal bleed_gate bleed_source_signal VDD sg13_lv_pmos w=72u l=0.35u ng=8 as=16.38p ad=13.68p ps=93.64u pd=75.04u   ; narrow, fold capacitance costs more than its channel noise; narrower is held by its margin at ff, 85 C
xmcascode_signal drain_signal cascode_gate fold_signal VSS sg13_lv_nmos w=24u l=0.16u ng=4 as=6.36p ad=4.56p ps=38.12u pd=25.52u   ; narrow for drain capacitance
xrload_signal VDD drain_signal VSS rppd w=2u l=13.55u b=0                                        ; 1.8k, narrow for drain capacitance
xccouple_signal OUTP drain_signal cap_cmim w=36.5u l=36.5u                                    ; 2 pF, corner 165 kHz
cbottom_signal drain_signal VSS 16f        ; MIM bottom plate
cwire_signal drain_signal VSS 10f          ; wire

* DUMMY HALF
* The dummy drain is held to VDD by a large capacitor, so the dummy's own noise stays below about
* 20 MHz. The capacitor returns to VDD through a small RC with the signal drain's own lag, so a
* supply edge reaches both drains alike.
xcdummy input_dummy VSS cap_cmim w=16.3u l=16.3u                                              ; photodiode and pad, 0.4 pF
cwire_input input_dummy VSS 10f            ; wire
xmcg_dummy fold_dummy gate input_dummy VSS sg13_lv_nmos w=120u l=0.13u ng=24 as=24.3p ad=22.8p ps=139.72u pd=129.12u
xrsink_dummy input_dummy VSS VSS rppd w=10u l=14u b=0
xrbleed_dummy VDD bleed_source_dummy VSS rppd w=10u l=6.5u b=0
xmbleed_dummy fold_dummy bleed_gate bleed_source_dummy VDD sg13_lv_pmos w=72u l=0.35u ng=8 as=16.38p ad=13.68p ps=93.64u pd=75.04u
xmcascode_dummy drain_dummy cascode_gate fold_dummy VSS sg13_lv_nmos w=24u l=0.16u ng=4 as=6.36p ad=4.56p ps=38.12u pd=25.52u
xrload_dummy VDD drain_dummy VSS rppd w=2u l=13.55u b=0
xccouple_dummy OUTN drain_dummy cap_cmim w=36.5u l=36.5u
xcquiet drain_dummy quiet_return cap_cmim w=58u l=58u                          ; 5 pF
xrquiet VDD quiet_return VSS rppd w=10u l=1u b=0
xclag quiet_return VSS cap_cmim w=36.5u l=36.5u                                    ; 2 pF
cbottom_dummy drain_dummy VSS 16f          ; MIM bottom plate
cwire_dummy drain_dummy VSS 10f            ; wire

* REFERENCE DIVIDER
xrdivider_top VDD divider_top VSS rhigh w=1u l=0.86u b=0
xrdivider_common divider_top common_mode VSS rhigh w=1u l=15.25u b=0                         ; 0.81 VDD
xrdivider_drain common_mode drain_reference VSS rhigh w=1u l=6.16u b=0                         ; 0.74 VDD
xrdivider_bottom drain_reference VSS VSS rhigh w=1u l=63.4u b=0
xccommon common_mode VSS cap_cmim w=20u l=20u
xcreference drain_reference VSS cap_cmim w=10u l=10u

* CASCODE GATE
* The gate is pulled up to VDD and clamped a pMOS Vgs above the replica input. At ss the clamp is off
* and the gate sits near VDD, which the cg needs on 1.08 V. At ff the clamp holds the fold nodes down,
* so the cascodes and the bleeds keep their Vds as the thresholds fall.
xrcascode VDD cascode_bias VSS rppd w=0.5u l=38u b=0                                    ; 20k
xmclamp VSS source_replica cascode_bias cascode_bias sg13_lv_pmos w=0.5u l=2u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u   ; long, soft knee between ss and tt

* A supply step must not change the load current, because the dummy drain answers it 9 ns late. The
* fold nodes therefore follow about a quarter of the step within 2 ns, where the cg and bleed currents
* change alike, and the bias, which follows most of it, reaches the gate only through a 300 ns filter.
xrcascode_filter cascode_bias cascode_gate VSS rhigh w=0.5u l=168u b=0                    ; 500k
xccascode cascode_gate VSS cap_cmim w=20u l=20u
xccascode_supply cascode_gate cascode_kick cap_cmim w=12u l=12u                          ; a quarter of the gate capacitance
xrkick VDD cascode_kick VSS rppd w=0.5u l=17u b=0                                       ; 9k

* OUTPUT BIAS
xrbias_p common_mode OUTP VSS rhigh w=0.5u l=140u b=0                                         ; 410k
xrbias_n common_mode OUTN VSS rhigh w=0.5u l=140u b=0
.ends tia_core
