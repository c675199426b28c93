* pq_refbank and pq_inmirror with their bias and copy loads, included by the input mirror benches
* blocks under test
XBANK VDDT 0 IREF CALSEL CALSELB RC1 RC2 RC3 RF1 RF2 RF3 ICAL IBIN IDREF
+ IBC1 IBC2 IBC3 IBC4 IBC5 IBC6 IBRES VNC VNX pq_refbank
XMIR VDDT 0 IIN ICAL CALSEL CALSELB IBIN OC1 OC2 OC3 ORES VNC VNX pq_inmirror

* copy loads, stand-ins for the X nodes and the residue node
VL1 XL1 0 0.5
RL1 XL1 OC1 1k
CL1 OC1 0 50f
VL2 XL2 0 0.5
RL2 XL2 OC2 1k
CL2 OC2 0 50f
VL3 XL3 0 0.5
RL3 XL3 OC3 1k
CL3 OC3 0 50f
VLR XLR 0 0.5
RLR XLR ORES 1k
CLR ORES 0 50f

* reference loads
VR1 RC1 0 0.5
VR2 RC2 0 0.5
VR3 RC3 0 0.5
VF1 RF1 0 0.5
VF2 RF2 0 0.5
VF3 RF3 0 0.5

* bias loads, diodes like the ones in pq_cmp, pq_resmirror and pq_dac
XLB1 IBC1 IBC1 0 0 sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XLB2 IBC2 IBC2 0 0 sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XLB3 IBC3 IBC3 0 0 sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XLB4 IBC4 IBC4 0 0 sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XLB5 IBC5 IBC5 0 0 sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XLB6 IBC6 IBC6 0 0 sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XLBR IBRES IBRES 0 0 sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XLDR IDREF IDREF VDDB VDDB sg13_lv_pmos w=8u l=1u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
