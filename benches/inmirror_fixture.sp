* pq_refbank and pq_inmirror on their real next stages, included by the input mirror benches
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* blocks under test
* Every pin between the bank and the mirror, and every bias pin, passes a 0 V ammeter.
XBANK VDDT 0 IREF CALSEL CALSELB RC1 RC2 RC3 RF1 RF2 RF3 ICALB IBINB IDREFB
+ IBC1B IBC2B IBC3B IBC4B IBC5B IBC6B IBRESB VNC VNX pq_refbank
XMIR VDDT 0 IIN ICAL CALSEL CALSELB IBIN OC1 OC2 OC3 ORES VNC VNX pq_inmirror
VMCAL ICALB ICAL 0
VMBIN IBINB IBIN 0

* coarse row, copies and references meet at the X nodes
VA1 XC1 OC1 0
VR1 RC1 XC1 0
XCMP1 VDDB 0 XC1 XC1 OUTC1 IBC1 pq_coarse_cmp
VA2 XC2 OC2 0
VR2 RC2 XC2 0
XCMP2 VDDB 0 XC2 XC2 OUTC2 IBC2 pq_coarse_cmp
VA3 XC3 OC3 0
VR3 RC3 XC3 0
XCMP3 VDDB 0 XC3 XC3 OUTC3 IBC3 pq_coarse_cmp

* residue node, the input copy, the DAC and the residue mirror
VARES RES ORES 0
VDAC RESD RES 0
XDAC VDDB 0 B3 B3B B2 B2B T4 T3 T2 T1 T0 IDREF RESD DACDUMP pq_dac
XRM VDDB 0 RES RES XF1 XF2 XF3 IBRES pq_resmirror

* fine row, references sink threshold plus bias
VRF1 XF1 RF1 0
XCMP4 VDDB 0 XF1 XF1 OUTF1 IBC4 pq_cmp
VRF2 XF2 RF2 0
XCMP5 VDDB 0 XF2 XF2 OUTF2 IBC5 pq_cmp
VRF3 XF3 RF3 0
XCMP6 VDDB 0 XF3 XF3 OUTF3 IBC6 pq_cmp

* bias feeds
VMDREF IDREFB IDREF 0
VMB1 IBC1B IBC1 0
VMB2 IBC2B IBC2 0
VMB3 IBC3B IBC3 0
VMB4 IBC4B IBC4 0
VMB5 IBC5B IBC5 0
VMB6 IBC6B IBC6 0
VMBRES IBRESB IBRES 0

* DAC trim at mid code 16
VT4 T4 0 {vdd}
VT3 T3 0 0
VT2 T2 0 0
VT1 T1 0 0
VT0 T0 0 0

* comparator outputs, one inverter each as in the comparator bench
XLC1 LC1 OUTC1 VDDB 0 sg13g2_inv_1
XLC2 LC2 OUTC2 VDDB 0 sg13g2_inv_1
XLC3 LC3 OUTC3 VDDB 0 sg13g2_inv_1
XLF1 LF1 OUTF1 VDDB 0 sg13g2_inv_1
XLF2 LF2 OUTF2 VDDB 0 sg13g2_inv_1
XLF3 LF3 OUTF3 VDDB 0 sg13g2_inv_1

* wire estimates, as in pq_analog and pq_core
CWIN IIN 0 50f
CWX1 XC1 0 15f
CWX2 XC2 0 15f
CWX3 XC3 0 15f
CWRES RES 0 40f
CWF1 XF1 0 15f
CWF2 XF2 0 15f
CWF3 XF3 0 15f
CWOC1 OUTC1 0 10f
CWOC2 OUTC2 0 10f
CWOC3 OUTC3 0 10f
CWOF1 OUTF1 0 10f
CWOF2 OUTF2 0 10f
CWOF3 OUTF3 0 10f
