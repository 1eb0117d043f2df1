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
xtail tail_drain ib_copy VSS VSS sg13_lv_nmos w=110u l=0.5u ng=22 as=21.6p ad=21.6p ps=123.7u pd=123.7u
vtail sp_copy tail_drain 0
xntail ntail_drain ib_copy VSS VSS sg13_lv_nmos w=100u l=0.5u ng=25 as=20p ad=20p ps=116u pd=116u
vntail np_copy ntail_drain 0
xpair pair_drain inp_copy pair_source VSS sg13_lv_nmos w=40u l=0.13u ng=10 as=8.2p ad=8.2p ps=48.1u pd=48.1u
vpair_drain outn_copy pair_drain 0
vpair_source pair_source sp_copy 0
xnic nic_drain outn_copy nic_source VSS sg13_lv_nmos w=36u l=0.13u ng=18 as=7.6p ad=7.6p ps=45u pd=45u
vnic_drain outp_copy nic_drain 0
vnic_source nic_source np_copy 0

* NIC REPLICAS
* The whole NIC on copies of the outputs, and the same NIC without Cc. The difference of their output
* currents is what Cc cancels; the NIC devices' own capacitance stays part of the node.
xmnic1 rep_p rep_n rep_np VSS sg13_lv_nmos w=36u l=0.13u ng=18 as=7.6p ad=7.6p ps=45u pd=45u
xmnic2 rep_n rep_p rep_nn VSS sg13_lv_nmos w=36u l=0.13u ng=18 as=7.6p ad=7.6p ps=45u pd=45u
xmntail1 rep_np ib_copy VSS VSS sg13_lv_nmos w=100u l=0.5u ng=25 as=20p ad=20p ps=116u pd=116u
xmntail2 rep_nn ib_copy VSS VSS sg13_lv_nmos w=100u l=0.5u ng=25 as=20p ad=20p ps=116u pd=116u
xrnic rep_np rep_nn VSS rppd w=1u l=1.1u
xcc1 rep_np rep_nn cap_cmim w=11u l=11u
xcc2 rep_nn rep_np cap_cmim w=11u l=11u
vnicp outp_copy rep_p 0
vnicn outn_copy rep_n 0

xbare1 bare_p bare_n bare_np VSS sg13_lv_nmos w=36u l=0.13u ng=18 as=7.6p ad=7.6p ps=45u pd=45u
xbare2 bare_n bare_p bare_nn VSS sg13_lv_nmos w=36u l=0.13u ng=18 as=7.6p ad=7.6p ps=45u pd=45u
xbaretail1 bare_np ib_copy VSS VSS sg13_lv_nmos w=100u l=0.5u ng=25 as=20p ad=20p ps=116u pd=116u
xbaretail2 bare_nn ib_copy VSS VSS sg13_lv_nmos w=100u l=0.5u ng=25 as=20p ad=20p ps=116u pd=116u
xbarernic bare_np bare_nn VSS rppd w=1u l=1.1u
vbarep outp_copy bare_p 0
vbaren outn_copy bare_n 0
.ends eq_replica
