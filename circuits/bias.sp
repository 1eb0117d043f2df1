.subckt bias VDD VSS IB_TIA IB_EQ IB_LA IB_OL IB_DET IB_INJ

* CONSTANT-GM CORE
xm1 ngate ngate VSS VSS sg13_lv_nmos w=10u l=2u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u        ; moderate inversion at 20 uA
xm2 pgate ngate source VSS sg13_lv_nmos w=80u l=2u ng=16 as=16.7p ad=15.2p ps=96.68u pd=86.08u   ; 8x m1
xr1 source VSS VSS rppd w=2u l=47u b=0                                                         ; 6.1k for 20 uA at tt
xm3 pgate pgate VDD VDD sg13_lv_pmos w=40u l=2u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u       ; long, 4 % change over the supply range
xm4 ngate pgate VDD VDD sg13_lv_pmos w=40u l=2u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u

* START-UP
xmpull kick VSS VDD VDD sg13_lv_pmos w=0.15u l=20u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u   ; under 1 uA
xmsense kick ngate VSS VSS sg13_lv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; about 4 uA once running
xmkick pgate kick VSS VSS sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u     ; kick sits below 15 mV once running

* OUTPUTS
xmo1 IB_TIA pgate VDD VDD sg13_lv_pmos w=40u l=2u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u      ; copies of m3, vdsat under 0.2 V
xmo2 IB_EQ pgate VDD VDD sg13_lv_pmos w=40u l=2u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u
xmo3 IB_LA pgate VDD VDD sg13_lv_pmos w=40u l=2u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u
xmo4 IB_OL pgate VDD VDD sg13_lv_pmos w=40u l=2u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u
xmo5 IB_DET pgate VDD VDD sg13_lv_pmos w=40u l=2u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u
xmo6 IB_INJ pgate VDD VDD sg13_lv_pmos w=40u l=2u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u
.ends bias
