* steps: conversions at speed after calibration, full-scale steps and 2 uA beyond each trip point
.include ../analog/pq_adc.sp
.include ../analog/pq_logic_cosim.sp
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.param fclk_mhz=20
.param tconvp={2u / fclk_mhz} tsoc0p={300n + (floor(2.2 * fclk_mhz + 0.01) + 27) * 1u / fclk_mhz}
.param tsweepp={tsoc0p + 133 * tconvp}
.csparam tclk = {1u / fclk_mhz}
.csparam tsoc0 = {tsoc0p}
.csparam tsweep = {tsweepp}
.csparam tstop = {tsweepp + 128 * tconvp}

VDD vdd 0 pwl(0 0 200n {vdd})
Vaux aux 0 pwl(0 0 200n {vdd})
Iref aux iref pwl(0 0 200n 16u)
Rref iref 0 20meg
Cref iref 0 0.5p
* quasi-static sweep, 0 to 66 uA in 0.5 uA steps, one step a conversion with 1 ns edges, then the cases
Bsweep aux iin_src I = 0.5u * max(0, min(132, floor((time - tsoc0p) / tconvp) - 1 + min(1, ((time - tsoc0p) / tconvp - floor((time - tsoc0p) / tconvp)) * tconvp / 1n))) * max(0, min(1, (tsweepp - time) / 1n))
Icase aux iin_src pwl(0 0 1 0)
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
let tconv = 2 * tclk

* Icarus runs once per ngspice process, so the sweep and the cases share one analysis:
* it stops after the sweep, the cases are placed from the trip points found, and it resumes.
let tpause = tsweep - 2n
stop when time = $&tpause
tran 0.1n $&tstop 0 0.5n

* measure does not work on a paused analysis, so the sweep is read from the vectors
let point = mean(time le 300n) * length(time) - 1
let half = v(vdd)[point] / 2

* code of every sweep step, and the first sweep input at or above each transition
let sweep = 133
let swept = vector(sweep) * 0
let trip = vector(16) * 0
let found = vector(16) * 0
let n = 0
while n lt sweep
  let tread = tsoc0 + n * tconv + 1.8 * tclk
  let point = mean(time le tread) * length(time) - 1
  let code = 8 * (v(d3)[point] gt half) + 4 * (v(d2)[point] gt half) + 2 * (v(d1)[point] gt half) + (v(d0)[point] gt half)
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
let pw = vector(4 * total)
let n = 0
while n lt total
  let pw[4 * n] = tsweep + n * tconv
  let pw[4 * n + 1] = input[n - (n gt 0)] * (n gt 0)
  let pw[4 * n + 2] = tsweep + n * tconv + 1n
  let pw[4 * n + 3] = input[n]
  let n = n + 1
end
alter @Icase[pwl] = [ 0 0 $&pw ]
resume

let errors = 0
let moved = 0
let n = 1
while n lt total
  let tsoc = tsweep + n * tconv
  let tfirst = tsoc + 2n
  let tlast = tsoc + tconv - 2n
  let tread = tsoc + 1.8 * tclk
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
