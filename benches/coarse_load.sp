* coarse comparators of the core deciding on their own X nodes, as the converter loads them
.include ../analog/pq_analog.sp
.param tdn1=16u tdn2=32u tdn3=48u tup1=16u tup2=32u tup3=48u

* Each coarse X node carries the bank's coarse reference and the input mirror's copy, with their
* capacitance and their headroom. The input is held at zero, and a bench sink on XCk stands for the
* rest of the input: 64 or 70 uA, then a step in 1 ns to 2 uA past the trip point that a slow ramp
* in the same direction finds. The comparators take turns, 700 ns each, so one step at a time
* reaches the shared bias lines.

VDD vdd 0 {vdd}
Vaux aux 0 {vdd}

* reference and detector, bench sources with real impedance
Iref aux iref 16u
Rref iref 0 20meg
Cref iref 0 0.5p
Iin aux iin 0
Rin iin 0 20meg
Cin iin 0 0.5p

* controls through the standard cells the logic drives: CALSEL low, DAC on DUMP, trim 16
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

* sinks on the coarse X nodes
* First run (sweep=1): down from 2.5 uA past the nominal threshold to 2.5 uA short of it at 5 uA/us,
* then up. Second run: the cases, from 64 uA, from 70 uA and from 0 uA, each held 150 ns before
* its step, in a 700 ns window for each comparator.
.param sweep=0
Iramp1 xan.xc1 0 pwl(0 {sweep*18.5u} 200n {sweep*18.5u} 1.2u {sweep*13.5u} 1.3u {sweep*13.5u} 2.3u {sweep*18.5u})
Icase1 xan.xc1 0 pwl(0 0 100n 0 {100n+1n} {(1-sweep)*64u} {100n+150n} {(1-sweep)*64u} {100n+151n} {(1-sweep)*(tdn1-2u)}
+ {100n+250n} {(1-sweep)*(tdn1-2u)} {100n+251n} {(1-sweep)*70u} {100n+400n} {(1-sweep)*70u} {100n+401n} {(1-sweep)*(tdn1-2u)} {100n+500n} {(1-sweep)*(tdn1-2u)}
+ {100n+501n} 0 {100n+650n} 0 {100n+651n} {(1-sweep)*(tup1+2u)} {100n+700n} {(1-sweep)*(tup1+2u)} {100n+701n} 0)
Iramp2 xan.xc2 0 pwl(0 {sweep*34.5u} 200n {sweep*34.5u} 1.2u {sweep*29.5u} 1.3u {sweep*29.5u} 2.3u {sweep*34.5u})
Icase2 xan.xc2 0 pwl(0 0 800n 0 {800n+1n} {(1-sweep)*64u} {800n+150n} {(1-sweep)*64u} {800n+151n} {(1-sweep)*(tdn2-2u)}
+ {800n+250n} {(1-sweep)*(tdn2-2u)} {800n+251n} {(1-sweep)*70u} {800n+400n} {(1-sweep)*70u} {800n+401n} {(1-sweep)*(tdn2-2u)} {800n+500n} {(1-sweep)*(tdn2-2u)}
+ {800n+501n} 0 {800n+650n} 0 {800n+651n} {(1-sweep)*(tup2+2u)} {800n+700n} {(1-sweep)*(tup2+2u)} {800n+701n} 0)
Iramp3 xan.xc3 0 pwl(0 {sweep*50.5u} 200n {sweep*50.5u} 1.2u {sweep*45.5u} 1.3u {sweep*45.5u} 2.3u {sweep*50.5u})
Icase3 xan.xc3 0 pwl(0 0 1500n 0 {1500n+1n} {(1-sweep)*64u} {1500n+150n} {(1-sweep)*64u} {1500n+151n} {(1-sweep)*(tdn3-2u)}
+ {1500n+250n} {(1-sweep)*(tdn3-2u)} {1500n+251n} {(1-sweep)*70u} {1500n+400n} {(1-sweep)*70u} {1500n+401n} {(1-sweep)*(tdn3-2u)} {1500n+500n} {(1-sweep)*(tdn3-2u)}
+ {1500n+501n} 0 {1500n+650n} 0 {1500n+651n} {(1-sweep)*(tup3+2u)} {1500n+700n} {(1-sweep)*(tup3+2u)} {1500n+701n} 0)

.control
set num_threads=1
save v(outc1) v(outc2) v(outc3) v(xan.xc1) v(xan.xc2) v(xan.xc3) v(vdd)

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
let trip_dn1 = 18.5u - 5*(t_dn1 - 200n)
let trip_dn2 = 34.5u - 5*(t_dn2 - 200n)
let trip_dn3 = 50.5u - 5*(t_dn3 - 200n)
let trip_up1 = 13.5u + 5*(t_up1 - 1.3u)
let trip_up2 = 29.5u + 5*(t_up2 - 1.3u)
let trip_up3 = 45.5u + 5*(t_up3 - 1.3u)
let trip_dn1_ua = trip_dn1*1e6
let trip_dn2_ua = trip_dn2*1e6
let trip_dn3_ua = trip_dn3*1e6
let trip_up1_ua = trip_up1*1e6
let trip_up2_ua = trip_up2*1e6
let trip_up3_ua = trip_up3*1e6
echo "trip_down_c1_ua = $&trip_dn1_ua"
echo "trip_down_c2_ua = $&trip_dn2_ua"
echo "trip_down_c3_ua = $&trip_dn3_ua"
echo "trip_up_c1_ua = $&trip_up1_ua"
echo "trip_up_c2_ua = $&trip_up2_ua"
echo "trip_up_c3_ua = $&trip_up3_ua"
set sweep_plot = $curplot

* the cases, 2 uA past each trip point
alterparam sweep=0
alterparam tdn1=$&trip_dn1
alterparam tdn2=$&trip_dn2
alterparam tdn3=$&trip_dn3
alterparam tup1=$&trip_up1
alterparam tup2=$&trip_up2
alterparam tup3=$&trip_up3
reset
tran 0.05n 2.2u 0 0.1n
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
let from64_c1_ns = (a1 - 250.5n)*1e9
let from70_c1_ns = (b1 - 500.5n)*1e9
let from0_c1_ns = (c1 - 750.5n)*1e9
let from64_c2_ns = (a2 - 950.5n)*1e9
let from70_c2_ns = (b2 - 1200.5n)*1e9
let from0_c2_ns = (c2 - 1450.5n)*1e9
let from64_c3_ns = (a3 - 1650.5n)*1e9
let from70_c3_ns = (b3 - 1900.5n)*1e9
let from0_c3_ns = (c3 - 2150.5n)*1e9
let decide_ns = max(max(max(from64_c1_ns, from70_c1_ns), max(from0_c1_ns, from64_c2_ns)), max(max(from70_c2_ns, from0_c2_ns), max(max(from64_c3_ns, from70_c3_ns), from0_c3_ns)))
echo "from64_c1_ns = $&from64_c1_ns"
echo "from70_c1_ns = $&from70_c1_ns"
echo "from0_c1_ns = $&from0_c1_ns"
echo "from64_c2_ns = $&from64_c2_ns"
echo "from70_c2_ns = $&from70_c2_ns"
echo "from0_c2_ns = $&from0_c2_ns"
echo "from64_c3_ns = $&from64_c3_ns"
echo "from70_c3_ns = $&from70_c3_ns"
echo "from0_c3_ns = $&from0_c3_ns"
echo "decide_ns = $&decide_ns"
.endc
.end
