* converter without its control logic, for static threshold runs with the DAC code, trim and CALSEL forced
.include ../analog/pq_analog.sp

* The command benches set the sources below with alter, so the circuit is loaded once and keeps its
* mismatch sample. Every run starts from a new operating point. Plain Newton never converges on it from
* scratch, so it goes straight to gmin stepping. The 1 Tohm shunt on every node helps that at ff_cold
* and carries about 1 pA.
.options noopiter rshunt=1e12
* Gmin is stepped down by 3 instead of 10. With the default step the operating point at some
* inputs near a coarse threshold was not found, and the ramp then ran again with a wider window.
.options gminfactor=3

VDD vdd 0 {vdd}
Vaux aux 0 {vdd}

* reference and input, input up then down once
Iref aux iref 16u
Rref iref 0 20meg
Cref iref 0 0.5p
Iin aux iin_src pwl(0 0 1u 0)
Vin iin_src iin 0
Rin iin 0 20meg
Cin iin 0 0.5p

* forced controls through the same standard cells as the logic drives
Vb3 b3in 0 dc 0
Vb2 b2in 0 dc 0
Vcal calin 0 dc 0
Vt4 t4in 0 pwl(0 0 1u 0)
Vt3 t3in 0 pwl(0 0 1u 0)
Vt2 t2in 0 pwl(0 0 1u 0)
Vt1 t1in 0 pwl(0 0 1u 0)
Vt0 t0in 0 pwl(0 0 1u 0)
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
