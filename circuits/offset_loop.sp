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
* Two halves in opposite sense, so both filter nodes see the same bottom plate.
XCFA FILTP FILTN cap_cmim w=52u l=26u
XCFB FILTN FILTP cap_cmim w=52u l=26u
CBFA FILTN VSS 30f  $ MIM bottom plate 30 fF
CBFB FILTP VSS 30f  $ MIM bottom plate 30 fF

* GAIN STAGE
XRGP VDD GAINP VSS rppd w=1u l=162u  $ 42 kohm, 0.42 V drop
XRGN VDD GAINN VSS rppd w=1u l=162u
* Pole near 3 MHz, so the gain pair's noise never reaches the correction pair at data rates
XCG GAINP GAINN cap_cmim w=20.5u l=20.5u
CBG GAINN VSS 10f  $ MIM bottom plate 10 fF
XMGP GAINN FILTP GTAIL VSS sg13_lv_nmos w=40u l=1u ng=8 as=10.3p ad=8.8p ps=60.6u pd=50.2u  $ deep weak inversion, area for offset
XMGN GAINP FILTN GTAIL VSS sg13_lv_nmos w=40u l=1u ng=8 as=10.3p ad=8.8p ps=60.6u pd=50.2u
XMGT GTAIL IB VSS VSS sg13_lv_nmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u  $ 20 uA

* CORRECTION PAIR
XMCP FBP GAINP CTAIL VSS sg13_lv_nmos w=16u l=0.3u ng=2 as=4.64p ad=2.32p ps=33.16u pd=16.58u  $ one shared drain on stage 1's output
XMCN FBN GAINN CTAIL VSS sg13_lv_nmos w=16u l=0.3u ng=2 as=4.64p ad=2.32p ps=33.16u pd=16.58u
XMCT CTAIL IB VSS VSS sg13_lv_nmos w=24u l=0.5u ng=6 as=5.4p ad=4.8p ps=33.6u pd=28.8u  $ 120 uA, 4.5 sigma of the limiter input offset
.ends offset_loop
