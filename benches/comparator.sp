Comparator decision time after overload on the converter's X nodes, trip points, hysteresis and static current
.include ../analog/pq_analog.sp
.param tdn1=16u tdn2=32u tdn3=48u tup1=16u tup2=32u tup3=48u tfine=4u

* Every comparator sits on its own X node in the converter's analog blocks, so each X carries the
* reference, the copy and the wire that the converter gives it, with their headroom. The input is
* held at zero and the DAC on DUMP. Bench sources on the X nodes stand for the rest of the input.
* A coarse sink of 64 or 70 uA is what that input leaves on XCk, and it steps in 1 ns to 2 uA past
* the trip point that a slow ramp in the same direction finds. The fine source on XF1 carries the
* +66 uA overload of the acquire phase and steps to 2 uA past F1's falling trip point. The
* comparators take turns, so one step at a time reaches the shared bias lines.

VDD vdd 0 {vdd}
Vaux aux 0 {vdd}

* reference and detector
Iref aux iref 16u
Rref iref 0 20meg
Cref iref 0 0.5p
Iin aux iin 0
Rin iin 0 20meg
Cin iin 0 0.5p

* controls through the cells that the logic drives: CALSEL low, DAC on DUMP, trim 16
Vlo lo 0 0
Vt4 t4in 0 {vdd}
Xb3 b3 lo vdd 0 sg13g2_buf_1
Xb3b b3b lo vdd 0 sg13g2_inv_1
Xb2 b2 lo vdd 0 sg13g2_buf_1
Xb2b b2b lo vdd 0 sg13g2_inv_1
Xcal calsel lo vdd 0 sg13g2_buf_1
Xcalb calselb lo vdd 0 sg13g2_inv_1
Xt4 t4 t4in vdd 0 sg13g2_buf_1
Xt3 t3 lo vdd 0 sg13g2_buf_1
Xt2 t2 lo vdd 0 sg13g2_buf_1
Xt1 t1 lo vdd 0 sg13g2_buf_1
Xt0 t0 lo vdd 0 sg13g2_buf_1

XAN vdd 0 iin iref calsel calselb b3 b3b b2 b2b t4 t3 t2 t1 t0 outc1 outc2 outc3 outf1 outf2 outf3 pq_analog

* receivers of pq_logic's inputs
XR1 r1 outc1 vdd 0 sg13g2_buf_1
XR2 r2 outc2 vdd 0 sg13g2_buf_1
XR3 r3 outc3 vdd 0 sg13g2_buf_1
XR4 r4 outf1 vdd 0 sg13g2_buf_1
XR5 r5 outf2 vdd 0 sg13g2_buf_1
XR6 r6 outf3 vdd 0 sg13g2_buf_1

