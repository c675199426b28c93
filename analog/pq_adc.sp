* pq_adc: Posquant top level, 4-bit two-step current-mode flash ADC
.include pq_analog.sp
.subckt pq_adc VDD VSS IIN IREF CLK RST_N D3 D2 D1 D0 VALID SOC CAL_DONE CAL_FAIL
XAN VDD VSS IIN IREF CALSEL CALSELB B3 B3B B2 B2B T4 T3 T2 T1 T0
+ OUTC1 OUTC2 OUTC3 OUTF1 OUTF2 OUTF3 pq_analog
XLOG VDD VSS CLK RST_N OUTC1 OUTC2 OUTC3 OUTF1 OUTF2 OUTF3 B3 B3B B2 B2B T4 T3 T2 T1 T0
+ CALSEL CALSELB D3 D2 D1 D0 VALID SOC CAL_DONE CAL_FAIL pq_logic
.ends
