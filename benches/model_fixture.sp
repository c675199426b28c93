* pq_analog's blocks with an ammeter on every current between them, for the model bench
* The blocks and wires are those of analog/pq_analog.sp. Every 0 V source sits between two blocks
* and reads positive in the direction of doc/interfaces.md. The model bench sets the PWL sources
* below with alter, so the circuit is loaded once.
.options noopiter rshunt=1e12
* Gmin is stepped down by 3 instead of 10, because the coarse comparators' operating point at some
* inputs (23.4 uA at code 1) is not found with the default step, and the op then stops the run.
.options gminfactor=3

VDD vdd 0 {vdd}
Vaux aux 0 {vdd}

* reference and input
Iref aux iref 16u
Rref iref 0 20meg
Cref iref 0 0.5p
Iin aux iin_src pwl(0 0 1u 0)
Vin iin_src iin 0
Rin iin 0 20meg
Cin iin 0 0.5p

* forced controls through the same standard cells as the logic drives
Vb3 b3in 0 pwl(0 0 1u 0)
Vb2 b2in 0 pwl(0 0 1u 0)
Vcal calin 0 pwl(0 0 1u 0)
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

* references and biases
XREF vdd 0 iref calsel calselb rc1 rc2 rc3 rf1 rf2 rf3 icalr ibin idref
+ ibc1 ibc2 ibc3 ibc4 ibc5 ibc6 ibres vnc vnx pq_refbank
Vmcal icalr ical 0

* input mirror
XIN vdd 0 iin ical calsel calselb ibin oc1 oc2 oc3 ores vnc vnx pq_inmirror

* coarse X nodes, reference in and copy out
Vmrc1 rc1 xc1 0
Vmoc1 xc1 oc1 0
Vmrc2 rc2 xc2 0
Vmoc2 xc2 oc2 0
Vmrc3 rc3 xc3 0
Vmoc3 xc3 oc3 0
* The coarse decision delay run sinks an overload from XC3 here. It is zero otherwise.
Istepc3 xc3 0 pwl(0 0 1u 0)

* coarse row and residue DAC, the DAC current into RES through its own ammeter
XCORE vdd 0 xc1 xc2 xc3 outc1 outc2 outc3 ibc1 ibc2 ibc3
+ b3 b3b b2 b2b t4 t3 t2 t1 t0 idref resd dump pq_core
Vmdac resd res 0
Vmores res ores 0

* residue mirror and fine row, copy in and reference out
XRM vdd 0 res res cf1 cf2 cf3 ibres pq_resmirror
Vmxf1 cf1 xf1 0
Vmrf1 xf1 rf1 0
Vmxf2 cf2 xf2 0
Vmrf2 xf2 rf2 0
Vmxf3 cf3 xf3 0
Vmrf3 xf3 rf3 0
XF1 vdd 0 xf1 xf1 outf1 ibc4 pq_cmp
* The decision delay run steps an overload into XF1 here. It is zero otherwise.
Istep 0 xf1 pwl(0 0 1u 0)
XF2 vdd 0 xf2 xf2 outf2 ibc5 pq_cmp
XF3 vdd 0 xf3 xf3 outf3 ibc6 pq_cmp

* wire estimates of pq_analog, on the comparator side of each ammeter
Cwin iin 0 50f
Cwres res 0 40f
Cwf1 xf1 0 20f
Cwf2 xf2 0 20f
Cwf3 xf3 0 20f
Cwoc1 outc1 0 10f
Cwoc2 outc2 0 10f
Cwoc3 outc3 0 10f
Cwof1 outf1 0 10f
Cwof2 outf2 0 10f
Cwof3 outf3 0 10f
Cwb3 b3 0 15f
Cwb3b b3b 0 15f
Cwb2 b2 0 15f
Cwb2b b2b 0 15f
Cwcal calsel 0 15f
Cwcalb calselb 0 15f

* bridge-side loads, as in the static deck
Coc1 outc1 0 5f
Coc2 outc2 0 5f
Coc3 outc3 0 5f
Cof1 outf1 0 5f
Cof2 outf2 0 5f
Cof3 outf3 0 5f
