.subckt offset_loop VDD VSS SENP SENN FBP FBN IB

* BIAS
XMB IB IB VSS VSS sg13_lv_nmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* LOW-PASS FILTER
* The shunt legs move the gain pair's input 0.2 V below the limiter output to keep its drains in saturation at ff_hot.
* A short head segment hides the long resistor's plate capacitance from the limiter output.
XRHP SENP HEADP VSS rhigh w=0.5u l=6.8u  $ 20 kohm
XRHN SENN HEADN VSS rhigh w=0.5u l=6.8u
XRFP HEADP FILTP VSS rhigh w=0.5u l=669u  $ 1.98 Mohm
XRFN HEADN FILTN VSS rhigh w=0.5u l=669u
XRSP FILTP VSS VSS rhigh w=0.5u l=2705u  $ 8 Mohm
XRSN FILTN VSS VSS rhigh w=0.5u l=2705u
* Two halves in opposite sense, so both filter nodes see the same bottom plate. With the loop gain of
* both gain stages, 6 pF a half holds the channel's low corner near 0.4 MHz at ff_hot.
XCFA FILTP FILTN cap_cmim w=52u l=78u
XCFB FILTN FILTP cap_cmim w=52u l=78u
CBFA FILTN VSS 90f  $ MIM bottom plate 90 fF
CBFB FILTP VSS 90f  $ MIM bottom plate 90 fF

* FIRST GAIN STAGE
XRGP VDD GAINP VSS rppd w=1u l=81u  $ 21 kohm, 0.42 V drop
XRGN VDD GAINN VSS rppd w=1u l=81u
* Pole near 2 MHz. The second stage multiplies this pair's noise, so it must roll off below the band.
XCG GAINP GAINN cap_cmim w=41u l=41u
CBG GAINN VSS 40f  $ MIM bottom plate 40 fF
XMGP GAINN FILTP GTAIL VSS sg13_lv_nmos w=80u l=1u ng=16 as=19.1p ad=17.6p ps=110.8u pd=100.4u  $ deep weak inversion, area for offset
XMGN GAINP FILTN GTAIL VSS sg13_lv_nmos w=80u l=1u ng=16 as=19.1p ad=17.6p ps=110.8u pd=100.4u
XMGT GTAIL IB VSS VSS sg13_lv_nmos w=8u l=0.5u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u  $ 40 uA, half the noise power of 20 uA

* SECOND GAIN STAGE
XRDP VDD DRIVEP VSS rppd w=1u l=65.5u  $ 17 kohm, 0.17 V drop
XRDN VDD DRIVEN VSS rppd w=1u l=65.5u
* Pole near 3 to 4 MHz
XCD DRIVEP DRIVEN cap_cmim w=31u l=31u
CBD DRIVEN VSS 23f  $ MIM bottom plate 23 fF
XMDP DRIVEN GAINP DTAIL VSS sg13_lv_nmos w=20u l=1u ng=4 as=5.9p ad=4.4p ps=35.5u pd=25.1u  $ gain 2.9 to 4.1, weak inversion to leave its tail room at ss_hot
XMDN DRIVEP GAINN DTAIL VSS sg13_lv_nmos w=20u l=1u ng=4 as=5.9p ad=4.4p ps=35.5u pd=25.1u
XMDT DTAIL IB VSS VSS sg13_lv_nmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u  $ 20 uA

* CORRECTION PAIR
* The gates sit near VDD - 0.2 V, so the drains keep about 0.1 V above saturation at ff_hot and the
* pair's output conductance takes 0.1 dB from stage 1.
XMCP FBP DRIVEP CTAIL VSS sg13_lv_nmos w=16u l=0.3u ng=2 as=4.64p ad=2.32p ps=33.16u pd=16.58u  $ one shared drain on stage 1's output
XMCN FBN DRIVEN CTAIL VSS sg13_lv_nmos w=16u l=0.3u ng=2 as=4.64p ad=2.32p ps=33.16u pd=16.58u
XMCT CTAIL IB VSS VSS sg13_lv_nmos w=24u l=0.5u ng=6 as=5.4p ad=4.8p ps=33.6u pd=28.8u  $ 120 uA, 4.5 sigma of the limiter input offset
.ends offset_loop
