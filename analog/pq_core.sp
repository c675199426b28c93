* pq_core: coarse comparator row and residue DAC, the drawn subtraction core
.subckt pq_core VDD VSS XC1 XC2 XC3 OUTC1 OUTC2 OUTC3 IBC1 IBC2 IBC3
+ B3 B3B B2 B2B T4 T3 T2 T1 T0 IDREF RES DUMP

* coarse row
XC1 VDD VSS XC1 XC1 OUTC1 IBC1 pq_coarse_cmp
XC2 VDD VSS XC2 XC2 OUTC2 IBC2 pq_coarse_cmp
XC3 VDD VSS XC3 XC3 OUTC3 IBC3 pq_coarse_cmp

* residue DAC
XDAC VDD VSS B3 B3B B2 B2B T4 T3 T2 T1 T0 IDREF RES DUMP pq_dac
.ends
