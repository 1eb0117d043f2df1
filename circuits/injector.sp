.subckt injector VDD VSS OUT IB SWA SWB

* BIAS
xmdiode IB IB VSS VSS sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u        ; pin near 0.4 V
xmturn mirror IB VSS VSS sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmpdiode mirror mirror VDD VDD sg13_lv_pmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xcmirror mirror VDD cap_cmim w=10u l=10u          ; holds the gate line while a switch dumps charge

* OUTPUT A
xmpass_a gate_a SWA mirror VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; gate line sits near 0.6 V
xmoff_a gate_a SWA VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u     ; off state parks the gate at VDD
xmout_a OUT gate_a VDD VDD sg13_lv_pmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u      ; small drain on IN

* OUTPUT B
xmpass_b gate_b SWB mirror VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmoff_b gate_b SWB VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmout_b OUT gate_b VDD VDD sg13_lv_pmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
.ends injector
