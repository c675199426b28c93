* pq_cmp: CC-II current comparator with positive feedback to Y
.subckt pq_cmp VDD VSS X OUT IBIAS

* bias and Y reference
* The IBIAS diode is also the Y reference. It is long so that it sits near its zero-TC density,
* which keeps Y within 0.47 to 0.59 V over the corners.
XMB0 IBIAS IBIAS VSS VSS sg13_lv_nmos w=1u l=3.3u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 4 uA
XMT1 s1 IBIAS VSS VSS sg13_lv_nmos w=1u l=3.7u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 4 uA
XMT2 s2 IBIAS VSS VSS sg13_lv_nmos w=1u l=3.7u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 4 uA
XMFT sf IBIAS VSS VSS sg13_lv_nmos w=0.15u l=7.4u ng=1 as=0.05p ad=0.05p ps=0.98u pd=0.98u $ about 0.3 uA

* loop break point for the stability testbench
VLOOP X xg 0

* input pair, degenerated
* The shared source resistor sets gm to about 5 uS while each side keeps its full 2 uA for slewing.
XM1 gp IBIAS s1 VSS sg13_lv_nmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XM2 dl xg s2 VSS sg13_lv_nmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XRD s1 s2 VSS rhigh w=0.5u l=125u $ about 370 kohm
XM4 dl dl VDD VDD sg13_lv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

XM3 gp dl VDD VDD sg13_lv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* class-AB bias replica
* The stack current is (VDD - Vsg - Vgs)/R, and the battery below copies the same drop.
XMPR d d VDD VDD sg13_lv_pmos w=4u l=0.2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XRR d e VSS rhigh w=0.5u l=200u $ about 590 kohm
XMNR e e VSS VSS sg13_lv_nmos w=3u l=0.2u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u

* floating battery between the output gates
XMPS gp d VDD VDD sg13_lv_pmos w=4u l=0.2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XRB gp gn VSS rhigh w=0.5u l=200u
XCB gp gn cap_cmim w=6u l=6u $ 54 fF, moves GN with GP
XMNS gn e VSS VSS sg13_lv_nmos w=3u l=0.2u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u

* battery relief
* When GP reaches VDD in a sinking overload the battery would hold GN down, so this PMOS passes
* drive current from GP into GN. It turns on only within about 0.1 V of VDD.
XMCN vcl IBIAS VSS VSS sg13_lv_nmos w=0.15u l=3.7u ng=1 as=0.05p ad=0.05p ps=0.98u pd=0.98u $ about 0.6 uA
XMCR vcl vcl VDD VDD sg13_lv_pmos w=0.3u l=0.25u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u
XMCL gn vcl gp VDD sg13_lv_pmos w=4u l=0.25u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* output pair at X and its copies at Z
XMP9 X gp VDD VDD sg13_lv_pmos w=4u l=0.2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ sources 54 uA at ss
XMN10 X gn VSS VSS sg13_lv_nmos w=3u l=0.2u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u $ sinks 66 uA at ss
XMP11 z gp VDD VDD sg13_lv_pmos w=4u l=0.2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMN12 z gn VSS VSS sg13_lv_nmos w=3u l=0.2u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u

* slew boost
* Both are off near balance. When X falls a threshold below Y, MSN pulls GP down from X, and when
* X rises a threshold above GP, MSU lifts GP. Either is far faster than the degenerated pair.
XMSN gp IBIAS X VSS sg13_lv_nmos w=2u l=0.3u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMSU VDD X gp VSS sg13_lv_nmos w=8u l=0.3u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u

* compensation
XCCP xc gp cap_cmim w=4.5u l=4.5u
XRZ X xc VSS rhigh w=0.5u l=68u $ about 200 kohm, zero near the crossover

* inverters
XI1N a1 z VSS VSS sg13_lv_nmos w=0.6u l=0.5u ng=1 as=0.2p ad=0.2p ps=1.88u pd=1.88u $ trips near the X level, long to limit crowbar current
XI1P a1 z VDD VDD sg13_lv_pmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XI2N a2 a1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XI2P a2 a1 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XI3N OUT a2 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XI3P OUT a2 VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* positive feedback
* A1 high (current into X) steers the small current out of Y, so X is asked to fall and the output pair sinks harder.
XMF1 IBIAS a1 sf VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMF2 VDD a2 sf VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* wire estimates
CWX X VSS 5f
CWZ z VSS 2f
.ends pq_cmp
