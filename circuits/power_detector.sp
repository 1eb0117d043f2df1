.subckt power_detector VDD VSS INP INN HIGHP HIGHN LOWP LOWN IB

* BIAS
XMB IB IB VSS VSS sg13_lv_nmos w=32u l=4u ng=8 as=10.9p ad=10.9p ps=69.4u pd=69.4u

* HIGH BAND AMPLIFIER
* Degeneration puts a zero near 0.1 GHz, and the coupling to the rectifier adds a second
* high-pass near 0.5 GHz, because one zero alone cannot put 0.3 GHz 10 dB below 1.25 GHz.
* The stage is close to its gain-bandwidth limit at 1.25 GHz, because the tails' junctions add
* about as much source capacitance as XCHS. More current would leave the tails under 50 mV of
* margin at ss_hot.
XRHP VDD HAMPN VSS rppd w=1u l=13.5u  $ 3.5 kohm
XRHN VDD HAMPP VSS rppd w=1u l=13.5u
XMHP HAMPN INP HSRCP VSS sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=2.72p ps=17.4u pd=17.4u
XMHN HAMPP INN HSRCN VSS sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=2.72p ps=17.4u pd=17.4u
XRHS HSRCP HSRCN VSS rppd w=1u l=154u  $ 40 kohm
XCHS HSRCP HSRCN cap_cmim w=4.8u l=4.8u  $ 35 fF
XMHTP HSRCP IB VSS VSS sg13_lv_nmos w=160u l=4u ng=40 as=54.4p ad=54.4p ps=348u pd=348u
XMHTN HSRCN IB VSS VSS sg13_lv_nmos w=160u l=4u ng=40 as=54.4p ad=54.4p ps=348u pd=348u

* LOW BAND AMPLIFIER
XRLP VDD LAMPN VSS rhigh w=1u l=24u  $ 35 kohm
XRLN VDD LAMPP VSS rhigh w=1u l=24u
XCLA LAMPP LAMPN cap_cmim w=3.5u l=3.5u  $ 19 fF, pole near 0.1 GHz
XMLP LAMPN INP LTAIL VSS sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=7u pd=7u
XMLN LAMPP INN LTAIL VSS sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=7u pd=7u
XMLT LTAIL IB VSS VSS sg13_lv_nmos w=32u l=4u ng=8 as=10.9p ad=10.9p ps=69.4u pd=69.4u

* RECTIFIER GATE BIAS
XRCHP HAMPP HCM VSS rhigh w=0.5u l=34u  $ 100 kohm
XRCHN HAMPN HCM VSS rhigh w=0.5u l=34u
XCCH HCM VSS cap_cmim w=5u l=5u
* The low band's sense resistors are 400 kohm so that they take little of the 35 kohm loads' gain.
XRCLP LAMPP LCM VSS rhigh w=0.5u l=136u  $ 400 kohm
XRCLN LAMPN LCM VSS rhigh w=0.5u l=136u
XCCL LCM VSS cap_cmim w=5u l=5u

* HIGH BAND COUPLING
* The gate resistors are 6.4 kohm rather than 7 to hold 0.3 GHz as far down as before at ss_cold,
* where the rectifier compresses the 1.25 GHz tone most.
XCCP HAMPP HGP cap_cmim w=4.5u l=4.5u  $ 30 fF
XCCN HAMPN HGN cap_cmim w=4.5u l=4.5u
XRGP HGP HCM VSS rhigh w=0.5u l=2.1u  $ 6.4 kohm
XRGN HGN HCM VSS rhigh w=0.5u l=2.1u

