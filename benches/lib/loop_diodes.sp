* Diodes of the adaptive loop's blocks on the bias outputs, for benches of the bias cell alone
.subckt loop_diodes IB_AP IB_RL IB_PDI IB_PDR IB_CMP VSS
xdap IB_AP IB_AP VSS VSS sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xdrl IB_RL IB_RL VSS VSS sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xdpdi IB_PDI IB_PDI VSS VSS sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xdpdr IB_PDR IB_PDR VSS VSS sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xdcmp IB_CMP IB_CMP VSS VSS sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
.ends loop_diodes
