.subckt equalizer VDD VSS INP INN OUTP OUTN IB CODE0 CODE1 CODE2

* BIAS
xmdiode IB IB VSS VSS sg13_lv_nmos w=6u l=0.5u ng=3 as=1.59p ad=1.59p ps=10.59u pd=10.59u               ; 3.3 uA/um, shared by every tail

* INPUT PAIR
xm1 OUTN INP sp VSS sg13_lv_nmos w=40u l=0.13u ng=10 as=8.2p ad=8.2p ps=48.1u pd=48.1u                  ; gm/Id near 11, input under 50 fF
xm2 OUTP INN sn VSS sg13_lv_nmos w=40u l=0.13u ng=10 as=8.2p ad=8.2p ps=48.1u pd=48.1u
xmtail1 sp IB VSS VSS sg13_lv_nmos w=165u l=0.5u ng=33 as=32.4p ad=32.4p ps=185.6u pd=185.6u          ; 27.5 times IB, 90 mV above Vdsat at ss_hot
xmtail2 sn IB VSS VSS sg13_lv_nmos w=165u l=0.5u ng=33 as=32.4p ad=32.4p ps=185.6u pd=185.6u
xrs sp sn VSS rppd w=1u l=5.25u                                                                         ; 1.44 kOhm, degeneration near 5

* BOOST BANK
* Each bit is a MIM pair with its switch between the bottom plates, so the tail nodes see only the
* bottom-plate and switch junctions when a bit is off. The rhigh pull-downs hold the bottom plates
* at VSS so that an on switch gets the full supply as gate drive. Every MIM is one 10.5 um unit as
* drawn, one for bit 0, two for bit 1 and four for bit 2.
xcb0p sp b0p cap_cmim w=10.5u l=10.5u                                                                 ; 83 fF across Rs
xcb0n sn b0n cap_cmim w=10.5u l=10.5u
xmsw0 b0p CODE0 b0n VSS sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xrb0p b0p VSS VSS rhigh w=0.5u l=30u
xrb0n b0n VSS VSS rhigh w=0.5u l=30u

xcb1p_0 sp b1p cap_cmim w=10.5u l=10.5u
xcb1p_1 sp b1p cap_cmim w=10.5u l=10.5u
xcb1n_0 sn b1n cap_cmim w=10.5u l=10.5u
xcb1n_1 sn b1n cap_cmim w=10.5u l=10.5u
xmsw1 b1p CODE1 b1n VSS sg13_lv_nmos w=6u l=0.13u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
xrb1p b1p VSS VSS rhigh w=0.5u l=30u
xrb1n b1n VSS VSS rhigh w=0.5u l=30u

xcb2p_0 sp b2p cap_cmim w=10.5u l=10.5u
xcb2p_1 sp b2p cap_cmim w=10.5u l=10.5u
xcb2p_2 sp b2p cap_cmim w=10.5u l=10.5u
xcb2p_3 sp b2p cap_cmim w=10.5u l=10.5u
xcb2n_0 sn b2n cap_cmim w=10.5u l=10.5u
xcb2n_1 sn b2n cap_cmim w=10.5u l=10.5u
xcb2n_2 sn b2n cap_cmim w=10.5u l=10.5u
xcb2n_3 sn b2n cap_cmim w=10.5u l=10.5u
xmsw2 b2p CODE2 b2n VSS sg13_lv_nmos w=12u l=0.13u ng=2 as=3.18p ad=3.18p ps=19.06u pd=19.06u           ; Ron zero above 10 GHz
xrb2p b2p VSS VSS rhigh w=0.5u l=30u
xrb2n b2n VSS VSS rhigh w=0.5u l=30u

* LOADS
* No bleed source. The loads carry all of the pair and NIC current (1.15 mA a side), so they are small.
* The gain they give away is taken back by the NIC's resistor below.
xrdp VDD OUTP VSS rppd w=2u l=1.15u                                                                     ; 200 Ohm, 0.23 V drop
xrdn VDD OUTN VSS rppd w=2u l=1.15u

* NIC
* Rn beside Cc makes the NIC a negative conductance at low frequency as well as a negative
* capacitance. Rn and Cc trade the channel's gain against its bandwidth. A longer Rn with a smaller Cc
* cancels more at 1 GHz for the same net capacitance at 100 MHz and code 0, whose least value is at
* ss, -40 C and 1.32 V with the passives at wcs. These sizes cancel 53 % at ff_hot and keep 7 fF at
* that corner.
xmnic1 OUTP OUTN np VSS sg13_lv_nmos w=52u l=0.13u ng=26 as=11p ad=11p ps=65u pd=65u                  ; low Vgs lifts np for its tail
xmnic2 OUTN OUTP nn VSS sg13_lv_nmos w=52u l=0.13u ng=26 as=11p ad=11p ps=65u pd=65u
xmntail1 np IB VSS VSS sg13_lv_nmos w=150u l=0.5u ng=30 as=30p ad=30p ps=174u pd=174u                  ; 0.5 mA, gm holds the negative capacitance up to 1 GHz
xmntail2 nn IB VSS VSS sg13_lv_nmos w=150u l=0.5u ng=30 as=30p ad=30p ps=174u pd=174u
xrnic np nn VSS rppd w=1u l=1.6u                                                                        ; about 490 Ohm
xcc1 np nn cap_cmim w=9.9u l=9.9u                                                                       ; drawn as two halves, plates crossed
xcc2 nn np cap_cmim w=9.9u l=9.9u
.ends equalizer
