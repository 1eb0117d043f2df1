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
XRGP VDD GAINP VSS rppd w=1u l=135u  $ 35 kohm, 0.4 V drop
XRGN VDD GAINN VSS rppd w=1u l=135u
XMGP GAINN FILTP GTAIL VSS sg13_lv_nmos w=20u l=1u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u  $ weak inversion, area for offset
XMGN GAINP FILTN GTAIL VSS sg13_lv_nmos w=20u l=1u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u
XMGT GTAIL IB VSS VSS sg13_lv_nmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u  $ 20 uA

* CORRECTION PAIR
XMCP FBP GAINP CTAIL VSS sg13_lv_nmos w=20u l=0.5u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u  $ long for a low threshold below the gain stage drop
XMCN FBN GAINN CTAIL VSS sg13_lv_nmos w=20u l=0.5u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u
XMCT CTAIL IB VSS VSS sg13_lv_nmos w=40u l=0.5u ng=10 as=8.8p ad=7.6p ps=52.4u pd=43.8u  $ 0.2 mA into the stage 1 loads
.ends offset_loop
