.subckt bias VDD VSS IB_TIA IB_EQ IB_LA IB_OL IB_DET IB_INJ IB_AP IB_RL IB_PDI IB_PDR IB_CMP

* PTAT CORE
* Weak-inversion beta multiplier. R1 sets I1 from the measured V(R1), which runs about 1.3 VT ln 8.
xm1 ngate ngate VSS VSS sg13_lv_nmos w=40u l=2u ng=4 as=10.2p ad=6.8p ps=62.04u pd=41.36u    ; weak inversion at 5 uA, Vds stays above 0.12 V at ff_hot
xm2 low ngate r1top VSS sg13_lv_nmos w=320u l=2u ng=32 as=57.8p ad=54.4p ps=351.6u pd=330.9u    ; 8x m1
xm1c ncas ncas ngate VSS sg13_lv_nmos w=20u l=1u ng=2 as=6.8p ad=3.4p ps=41.36u pd=20.68u    ; level shift for the m2 cascode
xm2c ptat_gate ncas low VSS sg13_lv_nmos w=160u l=1u ng=16 as=30.6p ad=27.2p ps=186.1u pd=165.4u    ; 8x m1c, so m2 sits one V(R1) above ngate and sees the Vds of m1
xm3 p3 ptat_gate VDD VDD sg13_lv_pmos w=8u l=4u ng=2 as=2.72p ad=1.36p ps=17.36u pd=8.68u    ; long, moderate inversion keeps the outputs 50 mV above Vdsat at ss_hot
xm3c ptat_gate pcas p3 VDD sg13_lv_pmos w=16u l=1u ng=4 as=4.08p ad=2.72p ps=26.04u pd=17.36u    ; wide, low Vdsat
xm4 p4 ptat_gate VDD VDD sg13_lv_pmos w=8u l=4u ng=2 as=2.72p ad=1.36p ps=17.36u pd=8.68u
xm4c ncas pcas p4 VDD sg13_lv_pmos w=16u l=1u ng=4 as=4.08p ad=2.72p ps=26.04u pd=17.36u
xr1_0 r1top VSS VSS rppd w=1u l=50u b=0    ; 13 kOhm, 64 mV and 5 uA at tt

* CASCODE BIAS
xmpb shift shift VDD VDD sg13_lv_pmos w=8u l=4u ng=2 as=2.72p ad=1.36p ps=17.36u pd=8.68u    ; copy of m3
xrb_0 shift rb_1 VSS rppd w=1u l=50u b=0    ; two R1 units, about 0.3 V across m3 and m4 at every corner
xrb_1 rb_1 pcas VSS rppd w=1u l=50u b=0
xmnb pcas ngate VSS VSS sg13_lv_nmos w=40u l=2u ng=4 as=10.2p ad=6.8p ps=62.04u pd=41.36u    ; copy of m1

* VBE LOOP
* The common source folds the loop so that the npn's Vbe, the fold diode and the drive never stack.
* R2 then carries I2 = Vbe/R2, and the copies of I2 come from the fold gate.
xmq qs ptat_gate VDD VDD sg13_lv_pmos w=8u l=4u ng=2 as=2.72p ad=1.36p ps=17.36u pd=8.68u    ; copy of I1 into the collector
xmqc collector pcas qs VDD sg13_lv_pmos w=16u l=1u ng=4 as=4.08p ad=2.72p ps=26.04u pd=17.36u
xq1 collector base VSS VSS npn13G2 Nx=1
xccomp base zero cap_cmim w=36.5u l=36.5u    ; 2 pF Miller, makes the base node dominant
xrzero zero collector VSS rppd w=1u l=50u b=0    ; moves the Miller zero into the left half plane
xmcs fold collector VSS VSS sg13_lv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u    ; long, lifts the collector so Vbc stays below 0.35 V
xmfold fold fold VDD VDD sg13_lv_pmos w=8u l=2u ng=2 as=2.72p ad=1.36p ps=17.36u pd=8.68u    ; same size as the drive, 1:1
xmdrive base fold VDD VDD sg13_lv_pmos w=8u l=2u ng=2 as=2.72p ad=1.36p ps=17.36u pd=8.68u
xr2_0 base r2_1 VSS rppd w=1u l=50u b=0    ; ten R1 units, 5.5 uA at tt
xr2_1 r2_1 r2_2 VSS rppd w=1u l=50u b=0
xr2_2 r2_2 r2_3 VSS rppd w=1u l=50u b=0
xr2_3 r2_3 r2_4 VSS rppd w=1u l=50u b=0
xr2_4 r2_4 r2_5 VSS rppd w=1u l=50u b=0
xr2_5 r2_5 r2_6 VSS rppd w=1u l=50u b=0
xr2_6 r2_6 r2_7 VSS rppd w=1u l=50u b=0
xr2_7 r2_7 r2_8 VSS rppd w=1u l=50u b=0
xr2_8 r2_8 r2_9 VSS rppd w=1u l=50u b=0
xr2_9 r2_9 VSS VSS rppd w=1u l=50u b=0

