* steps: conversions at speed after calibration, full-scale steps and 2 uA beyond each trip point
.include ../analog/pq_adc.sp
.include ../analog/pq_logic_cosim.sp
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.param fclk_mhz=20

VDD vdd 0 pwl(0 0 200n {vdd})
Vaux aux 0 pwl(0 0 200n {vdd})
Iref aux iref pwl(0 0 200n 16u)
Rref iref 0 20meg
Cref iref 0 0.5p
Iin aux iin_src pwl(0 0 1 0)
Vin iin_src iin 0
Rin iin 0 20meg
Cin iin 0 0.5p

* Reset is held until the bias network has settled, and released just after a rising clock edge,
* so the first SOC after calibration falls a known number of periods later.
Vclk clk 0 pulse(0 {vdd} 300n 0.2n 0.2n {0.5u / fclk_mhz - 0.2n} {1u / fclk_mhz})
Vrst rst_n 0 pwl(0 0 {300n + (floor(2.2 * fclk_mhz + 0.01) + 0.2) / fclk_mhz * 1u} 0 {300n + (floor(2.2 * fclk_mhz + 0.01) + 0.2) / fclk_mhz * 1u + 0.2n} {vdd})

XADC vdd 0 iin iref clk rst_n d3 d2 d1 d0 valid soc cal_done cal_fail pq_adc
Cd3 d3 0 10f
Cd2 d2 0 10f
Cd1 d1 0 10f
Cd0 d0 0 10f
Cv valid 0 10f
Cs soc 0 10f
Cc cal_done 0 10f
Cf cal_fail 0 10f

.control
save v(vdd) v(clk) v(d3) v(d2) v(d1) v(d0) v(valid) v(soc) v(cal_done) i(Vin)
* clock period from the clock itself, since parameters do not reach this section
tran 0.1n 390n
meas tran rise1 when v(clk)=0.3 rise=1
meas tran rise2 when v(clk)=0.3 rise=2
let tclk = rise2 - rise1
let tconv = 2 * tclk
let socperiods = floor(2.2u / tclk + 0.01) + 27
let tsoc0 = rise1 + socperiods * tclk

* quasi-static sweep, 0 to 66 uA in 0.5 uA steps, one step a conversion, 1 ns edges
let sweep = 133
let pw = vector(4 * sweep + 2)
let n = 0
while n lt sweep
  let pw[4 * n] = tsoc0 + n * tconv
  let pw[4 * n + 1] = (n - 1) * 0.5u * (n gt 0)
  let pw[4 * n + 2] = tsoc0 + n * tconv + 1n
  let pw[4 * n + 3] = n * 0.5u
  let n = n + 1
end
let pw[4 * sweep] = tsoc0 + sweep * tconv
let pw[4 * sweep + 1] = (sweep - 1) * 0.5u
alter @Iin[pwl] = [ 0 0 $&pw ]
let tstop = pw[4 * sweep]
tran 0.1n $&tstop 0 0.5n
meas tran vsup find v(vdd) at=300n
let half = vsup / 2

* each analysis opens a new plot, so the scalars are carried over by name
let tclk = tran1.tclk
let tconv = tran1.tconv
let tsoc0 = tran1.tsoc0
let sweep = tran1.sweep

* code of every sweep step, and the first sweep input at or above each transition
let swept = vector(sweep) * 0
let trip = vector(16) * 0
let found = vector(16) * 0
let n = 0
while n lt sweep
  let tread = tsoc0 + n * tconv + 1.9 * tclk
  meas tran v3 find v(d3) at=$&tread
  meas tran v2 find v(d2) at=$&tread
  meas tran v1 find v(d1) at=$&tread
  meas tran v0 find v(d0) at=$&tread
  let code = 8 * (v3 gt half) + 4 * (v2 gt half) + 2 * (v1 gt half) + (v0 gt half)
  let swept[n] = code
  let k = 1
  while k le 15
    if code ge k
      if found[k] eq 0
        let found[k] = 1
        let trip[k] = n * 0.5u - 0.25u
      end
    end
    let k = k + 1
  end
  let n = n + 1
end
let missing = 15 - mean(found) * 16 + found[0]

* cases: each transition from above and below after a 70 uA and after a 0 uA conversion,
* then the full-scale steps 64 to 14, 0 to 18, 0 to 50 and 70 to 46 uA
let cases = 64
let input = vector(2 * cases)
let expect = vector(2 * cases) * 0 - 1
let c = 0
let k = 1
while k le 15
  foreach before 70u 0
    foreach side -2u 2u
      let input[2 * c] = $before
      let input[2 * c + 1] = trip[k] + $side
      let expect[2 * c + 1] = k - ($side lt 0)
      let c = c + 1
    end
  end
  let k = k + 1
end
let input[2 * c] = 64u
let input[2 * c + 1] = 14u
let expect[2 * c + 1] = swept[28]
let input[2 * c + 2] = 0
let input[2 * c + 3] = 18u
let expect[2 * c + 3] = swept[36]
let input[2 * c + 4] = 0
let input[2 * c + 5] = 50u
let expect[2 * c + 5] = swept[100]
let input[2 * c + 6] = 70u
let input[2 * c + 7] = 46u
let expect[2 * c + 7] = swept[92]

let total = 2 * cases
let pw = vector(4 * total + 2)
let n = 0
while n lt total
  let pw[4 * n] = tsoc0 + n * tconv
  let pw[4 * n + 1] = input[n - (n gt 0)]
  let pw[4 * n + 2] = tsoc0 + n * tconv + 1n
  let pw[4 * n + 3] = input[n]
  let n = n + 1
end
let pw[4 * total] = tsoc0 + total * tconv
let pw[4 * total + 1] = input[total - 1]
alter @Iin[pwl] = [ 0 0 $&pw ]
let tstop = pw[4 * total]
tran 0.1n $&tstop 0 0.5n
meas tran vsup find v(vdd) at=300n
let half = vsup / 2
let tclk = tran2.tclk
let tconv = tran2.tconv
let tsoc0 = tran2.tsoc0
let total = tran2.total
let expect = tran2.expect
let missing = tran2.missing

let errors = 0
let moved = 0
let n = 1
while n lt total
  let tsoc = tsoc0 + n * tconv
  let tfirst = tsoc + 2n
  let tlast = tsoc + tconv - 2n
  let tread = tsoc + 1.9 * tclk
  meas tran soc_at find v(soc) at=$&tfirst
  meas tran ia find i(Vin) at=$&tfirst
  meas tran ib find i(Vin) at=$&tlast
  meas tran v3 find v(d3) at=$&tread
  meas tran v2 find v(d2) at=$&tread
  meas tran v1 find v(d1) at=$&tread
  meas tran v0 find v(d0) at=$&tread
  meas tran vv find v(valid) at=$&tread
  let code = 8 * (v3 gt half) + 4 * (v2 gt half) + 2 * (v1 gt half) + (v0 gt half)
  if expect[n] ge 0
    let microamps = ia * 1e6
    let wanted = expect[n]
    if code ne wanted
      let errors = errors + 1
      echo "miss conversion $&n input $&microamps uA code $&code expected $&wanted"
    end
    if vv lt half
      let errors = errors + 1
    end
  end
  if soc_at lt half
    let moved = moved + 1
  end
  if abs(ib - ia) gt 0.1u
    let moved = moved + 1
  end
  let n = n + 2
end
let code_errors = errors + moved + missing
echo "sweep_missing = $&missing"
echo "misaligned = $&moved"
echo "code_errors = $&code_errors"
.endc
.end
