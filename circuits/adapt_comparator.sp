.subckt adapt_comparator VDD VSS CLK BAND SWAP IN_HIGHP IN_HIGHN IN_LOWP IN_LOWN REF_HIGHP REF_HIGHN REF_LOWP REF_LOWN DECIDE IB

* BIAS
* The pMOS mirror and tails are wide and short for a low Vdsat, because the tails sit above inputs
* near 0.36 V at ss_hot and ss_cold.
XMB IB IB VSS VSS sg13_lv_nmos w=8u l=2u ng=2 as=2.72p ad=2.72p ps=17.4u pd=17.4u
XMBM PBIAS IB VSS VSS sg13_lv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u  $ half of IB
XMPB PBIAS PBIAS VDD VDD sg13_lv_pmos w=48u l=0.5u ng=12 as=16.3p ad=16.3p ps=104u pd=104u

* CONTROL INVERTERS
XMIBANDN BAND_B BAND VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMIBANDP BAND_B BAND VDD VDD sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMISWAPN SWAP_B SWAP VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMISWAPP SWAP_B SWAP VDD VDD sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMICLKN CLK_B CLK VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMICLKP CLK_B CLK VDD VDD sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* BAND SELECT
XNBIPH IN_HIGHP BAND IN_SELP VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XPBIPH IN_HIGHP BAND_B IN_SELP VDD sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XNBIPL IN_LOWP BAND_B IN_SELP VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XPBIPL IN_LOWP BAND IN_SELP VDD sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XNBINH IN_HIGHN BAND IN_SELN VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XPBINH IN_HIGHN BAND_B IN_SELN VDD sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XNBINL IN_LOWN BAND_B IN_SELN VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XPBINL IN_LOWN BAND IN_SELN VDD sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XNBRPH REF_HIGHP BAND REF_SELP VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XPBRPH REF_HIGHP BAND_B REF_SELP VDD sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XNBRPL REF_LOWP BAND_B REF_SELP VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XPBRPL REF_LOWP BAND REF_SELP VDD sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XNBRNH REF_HIGHN BAND REF_SELN VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XPBRNH REF_HIGHN BAND_B REF_SELN VDD sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XNBRNL REF_LOWN BAND_B REF_SELN VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XPBRNL REF_LOWN BAND REF_SELN VDD sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* OPERAND SWAP
XNSFPS IN_SELP SWAP_B FIRSTP VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XPSFPS IN_SELP SWAP FIRSTP VDD sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XNSFPX REF_SELP SWAP FIRSTP VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XPSFPX REF_SELP SWAP_B FIRSTP VDD sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XNSFNS IN_SELN SWAP_B FIRSTN VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XPSFNS IN_SELN SWAP FIRSTN VDD sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XNSFNX REF_SELN SWAP FIRSTN VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XPSFNX REF_SELN SWAP_B FIRSTN VDD sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XNSSPS REF_SELP SWAP_B SECONDP VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XPSSPS REF_SELP SWAP SECONDP VDD sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XNSSPX IN_SELP SWAP SECONDP VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XPSSPX IN_SELP SWAP_B SECONDP VDD sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XNSSNS REF_SELN SWAP_B SECONDN VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XPSSNS REF_SELN SWAP SECONDN VDD sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XNSSNX IN_SELN SWAP SECONDN VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XPSSNX IN_SELN SWAP_B SECONDN VDD sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* PREAMPLIFIER
* Two pMOS pairs on shared resistive loads, so PAL falls when FIRSTP - FIRSTN exceeds
* SECONDP - SECONDN. The latch's offset divides by the gain of about 2, and the pairs are
* large because their own Vth mismatch is now the comparator's offset.
* Each pair device has 16 um2 of gate area at a short length for a low Vsg, which leaves the tails
* about 65 mV above Vdsat at ss_hot. Wider pairs or larger loads add gate and Miller capacitance,
* and the inputs then settle too slowly after each swap at ss_cold.
XMTA TA PBIAS VDD VDD sg13_lv_pmos w=144u l=0.5u ng=36 as=49p ad=49p ps=312u pd=312u  $ 1.5 IB
XMTB TB PBIAS VDD VDD sg13_lv_pmos w=144u l=0.5u ng=36 as=49p ad=49p ps=312u pd=312u
XMA1 PAL FIRSTP TA VDD sg13_lv_pmos w=24u l=0.67u ng=6 as=8.16p ad=8.16p ps=52.1u pd=52.1u
XMA2 PAR FIRSTN TA VDD sg13_lv_pmos w=24u l=0.67u ng=6 as=8.16p ad=8.16p ps=52.1u pd=52.1u
XMB1 PAL SECONDN TB VDD sg13_lv_pmos w=24u l=0.67u ng=6 as=8.16p ad=8.16p ps=52.1u pd=52.1u
XMB2 PAR SECONDP TB VDD sg13_lv_pmos w=24u l=0.67u ng=6 as=8.16p ad=8.16p ps=52.1u pd=52.1u
XRPL PAL VSS VSS rhigh w=2u l=12u  $ 8.6 kohm
XRPR PAR VSS VSS rhigh w=2u l=12u

* STRONGARM
* pMOS inputs on the preamplifier's outputs near 0.3 V. PAL drives the right branch, so OUTR
* wins when the first operand's difference is the larger.
XMT TAIL CLK_B VDD VDD sg13_lv_pmos w=8u l=0.13u ng=2 as=2.72p ad=2.72p ps=17.4u pd=17.4u
XMI1 DL PAR TAIL VDD sg13_lv_pmos w=8u l=0.5u ng=2 as=2.72p ad=2.72p ps=17.4u pd=17.4u
XMI3 DR PAL TAIL VDD sg13_lv_pmos w=8u l=0.5u ng=2 as=2.72p ad=2.72p ps=17.4u pd=17.4u
XMPL OUTL OUTR DL VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMPR OUTR OUTL DR VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMNL OUTL OUTR VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMNR OUTR OUTL VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMRDL DL CLK_B VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMRDR DR CLK_B VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMROL OUTL CLK_B VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMROR OUTR CLK_B VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* SR LATCH
XMQP1 QA OUTL VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMQP2 Q QB QA VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMQN1 Q OUTL VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMQN2 Q QB VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMBP1 QBA OUTR VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMBP2 QB Q QBA VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMBN1 QB OUTR VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMBN2 QB Q VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* OUTPUT BUFFER
XMO1N DECIDE_B Q VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMO1P DECIDE_B Q VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMO2N DECIDE DECIDE_B VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMO2P DECIDE DECIDE_B VDD VDD sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
* Dummy on QB so that both latch nodes carry the same load
XMO3N DUMMY QB VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMO3P DUMMY QB VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
.ends adapt_comparator
