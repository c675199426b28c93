Loop gain and phase margin of the feedback loops: the comparators' CC-II loops on the converter's X nodes and the residue mirror's gate line loop
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* CC-II follower loops of pq_coarse_cmp and pq_cmp on the converter's X nodes
* The drawn core joins X and XS inside its cells, so the converter's analog netlist is built here
* from its blocks, with schematic comparators in place of the core's coarse row. Each comparator
* has a 0 V source (VLOOPC1 to VLOOPF3) between X and XS, the gate of its input device, for a
* Middlebrook voltage injection at a high-impedance gate. The loops are opened one at a time.
VDD vdd 0 {vdd}
Vaux aux 0 {vdd}

* reference and input
* IRAMP carries the trip point ramp and is zeroed before the loop cases, because a transient
* operating point, which ngspice falls back to when the gmin steps fail, reads the ramp at t = 0.
.param ramp=1
Iref aux iref 16u
Rref iref 0 20meg
Cref iref 0 0.5p
Iin aux iin DC 0
Iramp aux iin PWL(0 {ramp*1u} 0.2u {ramp*1u} 3.8u {ramp*19u} 3.81u {ramp*30u} 4.1u {ramp*30u}
+ 4.9u {ramp*34u} 4.91u {ramp*46u} 5.2u {ramp*46u} 6u {ramp*50u} 6.8u {ramp*46u} 6.81u {ramp*34u}
+ 7.1u {ramp*34u} 7.9u {ramp*30u} 7.91u {ramp*19u} 8.2u {ramp*19u} 11.8u {ramp*1u} 12u {ramp*1u})
Rin iin 0 20meg
Cin iin 0 0.5p

* controls: CALSEL low, DAC on DUMP, trim 16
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

* analog blocks
XREF vdd 0 iref calsel calselb xc1 xc2 xc3 xf1 xf2 xf3 ical ibin idref
+ ibc1 ibc2 ibc3 ibc4 ibc5 ibc6 ibres vnc vnx pq_refbank
XIN vdd 0 iin ical calsel calselb ibin xc1 xc2 xc3 residue vnc vnx pq_inmirror
XDAC vdd 0 b3 b3b b2 b2b t4 t3 t2 t1 t0 idref residue dump pq_dac
XRM vdd 0 residue residue xf1 xf2 xf3 ibres pq_resmirror

* coarse row
XCOARSE1 vdd 0 xc1 xsc1 coarse1 ibc1 pq_coarse_cmp
XCOARSE2 vdd 0 xc2 xsc2 coarse2 ibc2 pq_coarse_cmp
XCOARSE3 vdd 0 xc3 xsc3 coarse3 ibc3 pq_coarse_cmp
VLOOPC1 xsc1 xc1 DC 0 AC 0
VLOOPC2 xsc2 xc2 DC 0 AC 0
VLOOPC3 xsc3 xc3 DC 0 AC 0

* fine row
XFINE1 vdd 0 xf1 xsf1 fine1 ibc4 pq_cmp
XFINE2 vdd 0 xf2 xsf2 fine2 ibc5 pq_cmp
XFINE3 vdd 0 xf3 xsf3 fine3 ibc6 pq_cmp
VLOOPF1 xsf1 xf1 DC 0 AC 0
VLOOPF2 xsf2 xf2 DC 0 AC 0
VLOOPF3 xsf3 xf3 DC 0 AC 0

* coarse X wiring of the drawn core, from its extraction
Cxc1 xc1 0 15f
Cxc2 xc2 0 15f
Cxc3 xc3 0 15f

* wire estimates
Cwin iin 0 50f
Cwres residue 0 40f
Cwf1 xf1 0 20f
Cwf2 xf2 0 20f
Cwf3 xf3 0 20f
Cwoc1 coarse1 0 10f
Cwoc2 coarse2 0 10f
Cwoc3 coarse3 0 10f
Cwof1 fine1 0 10f
Cwof2 fine2 0 10f
Cwof3 fine3 0 10f
Cwb3 b3 0 15f
Cwb3b b3b 0 15f
Cwb2 b2 0 15f
Cwb2b b2b 0 15f
Cwcal calsel 0 15f
Cwcalb calselb 0 15f

* logic receivers
Xrc1 rc1 coarse1 vdd 0 sg13g2_buf_1
Xrc2 rc2 coarse2 vdd 0 sg13g2_buf_1
Xrc3 rc3 coarse3 vdd 0 sg13g2_buf_1
Xrf1 rf1 fine1 vdd 0 sg13g2_buf_1
Xrf2 rf2 fine2 vdd 0 sg13g2_buf_1
Xrf3 rf3 fine3 vdd 0 sg13g2_buf_1

