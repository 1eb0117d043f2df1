.subckt detector VDD VSS INP INN DET IB

* BIAS
XMB IB IB VSS VSS sg13_lv_nmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMT RTAIL IB VSS VSS sg13_lv_nmos w=8u l=0.5u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u  $ 40 uA

* INPUT COMMON MODE
XRCP INP CMREF VSS rhigh w=0.5u l=68u  $ 200 kohm, light on the limiter output
XRCN INN CMREF VSS rhigh w=0.5u l=68u
XCC CMREF VSS cap_cmim w=20u l=20u

* RECTIFIER
* The reference device is as wide as both inputs together and takes half the tail when the limiter is idle.
* A limited swing on either input steals its current, so FILT rises toward VDD.
XM1 VDD INP RTAIL VSS sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u  $ weak inversion, small load on OUTP
XM2 VDD INN RTAIL VSS sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
XM3 FILT CMREF RTAIL VSS sg13_lv_nmos w=16u l=0.13u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u

* FILTER
XRL VDD FILT VSS rppd w=1u l=77.1u  $ 20 kohm, 0.3 to 0.4 V idle drop
XCF FILT VSS cap_cmim w=30u l=30u  $ 27 ns, well inside a 2.56 us hold

* OUTPUT FOLLOWER
XMF VDD FILT DET VSS sg13_lv_nmos w=16u l=0.5u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u  $ wide for a low Vgs at ss_cold
XMS DET IB VSS VSS sg13_lv_nmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u  $ 20 uA into the pad
.ends detector
