.subckt power_detector VDD VSS INP INN HIGHP HIGHN LOWP LOWN IB

* BIAS
XMB IB IB VSS VSS sg13_lv_nmos w=32u l=4u ng=8 as=10.9p ad=10.9p ps=69.4u pd=69.4u

* HIGH BAND AMPLIFIER
* Degeneration puts a zero near 0.25 GHz, and the coupling to the rectifier adds a second
* high-pass near 0.5 GHz, because one zero alone cannot put 0.3 GHz 10 dB below 1.25 GHz.
XRHP VDD HAMPN VSS rppd w=1u l=13.5u  $ 3.5 kohm
XRHN VDD HAMPP VSS rppd w=1u l=13.5u
XMHP HAMPN INP HSRCP VSS sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=2.72p ps=17.4u pd=17.4u
XMHN HAMPP INN HSRCN VSS sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=2.72p ps=17.4u pd=17.4u
XRHS HSRCP HSRCN VSS rppd w=1u l=77.1u  $ 20 kohm
XCHS HSRCP HSRCN cap_cmim w=4.8u l=4.8u  $ 35 fF
XMHTP HSRCP IB VSS VSS sg13_lv_nmos w=160u l=4u ng=40 as=54.4p ad=54.4p ps=348u pd=348u
XMHTN HSRCN IB VSS VSS sg13_lv_nmos w=160u l=4u ng=40 as=54.4p ad=54.4p ps=348u pd=348u

* LOW BAND AMPLIFIER
XRLP VDD LAMPN VSS rhigh w=1u l=24u  $ 35 kohm
XRLN VDD LAMPP VSS rhigh w=1u l=24u
XCLA LAMPP LAMPN cap_cmim w=4u l=4u  $ 24 fF, pole near 0.1 GHz
XMLP LAMPN INP LTAIL VSS sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=7u pd=7u
XMLN LAMPP INN LTAIL VSS sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=7u pd=7u
XMLT LTAIL IB VSS VSS sg13_lv_nmos w=32u l=4u ng=8 as=10.9p ad=10.9p ps=69.4u pd=69.4u

* RECTIFIER GATE BIAS
XRCHP HAMPP HCM VSS rhigh w=0.5u l=34u  $ 100 kohm
XRCHN HAMPN HCM VSS rhigh w=0.5u l=34u
XCCH HCM VSS cap_cmim w=5u l=5u
XRCLP LAMPP LCM VSS rhigh w=0.5u l=34u
XRCLN LAMPN LCM VSS rhigh w=0.5u l=34u
XCCL LCM VSS cap_cmim w=5u l=5u

* HIGH BAND COUPLING
XCCP HAMPP HGP cap_cmim w=4.5u l=4.5u  $ 30 fF
XCCN HAMPN HGN cap_cmim w=4.5u l=4.5u
XRGP HGP HCM VSS rhigh w=0.5u l=2.4u  $ 7 kohm
XRGN HGN HCM VSS rhigh w=0.5u l=2.4u

* HIGH BAND RECTIFIER AND REPLICA
* The signal gates and the replica's sit at HCM with no current in between, so the offset
* is the four devices' Vth and the two tails' ratio alone. The devices are small on purpose,
* because the square law's output falls with the square of the gate load while Vth mismatch
* grows only with its root.
XMRH1 VDD HGP HSIG VSS sg13_lv_nmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u  $ 2.5 mV, 1.2 dB at HSIG
XMRH2 VDD HGN HSIG VSS sg13_lv_nmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMRH3 VDD HCM HREP VSS sg13_lv_nmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMRH4 VDD HCM HREP VSS sg13_lv_nmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMTH1 HSIG IB VSS VSS sg13_lv_nmos w=16u l=4u ng=4 as=5.44p ad=5.44p ps=35u pd=35u  $ 1 % is nVT / 100, 0.35 dB
XMTH2 HREP IB VSS VSS sg13_lv_nmos w=16u l=4u ng=4 as=5.44p ad=5.44p ps=35u pd=35u

* LOW BAND RECTIFIER AND REPLICA
XMRL1 VDD LAMPP LSIG VSS sg13_lv_nmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u  $ 2.5 mV, 0.3 dB at LSIG
XMRL2 VDD LAMPN LSIG VSS sg13_lv_nmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMRL3 VDD LCM LREP VSS sg13_lv_nmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMRL4 VDD LCM LREP VSS sg13_lv_nmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMTL1 LSIG IB VSS VSS sg13_lv_nmos w=16u l=4u ng=4 as=5.44p ad=5.44p ps=35u pd=35u
XMTL2 LREP IB VSS VSS sg13_lv_nmos w=16u l=4u ng=4 as=5.44p ad=5.44p ps=35u pd=35u

* OUTPUT FILTERS
XRF1HS HSIG HFS VSS rhigh w=0.5u l=6.8u  $ 20 kohm
XCF1HS HFS VSS cap_cmim w=17.3u l=17.3u  $ 0.45 pF
XRF2HS HFS HIGHP VSS rhigh w=0.5u l=20.4u  $ 60 kohm
XCF2HS HIGHP VSS cap_cmim w=10u l=10u  $ 0.15 pF
XRF1HR HREP HFR VSS rhigh w=0.5u l=6.8u
XCF1HR HFR VSS cap_cmim w=17.3u l=17.3u
XRF2HR HFR HIGHN VSS rhigh w=0.5u l=20.4u
XCF2HR HIGHN VSS cap_cmim w=10u l=10u
XRF1LS LSIG LFS VSS rhigh w=0.5u l=6.8u
XCF1LS LFS VSS cap_cmim w=17.3u l=17.3u
XRF2LS LFS LOWP VSS rhigh w=0.5u l=20.4u
XCF2LS LOWP VSS cap_cmim w=10u l=10u
XRF1LR LREP LFR VSS rhigh w=0.5u l=6.8u
XCF1LR LFR VSS cap_cmim w=17.3u l=17.3u
XRF2LR LFR LOWN VSS rhigh w=0.5u l=20.4u
XCF2LR LOWN VSS cap_cmim w=10u l=10u
.ends power_detector