* gate line loop of pq_resmirror
* The loop is broken at VLOOPR between RES and the gate-line port RESS. IOUTR sinks the residue
* copy's net current (residue plus the input mirror's 8 uA) from RES, and CRES stands in for the
* DAC, the input mirror's residue copy and the wire. The copies feed real fine comparators with
* their references (threshold plus 8 uA). The gate line loads the break, so a voltage injection
* alone reads the loop optimistic. IINJ gives the current injection of the double-injection method
* (T = (Tv Ti - 1)/(Tv + Ti + 2)).
VDDR vddr 0 {vdd}
IBR vddr ibr 4u
RBR ibr 0 50Meg
CBR ibr 0 20f
IOUTR res 0 DC 20u
ROUTR res 0 20Meg
CRES res 0 100f
XR vddr 0 res ress xr1 xr2 xr3 ibr pq_resmirror
VLOOPR ress res DC 0 AC 0
IINJ 0 res DC 0 AC 0
IBF1 vddr ibf1 4u
IBF2 vddr ibf2 4u
IBF3 vddr ibf3 4u
IRF1 xr1 0 12u
IRF2 xr2 0 16u
IRF3 xr3 0 20u
RRF1 xr1 0 20Meg
RRF2 xr2 0 20Meg
RRF3 xr3 0 20Meg
XF1 vddr 0 xr1 xr1 outf1 ibf1 pq_cmp
XF2 vddr 0 xr2 xr2 outf2 ibf2 pq_cmp
XF3 vddr 0 xr3 xr3 outf3 ibf3 pq_cmp
CLF1 outf1 0 10f
CLF2 outf2 0 10f
CLF3 outf3 0 10f

* Gmin is stepped by a factor of 3 rather than 10, because the default steps failed near some
* thresholds and left the operating point to the slow transient fallback.
.option gminfactor=3

.control
set num_threads=1
save v(vdd) v(iin) v(coarse1) v(coarse2) v(coarse3) v(fine1) v(fine2) v(fine3)
+ v(xc1) v(xc2) v(xc3) v(xsc1) v(xsc2) v(xsc3) v(xf1) v(xf2) v(xf3) v(xsf1) v(xsf2) v(xsf3)
+ v(res) v(ress) i(vloopr)

* trip points
* IIN rises at 5 uA/us through the fine thresholds and C1, then through C2 and C3 in short
* windows, and falls back the same way. The 10 ns jumps between the windows cross no threshold.
* The step is held to 2 ns, because with 5 ns the time step collapsed in a fine decision at ff_cold.
tran 1n 12u 0 2n
let vh = v(vdd)[0]/2
meas tran t_rise_f1 when v(fine1)=vh cross=1 from=0.2u to=3.8u
meas tran t_rise_f2 when v(fine2)=vh cross=1 from=0.2u to=3.8u
meas tran t_rise_f3 when v(fine3)=vh cross=1 from=0.2u to=3.8u
meas tran t_rise_c1 when v(coarse1)=vh cross=1 from=0.2u to=3.8u
meas tran t_rise_c2 when v(coarse2)=vh cross=1 from=4.1u to=4.9u
meas tran t_rise_c3 when v(coarse3)=vh cross=1 from=5.2u to=6u
meas tran t_fall_c3 when v(coarse3)=vh cross=1 from=6u to=6.8u
meas tran t_fall_c2 when v(coarse2)=vh cross=1 from=7.1u to=7.9u
meas tran t_fall_c1 when v(coarse1)=vh cross=1 from=8.2u to=11.8u
meas tran t_fall_f3 when v(fine3)=vh cross=1 from=8.2u to=11.8u
meas tran t_fall_f2 when v(fine2)=vh cross=1 from=8.2u to=11.8u
meas tran t_fall_f1 when v(fine1)=vh cross=1 from=8.2u to=11.8u
let trip_rise_f1 = 1u + 5*(t_rise_f1 - 0.2u)
let trip_rise_f2 = 1u + 5*(t_rise_f2 - 0.2u)
let trip_rise_f3 = 1u + 5*(t_rise_f3 - 0.2u)
let trip_rise_c1 = 1u + 5*(t_rise_c1 - 0.2u)
let trip_rise_c2 = 30u + 5*(t_rise_c2 - 4.1u)
let trip_rise_c3 = 46u + 5*(t_rise_c3 - 5.2u)
let trip_fall_c3 = 50u - 5*(t_fall_c3 - 6u)
let trip_fall_c2 = 34u - 5*(t_fall_c2 - 7.1u)
let trip_fall_c1 = 19u - 5*(t_fall_c1 - 8.2u)
let trip_fall_f3 = 19u - 5*(t_fall_f3 - 8.2u)
let trip_fall_f2 = 19u - 5*(t_fall_f2 - 8.2u)
let trip_fall_f1 = 19u - 5*(t_fall_f1 - 8.2u)
set trip_plot = $curplot

* input currents of the cases
* Above a threshold the input is 0.5 uA past the rising trip point, below it 0.5 uA short of the
* falling one, so the inverters sit at their rails and the positive feedback at its operating point.
foreach loop c1 c2 c3 f1 f2 f3
  let rise = trip_rise_{$loop}*1e6
  let fall = trip_fall_{$loop}*1e6
  echo "trip_rise_{$loop}_ua = $&rise"
  echo "trip_fall_{$loop}_ua = $&fall"
  let iin_{$loop}_above = trip_rise_{$loop} + 0.5u
  let iin_{$loop}_below = trip_fall_{$loop} - 0.5u
