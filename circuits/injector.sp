.subckt injector VDD VSS OUT IB SWA SWB

* MIRROR
xmdiode IB IB stack_in VSS sg13_lv_nmos w=64u l=1u ng=16 as=12.2p ad=10.9p ps=78.12u pd=69.44u    ; wide top of a self-cascode, holds the Vds of the long device below
xmdiode_base stack_in IB VSS VSS sg13_lv_nmos w=8u l=4u ng=2 as=2.72p ad=1.36p ps=17.36u pd=8.68u    ; long, sets the pin near 0.46 V
xmturn mirror IB stack_out VSS sg13_lv_nmos w=64u l=1u ng=16 as=12.2p ad=10.9p ps=78.12u pd=69.44u    ; same pair as the diode, 1:1
xmturn_base stack_out IB VSS VSS sg13_lv_nmos w=8u l=4u ng=2 as=2.72p ad=1.36p ps=17.36u pd=8.68u
xmpdiode mirror mirror pstack_in VDD sg13_lv_pmos w=64u l=1u ng=16 as=12.2p ad=10.9p ps=78.12u pd=69.44u    ; self-cascode again, the mirror node moves 0.3 V over the corners
xmpdiode_base pstack_in mirror VDD VDD sg13_lv_pmos w=32u l=4u ng=8 as=6.8p ad=5.44p ps=43.4u pd=34.72u
xcmirror mirror VDD cap_cmim w=10u l=10u    ; holds the gate line against the steering edges

* OUTPUT A
* Each half steers a fixed source either into OUT or into the dump, so the mirror never switches.
* The dump gate is slowed on purpose. A fast edge couples through the dump's gate capacitance into
* the common node and appears at OUT as a spike of several uA.
xmsource_a common_a mirror pstack_a VDD sg13_lv_pmos w=61.6u l=1u ng=16 as=11.8p ad=10.5p ps=75.42u pd=67.04u    ; 0.9625 of the diode, 39.6 uApp at tt
xmsource_a_base pstack_a mirror VDD VDD sg13_lv_pmos w=30.8u l=4u ng=8 as=6.55p ad=5.24p ps=41.9u pd=33.52u
xmout_a OUT VSS common_a VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u    ; gate grounded, turned off only by the dump pulling its source down
xmdump_a common_a swa_bar VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u    ; small, little gate charge into the common node
xminvp_a swa_bar SWA VDD VDD sg13_lv_pmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u    ; weak, slow edge on the dump gate
xcedge_a swa_bar VSS cap_cmim w=4u l=4u    ; 24 fF
xminvn_a swa_bar SWA VSS VSS sg13_lv_nmos w=0.3u l=1u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* OUTPUT B
xmsource_b common_b mirror pstack_b VDD sg13_lv_pmos w=61.6u l=1u ng=16 as=11.8p ad=10.5p ps=75.42u pd=67.04u
xmsource_b_base pstack_b mirror VDD VDD sg13_lv_pmos w=30.8u l=4u ng=8 as=6.55p ad=5.24p ps=41.9u pd=33.52u
xmout_b OUT VSS common_b VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmdump_b common_b swb_bar VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xminvp_b swb_bar SWB VDD VDD sg13_lv_pmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xcedge_b swb_bar VSS cap_cmim w=4u l=4u
xminvn_b swb_bar SWB VSS VSS sg13_lv_nmos w=0.3u l=1u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
.ends injector
