* pq_cmp: CC-II current comparator with positive feedback to Y
.subckt pq_cmp VDD VSS X XS OUT IBIAS
* XS is the gate of the follower's input device. The parent joins it to X, and the stability
* bench breaks the loop between them, so no source sits inside the cell.

* bias and Y reference
* The IBIAS diode doubles as the Y reference. It is long so that it sits near its zero-TC density,
* which keeps X between 0.45 and 0.59 V over the corners.
XMB0 IBIAS IBIAS VSS VSS sg13_lv_nmos w=1u l=3.3u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 4 uA
XMT1 s1 IBIAS VSS VSS sg13_lv_nmos w=2u l=7.4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ 4 uA
XMT2 s2 IBIAS VSS VSS sg13_lv_nmos w=2u l=7.4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ 4 uA
XMFT sf IBIAS VSS VSS sg13_lv_nmos w=0.15u l=15u ng=1 as=0.05p ad=0.05p ps=0.98u pd=0.98u $ about 0.15 uA

* input pair
* The resistor between the sources holds gm near 4 uS, which sets the follower crossover.
XM1 gp IBIAS s1 VSS sg13_lv_nmos w=4u l=0.5u ng=2 as=1.06p ad=1.06p ps=7.06u pd=7.06u
XM2 dl XS s2 VSS sg13_lv_nmos w=4u l=0.5u ng=2 as=1.06p ad=1.06p ps=7.06u pd=7.06u
XRD s1 s2 VSS rhigh w=0.5u l=125u $ about 370 kohm
XM4 dl dl VDD VDD sg13_lv_pmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM3 gp dl VDD VDD sg13_lv_pmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* class-AB replica
* The stack carries (VDD - Vsg - Vgs)/R, so the battery below holds exactly the gate spread that
* puts about 1 uA through each output device at balance, at any supply.
XMPR d d VDD VDD sg13_lv_pmos w=4u l=0.2u ng=2 as=1.06p ad=1.06p ps=7.06u pd=7.06u
XRR d e VSS rhigh w=0.5u l=200u $ about 590 kohm
XMNR e e VSS VSS sg13_lv_nmos w=3u l=0.2u ng=2 as=0.8p ad=0.8p ps=5.56u pd=5.56u

* floating battery, GP driven
XMPS gp d VDD VDD sg13_lv_pmos w=4u l=0.2u ng=2 as=1.06p ad=1.06p ps=7.06u pd=7.06u
XRB gp gn VSS rhigh w=0.5u l=200u
XCB gp gn cap_cmim w=6u l=6u $ 54 fF
XMNS gn e VSS VSS sg13_lv_nmos w=3u l=0.2u ng=2 as=0.8p ad=0.8p ps=5.56u pd=5.56u

* battery relief
* In a sinking overload GP reaches VDD and the battery would hold GN down. MCL then passes drive
* current from GP into GN. It conducts only within about 0.1 V of VDD.
XMCN vcl IBIAS VSS VSS sg13_lv_nmos w=0.15u l=3.7u ng=1 as=0.05p ad=0.05p ps=0.98u pd=0.98u $ about 0.6 uA
XMCR vcl vcl VDD VDD sg13_lv_pmos w=0.3u l=0.25u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u
XMCL gn vcl gp VDD sg13_lv_pmos w=4u l=0.25u ng=2 as=1.06p ad=1.06p ps=7.06u pd=7.06u

* output pair and Z copies
XMP9 X gp VDD VDD sg13_lv_pmos w=4u l=0.2u ng=2 as=1.06p ad=1.06p ps=7.06u pd=7.06u $ 54 uA at ss
XMN10 X gn VSS VSS sg13_lv_nmos w=3u l=0.2u ng=2 as=0.8p ad=0.8p ps=5.56u pd=5.56u $ 66 uA at ss
XMP11 z gp VDD VDD sg13_lv_pmos w=4u l=0.2u ng=2 as=1.06p ad=1.06p ps=7.06u pd=7.06u
XMN12 z gn VSS VSS sg13_lv_nmos w=3u l=0.2u ng=2 as=0.8p ad=0.8p ps=5.56u pd=5.56u

* slew boost
* Both are off near balance. When X falls a threshold below Y, MSN pulls GP down from X, and when
* X rises a threshold above GP, MSU lifts GP. This is what recovers the loop from overload.
XMSN gp IBIAS X VSS sg13_lv_nmos w=2u l=0.3u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMSU VDD X gp VSS sg13_lv_nmos w=8u l=0.3u ng=4 as=1.82p ad=1.82p ps=11.82u pd=11.82u

* compensation
XCCP xc gp cap_cmim w=4.5u l=4.5u
XRZ X xc VSS rhigh w=0.5u l=68u $ about 200 kohm, zero near the crossover

* inverters
* Z falls for current into X, so a third inverter gives OUT the right sense.
XI1N a1 z VSS VSS sg13_lv_nmos w=0.4u l=0.5u ng=1 as=0.14p ad=0.14p ps=1.48u pd=1.48u $ trips near the X level
XI1P a1 z VDD VDD sg13_lv_pmos w=0.35u l=0.5u ng=1 as=0.12p ad=0.12p ps=1.38u pd=1.38u $ long, limits current with Z near balance
XI2N a2 a1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XI2P a2 a1 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XI3N OUT a2 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XI3P OUT a2 VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* positive feedback
* With current into X, A1 steers a small current out of Y. Y drops about 6 mV, the loop pulls X
* after it, and the output pair sinks harder while X moves.
XMF1 IBIAS a1 sf VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMF2 VDD a2 sf VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
.ends pq_cmp
