.subckt limiter VDD VSS INP INN OUTP OUTN IB FBP FBN

* BIAS
* About a third of the diode current comes from VDD through XRSUP and the diode XMSUP, so it follows
* VDD - 2 Vgs. The tails rise where low thresholds leave headroom (tt and ff when hot, and at 1.32 V)
* and hold at ss with the passives at either end, which makes up for the TIA's lower rppd load at tt
* and ff.
XMB IB IB VSS VSS sg13_lv_nmos w=12u l=0.5u ng=3 as=2.88p ad=2.88p ps=17.44u pd=17.44u  $ 4 um fingers, as in every tail
XRSUP VDD supply_branch VSS rppd w=0.5u l=34u  $ 17.5 kohm, 11 uA at ss_hot
XMSUP supply_branch supply_branch IB VSS sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ second Vgs, long for a threshold that tracks XMB's

* STAGE 1
* The loads also carry the offset loop's 60 uA, so 556 ohm drops 0.253 V, close to stage 2.
XR1P VDD FBP VSS rppd w=2u l=4.02u
XR1N VDD FBN VSS rppd w=2u l=4.02u
XM1P FBN INP TAIL1 VSS sg13_lv_nmos w=30u l=0.13u ng=6 as=7.95p ad=5.7p ps=48.0u pd=32.4u  $ gm/Id 11.9 like stages 2 and 3
XM1N FBP INN TAIL1 VSS sg13_lv_nmos w=30u l=0.13u ng=6 as=7.95p ad=5.7p ps=48.0u pd=32.4u
XM1T TAIL1 IB VSS VSS sg13_lv_nmos w=316u l=0.5u ng=79 as=60.64p ad=60.64p ps=350.32u pd=350.32u  $ 0.79 mA, wide for headroom at ss_hot

* STAGE 2
XR2P VDD OUT2P VSS rppd w=2u l=4.76u  $ 651 ohm, 0.257 V drop
XR2N VDD OUT2N VSS rppd w=2u l=4.76u
XM2P OUT2N FBP TAIL2 VSS sg13_lv_nmos w=30u l=0.13u ng=6 as=7.95p ad=5.7p ps=48.0u pd=32.4u  $ gm/Id 11.9, 1.8 dB more than 20 um
XM2N OUT2P FBN TAIL2 VSS sg13_lv_nmos w=30u l=0.13u ng=6 as=7.95p ad=5.7p ps=48.0u pd=32.4u
XM2T TAIL2 IB VSS VSS sg13_lv_nmos w=316u l=0.5u ng=79 as=60.64p ad=60.64p ps=350.32u pd=350.32u  $ 0.79 mA, wide for headroom at ss_hot

* STAGE 3
* The output rests at VDD - 0.26 V and swings 0.5 V a side, so the CDR latch below keeps its
* current-source tail and clock switch in saturation at 1.08 V. 700 ohm starved the latch tail by 30 %.
XR3P VDD OUTP VSS rppd w=2u l=4.7u  $ 640 ohm
XR3N VDD OUTN VSS rppd w=2u l=4.7u
XM3P OUTN OUT2P TAIL3 VSS sg13_lv_nmos w=30u l=0.13u ng=6 as=7.95p ad=5.7p ps=48.0u pd=32.4u
XM3N OUTP OUT2N TAIL3 VSS sg13_lv_nmos w=30u l=0.13u ng=6 as=7.95p ad=5.7p ps=48.0u pd=32.4u
XM3T TAIL3 IB VSS VSS sg13_lv_nmos w=320u l=0.5u ng=80 as=62p ad=60.8p ps=359u pd=350.4u  $ 0.8 mA

* WIRES
CW2P OUT2P VSS 5f  $ wire 5 fF
CW2N OUT2N VSS 5f  $ wire 5 fF
.ends limiter
