* converter without its control logic, for static threshold runs with the DAC code, trim and CALSEL forced
.include ../analog/pq_analog.sp
.param b3lvl=0 b2lvl=0 callvl=0 ilo=0 ihi=0 tramp=250n
.param t4a=0 t3a=0 t2a=0 t1a=0 t0a=0 t4b=0 t3b=0 t2b=0 t1b=0 t0b=0

* After alterparam and reset the operating point can fail at ff_cold ("trouble with node iref").
* A 1 Tohm shunt on every node lets it converge and carries about 1 pA.
.options rshunt=1e12

VDD vdd 0 {vdd}
Vaux aux 0 {vdd}

* reference and input, input up then down once
Iref aux iref 16u
Rref iref 0 20meg
Cref iref 0 0.5p
Iin aux iin_src pwl(0 {ilo} 50n {ilo} {50n + tramp} {ihi} {50n + 2 * tramp} {ilo})
Vin iin_src iin 0
Rin iin 0 20meg
Cin iin 0 0.5p

* forced controls through the same standard cells as the logic drives; trim steps a to b at 10 ns
Vb3 b3in 0 {b3lvl}
Vb2 b2in 0 {b2lvl}
Vcal calin 0 {callvl}
Vt4 t4in 0 pwl(0 {t4a} 10n {t4a} 10.2n {t4b})
Vt3 t3in 0 pwl(0 {t3a} 10n {t3a} 10.2n {t3b})
Vt2 t2in 0 pwl(0 {t2a} 10n {t2a} 10.2n {t2b})
Vt1 t1in 0 pwl(0 {t1a} 10n {t1a} 10.2n {t1b})
Vt0 t0in 0 pwl(0 {t0a} 10n {t0a} 10.2n {t0b})
Xb3 b3 b3in vdd 0 sg13g2_buf_1
Xb3b b3b b3in vdd 0 sg13g2_inv_1
Xb2 b2 b2in vdd 0 sg13g2_buf_1
Xb2b b2b b2in vdd 0 sg13g2_inv_1
Xcal calsel calin vdd 0 sg13g2_buf_1
Xcalb calselb calin vdd 0 sg13g2_inv_1
Xt4 t4 t4in vdd 0 sg13g2_buf_1
Xt3 t3 t3in vdd 0 sg13g2_buf_1
Xt2 t2 t2in vdd 0 sg13g2_buf_1
Xt1 t1 t1in vdd 0 sg13g2_buf_1
Xt0 t0 t0in vdd 0 sg13g2_buf_1

* the converter's analog blocks
XAN vdd 0 iin iref calsel calselb b3 b3b b2 b2b t4 t3 t2 t1 t0 outc1 outc2 outc3 outf1 outf2 outf3 pq_analog

* bridge-side loads
Coc1 outc1 0 5f
Coc2 outc2 0 5f
Coc3 outc3 0 5f
Cof1 outf1 0 5f
Cof2 outf2 0 5f
Cof3 outf3 0 5f
