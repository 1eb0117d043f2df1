* Replicas of the equalizer's pair, tails and NIC for measurement only. Each replica terminal copies
* a net of the channel's equalizer through a unity controlled source, so the replicas take the same
* operating point and AC voltages as the drawn devices, whose names the extraction does not keep.
.subckt eq_replica OUTP OUTN INP SP NP NN IB VSS

* TERMINAL COPIES
eoutp outp_copy VSS OUTP VSS 1
eoutn outn_copy VSS OUTN VSS 1
einp inp_copy VSS INP VSS 1
esp sp_copy VSS SP VSS 1
enp np_copy VSS NP VSS 1
enn nn_copy VSS NN VSS 1
eib ib_copy VSS IB VSS 1

* HEADROOM REPLICAS
xtail tail_drain ib_copy VSS VSS sg13_lv_nmos w=165u l=0.5u ng=33 as=32.4p ad=32.4p ps=185.6u pd=185.6u
vtail sp_copy tail_drain 0
xntail ntail_drain ib_copy VSS VSS sg13_lv_nmos w=150u l=0.5u ng=30 as=30p ad=30p ps=174u pd=174u
vntail np_copy ntail_drain 0
xpair pair_drain inp_copy pair_source VSS sg13_lv_nmos w=40u l=0.13u ng=10 as=8.2p ad=8.2p ps=48.1u pd=48.1u
vpair_drain outn_copy pair_drain 0
vpair_source pair_source sp_copy 0
xnic nic_drain outn_copy nic_source VSS sg13_lv_nmos w=52u l=0.13u ng=26 as=11p ad=11p ps=65u pd=65u
vnic_drain outp_copy nic_drain 0
vnic_source nic_source np_copy 0

* NIC REPLICAS
* The whole NIC on copies of the outputs, and the same NIC without Cc. The difference of their output
* currents is what Cc cancels; the NIC devices' own capacitance stays part of the node.
xmnic1 rep_p rep_n rep_np VSS sg13_lv_nmos w=52u l=0.13u ng=26 as=11p ad=11p ps=65u pd=65u
xmnic2 rep_n rep_p rep_nn VSS sg13_lv_nmos w=52u l=0.13u ng=26 as=11p ad=11p ps=65u pd=65u
xmntail1 rep_np ib_copy VSS VSS sg13_lv_nmos w=150u l=0.5u ng=30 as=30p ad=30p ps=174u pd=174u
xmntail2 rep_nn ib_copy VSS VSS sg13_lv_nmos w=150u l=0.5u ng=30 as=30p ad=30p ps=174u pd=174u
xrnic rep_np rep_nn VSS rppd w=1u l=1.6u
xcc1 rep_np rep_nn cap_cmim w=9.9u l=9.9u
xcc2 rep_nn rep_np cap_cmim w=9.9u l=9.9u
vnicp outp_copy rep_p 0
vnicn outn_copy rep_n 0

xbare1 bare_p bare_n bare_np VSS sg13_lv_nmos w=52u l=0.13u ng=26 as=11p ad=11p ps=65u pd=65u
xbare2 bare_n bare_p bare_nn VSS sg13_lv_nmos w=52u l=0.13u ng=26 as=11p ad=11p ps=65u pd=65u
xbaretail1 bare_np ib_copy VSS VSS sg13_lv_nmos w=150u l=0.5u ng=30 as=30p ad=30p ps=174u pd=174u
xbaretail2 bare_nn ib_copy VSS VSS sg13_lv_nmos w=150u l=0.5u ng=30 as=30p ad=30p ps=174u pd=174u
xbarernic bare_np bare_nn VSS rppd w=1u l=1.6u
vbarep outp_copy bare_p 0
vbaren outn_copy bare_n 0
.ends eq_replica
