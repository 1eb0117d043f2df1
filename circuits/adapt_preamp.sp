.subckt adapt_preamp VDD VSS INP INN OUTP OUTN IB

* BIAS
XMB IB IB VSS VSS sg13_lv_nmos w=8u l=0.5u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u  $ 2.5 uA/um, low Vdsat in every copy

* INPUT WIRES
CWP INP VSS 1.5f  $ wire 1.5 fF, tap on the limiter input
CWN INN VSS 1.5f  $ wire 1.5 fF

* STAGE 1
XR1P VDD A1N VSS rppd w=0.5u l=10u  $ 5.6 kohm
XR1N VDD A1P VSS rppd w=0.5u l=10u
XM1P A1N INP TAIL1 VSS sg13_lv_nmos w=2.2u l=0.13u ng=1 as=0.748p ad=0.748p ps=5.08u pd=5.08u
XM1N A1P INN TAIL1 VSS sg13_lv_nmos w=2.2u l=0.13u ng=1 as=0.748p ad=0.748p ps=5.08u pd=5.08u
XM1T TAIL1 IB VSS VSS sg13_lv_nmos w=32u l=0.5u ng=8 as=7.28p ad=6.08p ps=43.64u pd=35.04u  $ 80 uA

* STAGE 2
XR2P VDD A2N VSS rppd w=0.5u l=10u  $ 5.6 kohm
XR2N VDD A2P VSS rppd w=0.5u l=10u
XM2P A2N A1P TAIL2 VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM2N A2P A1N TAIL2 VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM2T TAIL2 IB VSS VSS sg13_lv_nmos w=24u l=0.5u ng=6 as=5.76p ad=4.56p ps=34.88u pd=26.28u  $ 60 uA

* STAGE 3
XR3P VDD OUTN VSS rppd w=0.5u l=3.6u  $ 2.1 kohm
XR3N VDD OUTP VSS rppd w=0.5u l=3.6u
XM3P OUTN A2P TAIL3 VSS sg13_lv_nmos w=4.5u l=0.13u ng=2 as=1.53p ad=0.855p ps=10.36u pd=5.26u
XM3N OUTP A2N TAIL3 VSS sg13_lv_nmos w=4.5u l=0.13u ng=2 as=1.53p ad=0.855p ps=10.36u pd=5.26u
XM3T TAIL3 IB VSS VSS sg13_lv_nmos w=120u l=0.5u ng=30 as=24p ad=22.8p ps=140u pd=131.4u  $ 300 uA

* NEUTRALIZATION
* An idle device from each gate to the opposite drain cancels the pair's gate-drain Miller term,
* which is most of the input and stage loads. 1.4 times the pair width gave the widest band at 16 dB.
XN1P A1P INP A1P VSS sg13_lv_nmos w=3.08u l=0.13u ng=1 as=1.0472p ad=1.0472p ps=6.84u pd=6.84u
XN1N A1N INN A1N VSS sg13_lv_nmos w=3.08u l=0.13u ng=1 as=1.0472p ad=1.0472p ps=6.84u pd=6.84u
XN2P A2P A1P A2P VSS sg13_lv_nmos w=2.8u l=0.13u ng=1 as=0.952p ad=0.952p ps=6.28u pd=6.28u
XN2N A2N A1N A2N VSS sg13_lv_nmos w=2.8u l=0.13u ng=1 as=0.952p ad=0.952p ps=6.28u pd=6.28u
XN3P OUTP A2P OUTP VSS sg13_lv_nmos w=6.3u l=0.13u ng=1 as=2.142p ad=2.142p ps=13.28u pd=13.28u
XN3N OUTN A2N OUTN VSS sg13_lv_nmos w=6.3u l=0.13u ng=1 as=2.142p ad=2.142p ps=13.28u pd=13.28u
* BALANCE TRIM
* The output pole sets the input's high band against the reference copy's, and so the code at
* which the adaptive loop balances. 0.82 GHz keeps the model's adapted code within two codes of its
* best eye at every corner, against the copy's 167 ps edge. The balance follows the detectors' high band too, so it
* must be found again whenever their band filters change. Move it with these capacitors only.
XCTP OUTP VSS cap_cmim w=7.8u l=7.8u
XCTN OUTN VSS cap_cmim w=7.8u l=7.8u
.ends adapt_preamp
