.subckt cml_latch INP INN VDDL VSS CLK CLKB

* LOADS
XRLP VDDL OUTP VSS rppd w=1u l=3u
XRLN VDDL OUTN VSS rppd w=1u l=3u

* TRACK PAIR
XM1 OUTN INP TRACK VSS sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XM2 OUTP INN TRACK VSS sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* REGENERATION PAIR
XM3 OUTP OUTN HOLD VSS sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XM4 OUTN OUTP HOLD VSS sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* CLOCK SWITCHES
XM5 TRACK CLK TAIL VSS sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
XM6 HOLD CLKB TAIL VSS sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u

* TAIL
* The CDR's own 50 uA reference, mirrored ten times. The mirror is long and wide so that it keeps
* its current down to 0.12 V, as a CDR latch under a limiter at VDD - 0.2 V must.
ibias VDDL BIAS dc 50u
XMD BIAS BIAS VSS VSS sg13_lv_nmos w=8u l=0.5u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
XMT TAIL BIAS VSS VSS sg13_lv_nmos w=80u l=0.5u ng=20 as=16.4p ad=15.2p ps=96.4u pd=88.8u
CBIAS BIAS VSS 1p  $ decoupling at the CDR's bias line

* WIRES
COUTP OUTP VSS 5f  $ wire 5 fF
COUTN OUTN VSS 5f  $ wire 5 fF
.ends cml_latch