end
let iin_c1_iin64 = 64u
let iin_c1_iin18 = 18u
let iin_f1_below2 = trip_fall_f1 - 2u
let iin_f2_below2 = trip_fall_f2 - 2u
let iin_f3_below2 = trip_fall_f3 - 2u
alterparam ramp=0
reset

* loop gain of each case
* The first twelve cases sit at a threshold and set phase_margin_deg. The others are decided
* inputs and are only printed. A loop that starts below 0 dB is given 180 degrees, and one that
* never falls below it 0 degrees, so that no measure can fail.
set loops = ( c1 c1 c2 c2 c3 c3 f1 f1 f2 f2 f3 f3 c1 c1 f1 f2 f3 )
set held = ( 1 1 1 1 1 1 1 1 1 1 1 1 0 0 0 0 0 )
set cc2_pm = 180
set cc2_ugf = 0
set decided_pm = 180
foreach case c1_above c1_below c2_above c2_below c3_above c3_below f1_above f1_below f2_above f2_below f3_above f3_below c1_iin64 c1_iin18 f1_below2 f2_below2 f3_below2
  set loop = $loops[1]
  set judged = $held[1]
  shift loops
  shift held
  let input = {$trip_plot}.iin_{$case}
  let input_ua = input*1e6
  set input_ua = "$&input_ua"

  * Each case starts from a fresh circuit. Started from the previous case's solution, the operating
  * point across a coarse threshold was not found at tt.
  reset
  alter iin dc=$&input
  alter @vloop{$loop}[acmag]=1
  ac dec 20 1k 10g
  alter @vloop{$loop}[acmag]=0
  let gain = -v(x{$loop})/v(xs{$loop})
  let gain_db = db(gain)
  let gain_deg = 180*cph(gain)/pi
  let dc_db = gain_db[0]
  let margin = 180
  let crossover_mhz = 0
  if gain_db[0] gt 0
    let margin = 0
    if vecmin(gain_db) lt 0
      meas ac crossover when gain_db=0 fall=1
      meas ac crossover_deg find gain_deg at=crossover
      let margin = 180 + crossover_deg
      let crossover_mhz = crossover/1e6
    end
  end
  echo "case {$case}: IIN $input_ua uA, dc gain $&dc_db dB"
  echo "cc2_pm_{$case}_deg = $&margin"
  echo "cc2_ugf_{$case}_mhz = $&crossover_mhz"
  if $judged eq 1
    let worst = $cc2_pm
    if margin lt worst
      set cc2_pm = "$&margin"
      set cc2_ugf = "$&crossover_mhz"
    end
  else
    let worst = $decided_pm
    if margin lt worst
      set decided_pm = "$&margin"
    end
  end
end
echo "cc2_phase_margin_deg = $cc2_pm"
echo "cc2_ugf_mhz = $cc2_ugf"
echo "cc2_pm_decided_deg = $decided_pm"

* gate line loop over its output current, residue -4 uA to 70 uA in plus the bias
* The sweep starts at 1 Hz, well below the loop's first pole, so the phase read there is the DC
* phase (a regulated gate line had its first pole near 40 kHz).
set resmirror_pm = 180
set resmirror_ugf = 0
foreach current 0 4u 10u 20u 40u 78u
  alter ioutr dc=$current

  * voltage injection
  alter @vloopr[acmag]=1
  alter @iinj[acmag]=0
  ac dec 20 1 10g
  let tv = -v(res)/v(ress)
  set voltage_plot = $curplot

  * current injection, IX is the current from the junction into RESS
  alter @vloopr[acmag]=0
  alter @iinj[acmag]=1
  ac dec 20 1 10g
  let ix = -i(vloopr)
  let ti = (1 - ix)/ix
  let tv = {$voltage_plot}.tv

  let loop = (tv*ti - 1)/(tv + ti + 2)
  let loop_db = db(loop)
  let loop_deg = 180*cph(loop)/pi
  meas ac dc_db find loop_db at=1
  meas ac dc_deg find loop_deg at=1
  meas ac ugf when loop_db=0 fall=1
  meas ac phase find loop_deg at=ugf
  let pm = 180 + phase - dc_deg
  let ugf_mhz = ugf/1e6
  echo "resmirror loop at $current: dc gain $&dc_db dB, crossover $&ugf_mhz MHz, margin $&pm deg"
  let worst = $resmirror_pm
  if pm lt worst
    set resmirror_pm = "$&pm"
    set resmirror_ugf = "$&ugf_mhz"
  end
end
echo "resmirror_phase_margin_deg = $resmirror_pm"
echo "resmirror_ugf_mhz = $resmirror_ugf"
let cc2_pm = $cc2_pm
let resmirror_pm = $resmirror_pm
let phase_margin_deg = min(cc2_pm, resmirror_pm)
echo "phase_margin_deg = $&phase_margin_deg"
.endc
.end
