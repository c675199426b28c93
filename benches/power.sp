* power: whole converter with the control logic as sg13g2 gates, four mid-scale conversions after calibration
.include ../analog/pq_adc.sp
.include $ROOT/build/pq_logic_gates.sp
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.param fclk=20e6 iin=34u
.include converter_fixture.sp
* A 1 Tohm shunt on every node. Without it the run stopped on its time step at 3.91 us in the fine row;
* a 1e-11 gmin or a finer print step did not help. It carries about 1 pA a node.
.options rshunt=1e12
Iin aux iin_src pwl(0 0 200n {iin})

.control
save v(vdd) v(soc) v(cal_done) v(d3) v(d2) v(d1) v(d0) i(VDD) i(Vrefs)
* With a 0.5 ns maximum step the run stopped on its time step at 4.13 us in the fine row.
tran 0.1n 4.4u 0 1n
meas tran vsup find v(vdd) at=300n
let half = vsup / 2
meas tran tdone when v(cal_done)=$&half rise=1
meas tran t1 when v(soc)=$&half rise=1 from=$&tdone
let t5 = t1 + 400n
meas tran ivdd avg i(VDD) from=$&t1 to=$&t5
meas tran iref avg i(Vrefs) from=$&t1 to=$&t5
let tread = t1 + 395n
meas tran v3 find v(d3) at=$&tread
meas tran v2 find v(d2) at=$&tread
meas tran v1 find v(d1) at=$&tread
meas tran v0 find v(d0) at=$&tread
let code = 8 * (v3 gt half) + 4 * (v2 gt half) + 2 * (v1 gt half) + (v0 gt half)
let core_ua = -ivdd * 1e6
let ref_ua = iref * 1e6
let power_mw = (-ivdd + iref) * vsup * 1e3
echo "mid_scale_code = $&code"
echo "supply_ua = $&core_ua"
echo "reference_ua = $&ref_ua"
echo "power_mw = $&power_mw"
.endc
.end