* HIGH BAND RECTIFIER AND REPLICA
* The signal gates and the replica's sit at HCM with no current in between, so the offset
* is the four devices' Vth and the two tails' ratio alone. The devices are small on purpose,
* because the square law's output falls with the square of the gate load while Vth mismatch
* grows only with its root.
XMRH1 VDD HGP HSIG VSS sg13_lv_nmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u  $ 2.5 mV, 1.1 dB at HSIG
XMRH2 VDD HGN HSIG VSS sg13_lv_nmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMRH3 VDD HCM HREP VSS sg13_lv_nmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMRH4 VDD HCM HREP VSS sg13_lv_nmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
* The high band's tails run at 7.5 uA. Less current lowers the gate capacitance and raises the
* square-law gain, but the law then bends at the bench's largest tone (1.92 at tt, 1.74 at ss_cold).
XMTH1 HSIG IB VSS VSS sg13_lv_nmos w=12u l=4u ng=3 as=4.08p ad=4.08p ps=26u pd=26u  $ 1 % is nVT / 100, 0.3 dB
XMTH2 HREP IB VSS VSS sg13_lv_nmos w=12u l=4u ng=3 as=4.08p ad=4.08p ps=26u pd=26u

* LOW BAND RECTIFIER AND REPLICA
XMRL1 VDD LAMPP LSIG VSS sg13_lv_nmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u  $ 2.5 mV, 0.2 dB at LSIG
XMRL2 VDD LAMPN LSIG VSS sg13_lv_nmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMRL3 VDD LCM LREP VSS sg13_lv_nmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMRL4 VDD LCM LREP VSS sg13_lv_nmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMTL1 LSIG IB VSS VSS sg13_lv_nmos w=16u l=4u ng=4 as=5.44p ad=5.44p ps=35u pd=35u
XMTL2 LREP IB VSS VSS sg13_lv_nmos w=16u l=4u ng=4 as=5.44p ad=5.44p ps=35u pd=35u

* OUTPUT FILTERS
* Three sections on rppd, whose RC spans 0.82 to 1.22 of tt over the corners against 0.59 to 1.6
* for rhigh. The rectifier's own output resistance, about 10 kohm, feeds the first MIM, so XRF1 is
* small. PRBS7 repeats at 19.7 MHz, about four times the bandwidth that 1 % settling in 150 ns
* leaves at ss_hot, so real poles cannot take the pattern ripple much lower.
XRF1HS HSIG HFS1 VSS rppd w=0.5u l=5.84u  $ 3 kohm
XCF1HS HFS1 VSS cap_cmim w=23u l=23u  $ 0.8 pF
XRF2HS HFS1 HFS2 VSS rppd w=0.5u l=38.9u  $ 20 kohm
XCF2HS HFS2 VSS cap_cmim w=13.3u l=13.3u  $ 0.27 pF
XRF3HS HFS2 HIGHP VSS rppd w=0.5u l=286u  $ 147 kohm
XCF3HS HIGHP VSS cap_cmim w=7.65u l=7.65u  $ 89 fF
XRF1HR HREP HFR1 VSS rppd w=0.5u l=5.84u
XCF1HR HFR1 VSS cap_cmim w=23u l=23u
XRF2HR HFR1 HFR2 VSS rppd w=0.5u l=38.9u
XCF2HR HFR2 VSS cap_cmim w=13.3u l=13.3u
XRF3HR HFR2 HIGHN VSS rppd w=0.5u l=286u
XCF3HR HIGHN VSS cap_cmim w=7.65u l=7.65u
XRF1LS LSIG LFS1 VSS rppd w=0.5u l=5.84u
XCF1LS LFS1 VSS cap_cmim w=23u l=23u
XRF2LS LFS1 LFS2 VSS rppd w=0.5u l=38.9u
XCF2LS LFS2 VSS cap_cmim w=13.3u l=13.3u
XRF3LS LFS2 LOWP VSS rppd w=0.5u l=286u
XCF3LS LOWP VSS cap_cmim w=7.65u l=7.65u
XRF1LR LREP LFR1 VSS rppd w=0.5u l=5.84u
XCF1LR LFR1 VSS cap_cmim w=23u l=23u
XRF2LR LFR1 LFR2 VSS rppd w=0.5u l=38.9u
XCF2LR LFR2 VSS cap_cmim w=13.3u l=13.3u
XRF3LR LFR2 LOWN VSS rppd w=0.5u l=286u
XCF3LR LOWN VSS cap_cmim w=7.65u l=7.65u
.ends power_detector