* START-UP
* The sense copy holds kick high while I1 flows. At zero current the pull-down lowers kick and the
* kick device feeds the m1 stack.
xmsense kick ptat_gate VDD VDD sg13_lv_pmos w=8u l=4u ng=2 as=2.72p ad=1.36p ps=17.36u pd=8.68u    ; copy of I1
xmpull kick VDD VSS VSS sg13_lv_nmos w=0.15u l=20u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u    ; 0.7 to 2.1 uA, below the sense copy at every corner
xmkick ncas kick VDD VDD sg13_lv_pmos w=0.5u l=2u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u    ; leaks under 0.2 nA at ff_hot once kick is high

* OUTPUTS
* Each output sums a copy of I1 and a copy of I2, weighted so that I x R_rppd rises about half as fast
* as PTAT. IB_INJ is weighted for a current flat with temperature instead.
xmo1 IB_TIA ptat_gate VDD VDD sg13_lv_pmos w=21.34u l=4u ng=5 as=4.35p ad=4.35p ps=27.64u pd=27.64u    ; 2.67 I1, PTAT share 0.68 of 20 uA at tt
xmo1_vbe IB_TIA fold VDD VDD sg13_lv_pmos w=9.41u l=2u ng=2 as=3.2p ad=1.6p ps=20.19u pd=10.09u    ; 1.18 I2
xmo2 IB_EQ ptat_gate VDD VDD sg13_lv_pmos w=21.34u l=4u ng=5 as=4.35p ad=4.35p ps=27.64u pd=27.64u
xmo2_vbe IB_EQ fold VDD VDD sg13_lv_pmos w=9.41u l=2u ng=2 as=3.2p ad=1.6p ps=20.19u pd=10.09u
xmo3 IB_LA ptat_gate VDD VDD sg13_lv_pmos w=21.34u l=4u ng=5 as=4.35p ad=4.35p ps=27.64u pd=27.64u
xmo3_vbe IB_LA fold VDD VDD sg13_lv_pmos w=9.41u l=2u ng=2 as=3.2p ad=1.6p ps=20.19u pd=10.09u
xmo4 IB_OL ptat_gate VDD VDD sg13_lv_pmos w=21.34u l=4u ng=5 as=4.35p ad=4.35p ps=27.64u pd=27.64u
xmo4_vbe IB_OL fold VDD VDD sg13_lv_pmos w=9.41u l=2u ng=2 as=3.2p ad=1.6p ps=20.19u pd=10.09u
xmo5 IB_DET ptat_gate VDD VDD sg13_lv_pmos w=21.34u l=4u ng=5 as=4.35p ad=4.35p ps=27.64u pd=27.64u
xmo5_vbe IB_DET fold VDD VDD sg13_lv_pmos w=9.41u l=2u ng=2 as=3.2p ad=1.6p ps=20.19u pd=10.09u
xmo6 IB_INJ ptat_gate VDD VDD sg13_lv_pmos w=11.66u l=4u ng=3 as=2.64p ad=2.64p ps=16.91u pd=16.91u    ; 1.46 I1, share 0.37 so the current is flat with temperature
xmo6_vbe IB_INJ fold VDD VDD sg13_lv_pmos w=18.39u l=2u ng=5 as=3.75p ad=3.75p ps=24.11u pd=24.11u    ; 2.30 I2

* ADAPTIVE LOOP OUTPUTS
* Same weighting as the signal path, so the loop's load drops track the stages they observe.
xmo7 IB_AP ptat_gate VDD VDD sg13_lv_pmos w=21.34u l=4u ng=5 as=4.35p ad=4.35p ps=27.64u pd=27.64u
xmo7_vbe IB_AP fold VDD VDD sg13_lv_pmos w=9.41u l=2u ng=2 as=3.2p ad=1.6p ps=20.19u pd=10.09u
xmo8 IB_RL ptat_gate VDD VDD sg13_lv_pmos w=21.34u l=4u ng=5 as=4.35p ad=4.35p ps=27.64u pd=27.64u
xmo8_vbe IB_RL fold VDD VDD sg13_lv_pmos w=9.41u l=2u ng=2 as=3.2p ad=1.6p ps=20.19u pd=10.09u
xmo9 IB_PDI ptat_gate VDD VDD sg13_lv_pmos w=21.34u l=4u ng=5 as=4.35p ad=4.35p ps=27.64u pd=27.64u
xmo9_vbe IB_PDI fold VDD VDD sg13_lv_pmos w=9.41u l=2u ng=2 as=3.2p ad=1.6p ps=20.19u pd=10.09u
xmo10 IB_PDR ptat_gate VDD VDD sg13_lv_pmos w=21.34u l=4u ng=5 as=4.35p ad=4.35p ps=27.64u pd=27.64u
xmo10_vbe IB_PDR fold VDD VDD sg13_lv_pmos w=9.41u l=2u ng=2 as=3.2p ad=1.6p ps=20.19u pd=10.09u
xmo11 IB_CMP ptat_gate VDD VDD sg13_lv_pmos w=21.34u l=4u ng=5 as=4.35p ad=4.35p ps=27.64u pd=27.64u
xmo11_vbe IB_CMP fold VDD VDD sg13_lv_pmos w=9.41u l=2u ng=2 as=3.2p ad=1.6p ps=20.19u pd=10.09u
.ends bias