* X node sources
* First run (sweep=1): slow ramps at 5 uA/us from 2.5 uA past each nominal trip point to 2.5 uA
* short of it and back, all four nodes together. Second run: the cases, each coarse comparator in
* a 700 ns window (from 64 uA, from 70 uA, from 0 uA), then F1.
.param sweep=0
Iramp1 xan.xc1 0 pwl(0 {sweep*18.5u} 200n {sweep*18.5u} 1.2u {sweep*13.5u} 1.3u {sweep*13.5u} 2.3u {sweep*18.5u})
Icase1 xan.xc1 0 pwl(0 0 100n 0 101n {(1-sweep)*64u} 250n {(1-sweep)*64u} 251n {(1-sweep)*(tdn1-2u)}
+ 350n {(1-sweep)*(tdn1-2u)} 351n {(1-sweep)*70u} 500n {(1-sweep)*70u} 501n {(1-sweep)*(tdn1-2u)}
+ 600n {(1-sweep)*(tdn1-2u)} 601n 0 750n 0 751n {(1-sweep)*(tup1+2u)} 800n {(1-sweep)*(tup1+2u)} 801n 0)
Iramp2 xan.xc2 0 pwl(0 {sweep*34.5u} 200n {sweep*34.5u} 1.2u {sweep*29.5u} 1.3u {sweep*29.5u} 2.3u {sweep*34.5u})
Icase2 xan.xc2 0 pwl(0 0 800n 0 801n {(1-sweep)*64u} 950n {(1-sweep)*64u} 951n {(1-sweep)*(tdn2-2u)}
+ 1050n {(1-sweep)*(tdn2-2u)} 1051n {(1-sweep)*70u} 1200n {(1-sweep)*70u} 1201n {(1-sweep)*(tdn2-2u)}
+ 1300n {(1-sweep)*(tdn2-2u)} 1301n 0 1450n 0 1451n {(1-sweep)*(tup2+2u)} 1500n {(1-sweep)*(tup2+2u)} 1501n 0)
Iramp3 xan.xc3 0 pwl(0 {sweep*50.5u} 200n {sweep*50.5u} 1.2u {sweep*45.5u} 1.3u {sweep*45.5u} 2.3u {sweep*50.5u})
Icase3 xan.xc3 0 pwl(0 0 1500n 0 1501n {(1-sweep)*64u} 1650n {(1-sweep)*64u} 1651n {(1-sweep)*(tdn3-2u)}
+ 1750n {(1-sweep)*(tdn3-2u)} 1751n {(1-sweep)*70u} 1900n {(1-sweep)*70u} 1901n {(1-sweep)*(tdn3-2u)}
+ 2000n {(1-sweep)*(tdn3-2u)} 2001n 0 2150n 0 2151n {(1-sweep)*(tup3+2u)} 2200n {(1-sweep)*(tup3+2u)} 2201n 0)

* F1 nets -4 uA with no source, so its trip lies near +4 uA of source
Irampf 0 xan.xf1 pwl(0 {sweep*6.5u} 200n {sweep*6.5u} 1.2u {sweep*1.5u} 1.3u {sweep*1.5u} 2.3u {sweep*6.5u})
Icasef 0 xan.xf1 pwl(0 0 2200n 0 2201n {(1-sweep)*70u} 2300n {(1-sweep)*70u} 2301n {(1-sweep)*(tfine-2u)}
+ 2400n {(1-sweep)*(tfine-2u)})

* stand-alone comparators, one of each row, for threshold, hysteresis, sense and static current
* Only the slow ramp runs here, so X's load does not matter. The source has 2 Mohm and 100 fF beside
* it, returned to 0.5 V, so that the programmed current is the net current into X to within 50 nA.
* The ramps span 1.5 uA each side, because a mismatch sample's trip can lie 0.7 uA or more from zero at ff_cold.
VDDR vddr 0 {vdd}
VXREF xref 0 0.5
IBR vddr ibr 4u
RBR ibr 0 50Meg
CBR ibr 0 20f
IXR xref xr PWL(0 -1.5u 100n -1.5u 1.1u 1.5u 1.2u 1.5u 2.2u -1.5u 2.3u -1.5u)
RXR xr xref 2Meg
CXR xr 0 100f
VMXR xr xrd 0
CWR xrd 0 5f
XR vddr 0 xrd xrd outr ibr pq_cmp
XLR loadr outr vddr 0 sg13g2_inv_1
CLR outr 0 10f
VDDK vddk 0 {vdd}
IBK vddk ibk 4u
RBK ibk 0 50Meg
CBK ibk 0 20f
IXK xref xk PWL(0 -1.5u 100n -1.5u 1.1u 1.5u 1.2u 1.5u 2.2u -1.5u 2.3u -1.5u)
RXK xk xref 2Meg
CXK xk 0 100f
VMXK xk xkd 0
CWK xkd 0 5f
XK vddk 0 xkd xkd outk ibk pq_coarse_cmp
XLK loadk outk vddk 0 sg13g2_inv_1
CLK outk 0 10f

.control
set num_threads=1
save v(outc1) v(outc2) v(outc3) v(outf1) v(outr) v(xrd) i(vmxr) i(vddr) v(outk) i(vmxk) i(vddk) v(vdd)

