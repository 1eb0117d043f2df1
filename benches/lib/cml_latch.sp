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

* A resistor tail, because a stacked current source has no room under the input pair at ss_cold.
* The tail current follows the input common mode (0.5 mA at tt, 0.3 mA at ss_cold).
XRT TAIL VSS VSS rppd w=2u l=3.3u

* WIRES
COUTP OUTP VSS 5f  $ wire 5 fF
COUTN OUTN VSS 5f  $ wire 5 fF
.ends cml_latch
