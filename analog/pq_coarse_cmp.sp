* pq_coarse_cmp: the CC-II comparator of pq_cmp, sized for the coarse row's heavy X node
.subckt pq_coarse_cmp VDD VSS X XS OUT IBIAS
* XS is the gate of the follower's input device. The parent joins it to X, and the stability
* bench breaks the loop between them, so no source sits inside the cell.

* bias and Y reference
* The IBIAS diode doubles as the Y reference. It is long so that it sits near its zero-TC density,
* which keeps X between 0.45 and 0.59 V over the corners.
XMB0 IBIAS IBIAS VSS VSS sg13_lv_nmos w=1u l=3.3u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 4 uA
XMT1 s1 IBIAS VSS VSS sg13_lv_nmos w=3u l=7.4u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u $ 5.4 uA
XMT2 s2 IBIAS VSS VSS sg13_lv_nmos w=3u l=7.4u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u $ 5.4 uA
XMFT sf IBIAS VSS VSS sg13_lv_nmos w=0.15u l=15u ng=1 as=0.05p ad=0.05p ps=0.98u pd=0.98u $ about 0.15 uA

* input pair
* After an overload reverses, X stalls 0.2 to 0.3 V above Y where the coarse reference runs out of
* headroom, and the pair alone turns GP round. The light degeneration gives it 4 to 6 uA there.
XM1 gp IBIAS s1 VSS sg13_lv_nmos w=4u l=0.5u ng=2 as=1.06p ad=1.06p ps=7.06u pd=7.06u
XM2 dl XS s2 VSS sg13_lv_nmos w=4u l=0.5u ng=2 as=1.06p ad=1.06p ps=7.06u pd=7.06u
XRD s1 s2 VSS rhigh w=0.5u l=15.6u $ about 46 kohm
XM4 dl dl VDD VDD sg13_lv_pmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM3 gp dl VDD VDD sg13_lv_pmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* class-AB replica
* The stack carries (VDD - Vsg - Vgs)/R, so the battery below holds exactly that gate spread at any
* supply. With MN10 twice MNR, each output device carries about 1.6 uA at balance at tt.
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
XMN10 X gn VSS VSS sg13_lv_nmos w=6u l=0.2u ng=4 as=1.08p ad=1.02p ps=7.44u pd=7.36u $ wide, since GN stops 0.45 V below GP in a sinking overload
XMP11 z gp VDD VDD sg13_lv_pmos w=4u l=0.2u ng=2 as=1.06p ad=1.06p ps=7.06u pd=7.06u
XMN12 z gn VSS VSS sg13_lv_nmos w=6u l=0.2u ng=4 as=1.08p ad=1.02p ps=7.44u pd=7.36u

* slew boost
* Both are off near balance. When X falls a threshold below Y, MSN pulls GP down from X, and when
* X rises a threshold above GP, MSU lifts GP. This is what recovers the loop from overload.
XMSN gp IBIAS X VSS sg13_lv_nmos w=2u l=0.3u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMSU VDD X gp VSS sg13_lv_nmos w=8u l=0.3u ng=4 as=1.82p ad=1.82p ps=11.82u pd=11.82u

* compensation
* The X node carries about 0.3 pF of reference and copy. RZ stays below 1/Gm of the pair, because
* with the input decided the output pair's gain is large and the loop gain would level out above
* 0 dB past the zero (30 degrees were left at ss_cold with 67 kohm).
XCCP xc gp cap_cmim w=12.7u l=12.7u $ 240 fF
XRZ X xc VSS rhigh w=0.5u l=11u $ about 33 kohm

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
.ends pq_coarse_cmp