* trip points from the slow ramps
alterparam sweep=1
reset
tran 0.5n 2.4u 0 2n
meas tran supply find v(vdd) at=10n
let vh = supply/2
meas tran t_dn1 when v(outc1)=vh rise=1 from=200n to=1.2u
meas tran t_dn2 when v(outc2)=vh rise=1 from=200n to=1.2u
meas tran t_dn3 when v(outc3)=vh rise=1 from=200n to=1.2u
meas tran t_up1 when v(outc1)=vh fall=1 from=1.3u to=2.3u
meas tran t_up2 when v(outc2)=vh fall=1 from=1.3u to=2.3u
meas tran t_up3 when v(outc3)=vh fall=1 from=1.3u to=2.3u
meas tran t_fine when v(outf1)=vh fall=1 from=200n to=1.2u
meas tran t_fine_up when v(outf1)=vh rise=1 from=1.3u to=2.3u
let trip_dn1 = 18.5u - 5*(t_dn1 - 200n)
let trip_dn2 = 34.5u - 5*(t_dn2 - 200n)
let trip_dn3 = 50.5u - 5*(t_dn3 - 200n)
let trip_up1 = 13.5u + 5*(t_up1 - 1.3u)
let trip_up2 = 29.5u + 5*(t_up2 - 1.3u)
let trip_up3 = 45.5u + 5*(t_up3 - 1.3u)
let trip_fine = 6.5u - 5*(t_fine - 200n)
let trip_fine_up = 1.5u + 5*(t_fine_up - 1.3u)

* hysteresis on the converter's nodes
let hysteresis_c2_ua = (trip_up2 - trip_dn2)*1e6
let hysteresis_fine_ua = (trip_fine_up - trip_fine)*1e6

* threshold, hysteresis and sense of the stand-alone comparator
meas tran trip_up find i(vmxr) when v(outr)=vh rise=1 from=100n
meas tran trip_down find i(vmxr) when v(outr)=vh fall=1 from=1.2u
meas tran out_negative find v(outr) at=90n
meas tran out_positive find v(outr) at=1.15u
let hysteresis_ua = (trip_up - trip_down)*1e6
let threshold_ua = (trip_up + trip_down)/2*1e6
let sense_positive = floor(out_positive/supply + 0.5)
let sense_negative = floor(out_negative/supply + 0.5)

* its X at zero net current, and its static current with the bias, in both states
meas tran x_volts find v(xrd) when i(vmxr)=0 rise=1 from=100n
meas tran x_volts_down find v(xrd) when i(vmxr)=0 fall=1 from=1.2u
meas tran idd_low avg i(vddr) from=50n to=90n
meas tran idd_high avg i(vddr) from=1.12u to=1.19u
let static_ua = max(-idd_low, -idd_high)*1e6

* the same for the coarse row's comparator
meas tran coarse_trip_up find i(vmxk) when v(outk)=vh rise=1 from=100n
meas tran coarse_trip_down find i(vmxk) when v(outk)=vh fall=1 from=1.2u
meas tran coarse_idd_low avg i(vddk) from=50n to=90n
meas tran coarse_idd_high avg i(vddk) from=1.12u to=1.19u
let coarse_hysteresis_ua = (coarse_trip_up - coarse_trip_down)*1e6
let coarse_threshold_ua = (coarse_trip_up + coarse_trip_down)/2*1e6
let coarse_static_ua = max(-coarse_idd_low, -coarse_idd_high)*1e6
let trip_down_c1_ua = trip_dn1*1e6
let trip_down_c2_ua = trip_dn2*1e6
let trip_down_c3_ua = trip_dn3*1e6
let trip_up_c1_ua = trip_up1*1e6
let trip_up_c2_ua = trip_up2*1e6
let trip_up_c3_ua = trip_up3*1e6
let trip_fine_ua = trip_fine*1e6
echo "trip_down_c1_ua = $&trip_down_c1_ua"
echo "trip_down_c2_ua = $&trip_down_c2_ua"
echo "trip_down_c3_ua = $&trip_down_c3_ua"
echo "trip_up_c1_ua = $&trip_up_c1_ua"
echo "trip_up_c2_ua = $&trip_up_c2_ua"
echo "trip_up_c3_ua = $&trip_up_c3_ua"
echo "trip_fine_ua = $&trip_fine_ua"
echo "hysteresis_c2_ua = $&hysteresis_c2_ua"
echo "hysteresis_fine_ua = $&hysteresis_fine_ua"
echo "sense_positive = $&sense_positive"
echo "sense_negative = $&sense_negative"
echo "hysteresis_ua = $&hysteresis_ua"
echo "threshold_ua = $&threshold_ua"
echo "x_volts = $&x_volts"
echo "x_volts_down = $&x_volts_down"
echo "static_ua = $&static_ua"
echo "coarse_hysteresis_ua = $&coarse_hysteresis_ua"
echo "coarse_threshold_ua = $&coarse_threshold_ua"
echo "coarse_static_ua = $&coarse_static_ua"
set sweep_plot = $curplot

