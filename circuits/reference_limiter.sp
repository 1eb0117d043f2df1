.subckt reference_limiter VDD VSS INP INN OUTP OUTN SWING0 SWING1 SWING2 SWING3 SWING4 SWING5 SWING6 SWING7 SWING8 SWING9 IB

* BIAS
XMB IB IB VSS VSS sg13_lv_nmos w=8u l=0.5u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u  $ 2.5 uA/um, low Vdsat in every copy

* INPUT WIRES
CWP INP VSS 1f  $ wire 1 fF, tap on the limiter output
CWN INN VSS 1f  $ wire 1 fF

* STAGE 1
* The input common mode falls to 0.82 V at ss_hot. The pair runs at 12.5 uA/um, which keeps the tail
* in saturation there without an input coupling capacitor, whose bottom plate and bias resistor would
* alone exceed the 3 fF allowed on OUTP and OUTN. The loads of stages 1 to 4 are rhigh, because an rppd
* of the same value adds about 1.2 fF more to each output node.
XR1P VDD A1N VSS rhigh w=0.5u l=6.1u  $ 18 kohm
XR1N VDD A1P VSS rhigh w=0.5u l=6.1u
XM1P A1N INP TAIL1 VSS sg13_lv_nmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u
XM1N A1P INN TAIL1 VSS sg13_lv_nmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u
XM1T TAIL1 IB VSS VSS sg13_lv_nmos w=8u l=0.5u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u  $ 20 uA
XN1P A1P INP A1P VSS sg13_lv_nmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u  $ cancels XM1P's gate-drain load on INP
XN1N A1N INN A1N VSS sg13_lv_nmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u

* STAGE 2
* Stages 2 to 5 must limit fully from 0.1 Vpp at every corner, so that stage 6 sees the same edge
* at every input amplitude and the copy's swing and edge do not depend on the input.
XR2P VDD A2N VSS rhigh w=0.5u l=4.25u  $ 13 kohm
XR2N VDD A2P VSS rhigh w=0.5u l=4.25u
XM2P A2N A1P TAIL2 VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM2N A2P A1N TAIL2 VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM2T TAIL2 IB VSS VSS sg13_lv_nmos w=16u l=0.5u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u  $ 40 uA
XN2P A2P A1P A2P VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ cancels XM2P's gate-drain load on A1P
XN2N A2N A1N A2N VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* STAGE 3
XR3P VDD A3N VSS rhigh w=0.5u l=4.25u  $ 13 kohm
XR3N VDD A3P VSS rhigh w=0.5u l=4.25u
XM3P A3N A2P TAIL3 VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM3N A3P A2N TAIL3 VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM3T TAIL3 IB VSS VSS sg13_lv_nmos w=16u l=0.5u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u  $ 40 uA
XN3P A3P A2P A3P VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XN3N A3N A2N A3N VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* STAGE 4
XR4P VDD A4N VSS rhigh w=0.5u l=2.7u  $ 8.3 kohm
XR4N VDD A4P VSS rhigh w=0.5u l=2.7u
XM4P A4N A3P TAIL4 VSS sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XM4N A4P A3N TAIL4 VSS sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XM4T TAIL4 IB VSS VSS sg13_lv_nmos w=24u l=0.5u ng=6 as=5.76p ad=4.56p ps=34.88u pd=26.28u  $ 60 uA
XN4P A4P A3P A4P VSS sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XN4N A4N A3N A4N VSS sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u

* STAGE 5
XR5P VDD A5N VSS rppd w=0.5u l=6u  $ 3.4 kohm
XR5N VDD A5P VSS rppd w=0.5u l=6u
XM5P A5N A4P TAIL5 VSS sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
XM5N A5P A4N TAIL5 VSS sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
XM5T TAIL5 IB VSS VSS sg13_lv_nmos w=40u l=0.5u ng=10 as=8.8p ad=7.6p ps=52.4u pd=43.8u  $ 100 uA
XN5P A5P A4P A5P VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XN5N A5N A4N A5N VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* STAGE 6
* R6 with XCTP/XCTN sets most of the edge, so that it follows the preamp's rppd-and-MIM output
* pole over the corners. XCTP/XCTN move it by about 2.2 ps per fF at tt. R6 sets the top of the
* swing range: 2.3 kohm leaves about 0.5 dB above the 200 uApp light at ss_cold in the channel
* model, and more would lift the smallest word's swing above the 20 uApp light at ff_hot.
XR6P VDD OUTN VSS rppd w=1u l=8u  $ 2.3 kohm, 0.39 V at W = 1023
XR6N VDD OUTP VSS rppd w=1u l=8u
XM6P OUTN A5P TAIL6 VSS sg13_lv_nmos w=10u l=0.13u ng=5 as=2.2p ad=2.2p ps=14.2u pd=14.2u
XM6N OUTP A5N TAIL6 VSS sg13_lv_nmos w=10u l=0.13u ng=5 as=2.2p ad=2.2p ps=14.2u pd=14.2u
* XN6P/XN6N cancel the pair's gate-drain feedthrough, which otherwise kicks the output past VDD on
* every edge at 1 Vpp and inflates the large-signal swing.
XN6P OUTP A5P OUTP VSS sg13_lv_nmos w=6u l=0.13u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
XN6N OUTN A5N OUTN VSS sg13_lv_nmos w=6u l=0.13u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
XCTP OUTP VSS cap_cmim w=4u l=4u  $ edge, 24 fF
XCTN OUTN VSS cap_cmim w=4u l=4u

* SWING DAC
* Bit 7 copies the diode. Bits 1 and 0 are too narrow for width scaling and use length instead,
* which is coarse but only matters below W = 32.
XMD9 SRC9 IB VSS VSS sg13_lv_nmos w=32u l=0.5u ng=8 as=7.28p ad=6.08p ps=43.64u pd=35.04u  $ 80 uA
XMD8 SRC8 IB VSS VSS sg13_lv_nmos w=16u l=0.5u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u
XMD7 SRC7 IB VSS VSS sg13_lv_nmos w=8u l=0.5u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
XMD6 SRC6 IB VSS VSS sg13_lv_nmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMD5 SRC5 IB VSS VSS sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMD4 SRC4 IB VSS VSS sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMD3 SRC3 IB VSS VSS sg13_lv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMD2 SRC2 IB VSS VSS sg13_lv_nmos w=0.25u l=0.5u ng=1 as=0.085p ad=0.085p ps=1.18u pd=1.18u
XMD1 SRC1 IB VSS VSS sg13_lv_nmos w=0.25u l=1u ng=1 as=0.085p ad=0.085p ps=1.18u pd=1.18u
XMD0 SRC0 IB VSS VSS sg13_lv_nmos w=0.25u l=2u ng=1 as=0.085p ad=0.085p ps=1.18u pd=1.18u
XMS9 TAIL6 SWING9 SRC9 VSS sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
XMS8 TAIL6 SWING8 SRC8 VSS sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMS7 TAIL6 SWING7 SRC7 VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMS6 TAIL6 SWING6 SRC6 VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMS5 TAIL6 SWING5 SRC5 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMS4 TAIL6 SWING4 SRC4 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMS3 TAIL6 SWING3 SRC3 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMS2 TAIL6 SWING2 SRC2 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMS1 TAIL6 SWING1 SRC1 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMS0 TAIL6 SWING0 SRC0 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
.ends reference_limiter