* the cases, 2 uA past each trip point
alterparam sweep=0
alterparam tdn1=$&trip_dn1
alterparam tdn2=$&trip_dn2
alterparam tdn3=$&trip_dn3
alterparam tup1=$&trip_up1
alterparam tup2=$&trip_up2
alterparam tup3=$&trip_up3
alterparam tfine=$&trip_fine
reset
* A 0.5 ns limit on the step gave decision times within 0.04 ns of a 0.1 ns limit at ss_hot, for
* less than half the run time.
tran 0.1n 2.4u 0 0.5n
let vh = {$sweep_plot}.vh

* from the middle of each 1 ns step to OUT at VDD/2
meas tran a1 when v(outc1)=vh rise=1 from=250n to=350n
meas tran b1 when v(outc1)=vh rise=1 from=500n to=600n
meas tran c1 when v(outc1)=vh fall=1 from=750n to=800n
meas tran a2 when v(outc2)=vh rise=1 from=950n to=1050n
meas tran b2 when v(outc2)=vh rise=1 from=1200n to=1300n
meas tran c2 when v(outc2)=vh fall=1 from=1450n to=1500n
meas tran a3 when v(outc3)=vh rise=1 from=1650n to=1750n
meas tran b3 when v(outc3)=vh rise=1 from=1900n to=2000n
meas tran c3 when v(outc3)=vh fall=1 from=2150n to=2200n
meas tran f1 when v(outf1)=vh fall=1 from=2300n to=2400n
meas tran late_fine max v(outf1) from=2350n to=2400n
let from64_c1_ns = (a1 - 250.5n)*1e9
let from70_c1_ns = (b1 - 500.5n)*1e9
let from0_c1_ns = (c1 - 750.5n)*1e9
let from64_c2_ns = (a2 - 950.5n)*1e9
let from70_c2_ns = (b2 - 1200.5n)*1e9
let from0_c2_ns = (c2 - 1450.5n)*1e9
let from64_c3_ns = (a3 - 1650.5n)*1e9
let from70_c3_ns = (b3 - 1900.5n)*1e9
let from0_c3_ns = (c3 - 2150.5n)*1e9
let decide_fine_ns = (f1 - 2300.5n)*1e9
let coarse_decide_ns = max(max(max(from64_c1_ns, from70_c1_ns), max(from0_c1_ns, from64_c2_ns)), max(max(from70_c2_ns, from0_c2_ns), max(max(from64_c3_ns, from70_c3_ns), from0_c3_ns)))
let decide_ns = max(coarse_decide_ns, decide_fine_ns)
echo "from64_c1_ns = $&from64_c1_ns"
echo "from70_c1_ns = $&from70_c1_ns"
echo "from0_c1_ns = $&from0_c1_ns"
echo "from64_c2_ns = $&from64_c2_ns"
echo "from70_c2_ns = $&from70_c2_ns"
echo "from0_c2_ns = $&from0_c2_ns"
echo "from64_c3_ns = $&from64_c3_ns"
echo "from70_c3_ns = $&from70_c3_ns"
echo "from0_c3_ns = $&from0_c3_ns"
echo "decide_fine_ns = $&decide_fine_ns"
echo "late_fine_max_v = $&late_fine"
echo "coarse_decide_ns = $&coarse_decide_ns"
echo "decide_ns = $&decide_ns"
.endc
.end
