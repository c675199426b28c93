# Posquant

Posquant is a self-calibrating 4-bit two-step current-mode flash ADC for IHP SG13G2 (sg13_lv devices at 1.2 V).
It converts a detector current of 0 to 64 uA with a 4 uA LSB at 10 MS/s, for the gain-control loop of a low-power
receiver. A coarse row of three CC-II current comparators finds the two upper bits against 16, 32 and 48 uA, a
current-steering DAC subtracts the coarse result at the residue node, and a fine row of three comparators finds the
two lower bits against 4, 8 and 12 uA. At start-up a binary search trims the DAC's unit current so that the
subtraction lands on the fine thresholds, which keeps the codes monotonic across the coarse boundaries.

```
 IIN ──► selector ──► input mirror (+8 uA bias) ──┬─► OC1..OC3 ──► 3 x pq_coarse_cmp ──► OUTC1..3 ───────┐
          ▲ ICAL 52.24 uA                          └─► ORES ──► RES ◄── residue DAC (2 x 16 uA B3,        │
          │                                                      │       16 uA B2, 5-bit trim)  ▲        │
 IREF ──► reference bank: coarse refs (source), fine refs (sink), ICAL, DAC reference, biases  │        │
                                   residue mirror (diode + 3 copies, 4 uA local standing current)│        │
                                                                 │                              │        │
                                                    fine row, 3 x pq_cmp ──► OUTF1..3 ──┐       │        │
 CLK, RST_N ──────────────────────────────────────► pq_ctrl (SystemVerilog) ◄───────────┴───────┘────────┘
                                      phases, encoders, DAC code, trim search ──► D[3:0] VALID SOC CAL_DONE CAL_FAIL
```

## Results

The figures below come from the whole sign-off runs of commits 9fa148e and 9d67454 on clean clones (`.ci/run`),
which gave the same figure for every row, and the same as the run of e33234f for every row but power, whose bench
stopped there (doc/design_failures.md). The converter
benches (ramp, steps, linearity, calibration, power, residue and rescopy) and the comparator bench simulate the
schematic blocks with junction areas and estimated wire loads, and the drawn subtraction core (coarse comparators
and residue DAC) from its layout: Magic's extraction with parallel fingers merged and couplings under 0.5 fF
grounded (layout/sim_netlist.tcl). The comparator bench times every comparator on its own X node of the converter,
with the reference, the copy and the wire that the converter gives it. The stability and input mirror benches hold
only schematic blocks, the stability bench with the converter's blocks around each loop. At tt and ff_cold the operating
point of one opened loop (C2 just above its trip) is found only by ngspice's transient fallback, which the sign-off
notes, and its margin (67.8 and 73.2 degrees) lies near that of C2 just below its trip (63.0 and 69.5 degrees). The model rows run the real-number model
with parameters from block simulations at the same corner. The core's own row (`signoff run signoff/pq_core.toml`)
is judged on Magic's extraction as it is. Rows that are not met are listed in `signoff/pending` with their reasons
and recorded attempts.

| Row | Limit | tt | ss_hot | ss_cold | ff_cold | View | Status |
|---|---|---|---|---|---|---|---|
| ramp_typical (code faults) | 0 | 0 |  |  |  | extracted core | met |
| ramp_corners (code faults) | 0 | 0 | 2 | 0 | 0 | extracted core | not met |
| dnl after calibration (LSB, worst of 8 samples) | 0.5 | 0.40 | 1.53 | 0.507 | 0.65 | extracted core | not met |
| inl after calibration (LSB, worst of 8 samples) | 0.6 | 0.39 | 1.62 | 0.55 | 0.69 | extracted core | not met |
| dnl before trim (LSB, worst of 8 samples) | printed | 0.71 | 1.85 | 0.70 | 0.98 | extracted core | printed |
| dnl before trim at tt, stretch | 0.5 | 0.71 |  |  |  | extracted core | not met |
| codes_10msps (wrong codes, 20 MHz clock) | 0 | 1 | 4 | 2 | 0 | extracted core | not met |
| codes_20msps, stretch (wrong codes, 40 MHz clock) | 0 | 66 |  |  |  | extracted core | printed, not met |
| decision_time, on the converter's X nodes (ns) | 15 |  | 12.74 | 12.77 |  | extracted core | met |
| core_decision_time (ns), pq_core.toml | 15 |  | 13.86 | 13.84 |  | extracted (Magic) | met |
| residue_settling (ns) | 10 |  | 15.1 | 30.8 |  | extracted core | not met |
| calibration_cycles | 32 | 12 | 12 | 12 | 12 | extracted core | met |
| calibration_gain_error (LSB) | 0.25 | 0.011 | 0.64 | 0.27 | 0.33 | extracted core | not met |
| power (mW, mid-scale, 10 MS/s) | 1.0 | 0.761 |  |  |  | extracted core | met |
| cc2_phase_margin, each comparator at its threshold (deg) | 45 | 55.9 | 55.8 | 46.95 | 56.3 | schematic | met |
| model_agreement (LSB) | 0.25 | 0.061 |  |  |  | model against extracted core | met |
| logic_bench (failed checks) | 0 | 0 |  |  |  | RTL and model | met |
| logic_reset (unknown outputs) | 0 | 0 |  |  |  | RTL and gates | met |
| flow_setup_slack (ns, slow and fast Liberty) | 0 | 0.094 |  |  |  | routed logic | met |
| flow_hold_slack (ns, slow and fast Liberty) | 0 | 0.189 |  |  |  | routed logic | met |
| flow_violations | 0 | 0 |  |  |  | routed logic | met |
| rule_lu_b (places) | 0 | 0 |  |  |  | layout | met |
| rule_wide_space (places) | 0 | 0 |  |  |  | layout | met |
| inmirror_settling, own row (ns) | 35 |  | 60.9 | 42.7 |  | schematic | not met |
| inmirror_copy, own row (uA, worst of 8 samples) | 0.75 | 0.61 |  |  |  | schematic | met |
| residue_copy, own row (uA) | 0.25 | 0.21 | 4.65 | 1.66 | 1.01 | extracted core | not met |
| residue_level, own row (mV) | 50 | 63 | 217 | 231 | 308 | extracted core | not met |
| resmirror_copy, own row (uA, worst of 8 samples) | 0.36 | 0.44 |  |  |  | schematic | not met |
| coarse_decision_loaded, own row (ns) | 15 |  | 12.74 | 12.77 |  | extracted core | met |
| bridge_unknown_levels, own row (samples) | 0 | 0 | 0 | 0 | 0 | schematic | met |
| bridge_logic, own row (errors) | 0 | 0 | 0 | 0 | 0 | schematic | met |
| model_dnl, own row (LSB) | 0.5 | 0.095 |  |  |  | model | met |
| model_sweep, own row (transitions) | 0 | 0 |  |  |  | model | met |

The drawn core is 152.3 by 154.8 um, with zero DRC errors and an LVS match.

![pq_core layout](doc/plots/pq_core_layout.png)

Four planted faults, each a patch that the sign-off run applies to a copy, are caught in that run:

| Fault | Patch | Caught by |
|---|---|---|
| one DAC drain strip on the wrong cell in the drawn core | tests/faults/dac_unit_wrong_drain.patch | LVS of pq_core |
| one coarse copy of the input mirror drawn narrow | tests/faults/inmirror_copy_narrow.patch | inmirror_copy |
| the third fine reference typed out with the second's unit count | tests/faults/refbank_fine_unit_short.patch | model_dnl |
| the B0 encoder without its !F2 term | tests/faults/encoder_b0_no_f2.patch | logic_bench |

Most of the misses have one cause. The residue node is a plain PMOS diode, so RES sits at VDD minus the diode's
Vsg, 150 to 330 mV away from the coarse X nodes at the slow and fast corners, and the residue copy ORES loses its
cascode headroom. At ss_hot it runs 4.5 uA low at 60 uA in, which moves the upper fine transitions and costs codes
11 and 15. An amplifier-regulated residue node held RES within 8 mV and met the residue copy row at every corner,
but it settled in 34 to 51 ns after the DAC step, against 13 to 15 ns for the diode, so it was not taken
(doc/design_review.rst, R30). At ss_hot the DNL leaves some transitions closer together than the steps bench's
2 uA cases, which then read the neighbouring code. The one wrong code at tt, 58.25 uA after a 0 uA conversion, comes
from the DAC's 48 uA step at the start of the fine phase (R36), and a replay reads it wrong with the earlier
comparator as well (signoff/pending). The input mirror settles in 61 ns at ss_hot after
52 to 0 uA, against its own 35 ns row. Three forms of a driven gate line
for the input mirror were built or reviewed on its block decks. The one that settled in time (30 to 33 ns at the slow
corners) let its sense current into the input node and moved the standing current by up to 3.3 uA, and the two that
kept it exact took 100 ns or more after a large step, so the plain diode stays (doc/design_review.rst, R40, D1 to D5
and R41).

The mismatch of each block, from its own bench with 8 samples at tt, is in doc/sigma_table.md. The input mirror's
coarse copies, the residue mirror's copies and both comparators are over their budgets. pq_coarse_cmp's threshold
sigma is 0.47 uA against 0.15 uA, which the copy mismatch of its output devices times their standing current
explains by hand, and three of the 8 samples draw 27 uA of static current against 25 uA (doc/design_review.rst, C4). The crossings of the specification's ranges
are recorded in doc/crossings.md, and the linearity bench at a ramp four times slower in doc/slow_ramp.md (the
static thresholds move by 0.033 LSB at most).

The ramp bench's at-speed transitions (1 uA steps, so each is known to 0.5 uA) against the linearity bench's static
thresholds at tt on nominal devices (doc/slow_ramp.md, 0.064 uA/ns, commit 46cc499, the same circuit):

| Transition | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 | 9 | 10 | 11 | 12 | 13 | 14 | 15 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| at speed (uA) | 3.5 | 8.5 | 12.5 | 15.5 | 20.5 | 24.5 | 28.5 | 32.5 | 37.5 | 41.5 | 45.5 | 48.5 | 52.5 | 57.5 | 61.5 |
| static (uA) | 4.04 | 8.12 | 12.22 | 15.93 | 20.07 | 24.16 | 28.29 | 32.02 | 36.05 | 40.18 | 44.40 | 48.07 | 52.00 | 56.25 | 60.61 |

Within the ramp's resolution the coarse transitions (4, 8, 12) agree. The fine transitions of the upper segments
lie 0.9 to 1.5 uA above their static values, which leaves little margin for the steps bench's 2 uA cases there. The
DAC's 32 or 48 uA step at the start of the fine phase makes the residue copies undershoot, and a fine comparator
that was right before it can turn and not come back before the fine edge (doc/design_review.rst, R36).

The steps bench judges each conversion at speed against static thresholds that it measures itself, with the DAC
forced and slow ramps, at the trim of pq_ctrl's trial sequence on the static deck. The converter's own calibration
in the cases run must find the same trim, or the thresholds are measured again at its trim and the cases run
again. The cases sit 2 uA either side of every static threshold, after a 70 uA and after a 0 uA conversion, and the
full-scale steps 64 to 14, 0 to 18, 0 to 50 and 70 to 46 uA follow. The linearity and steps benches print the
difference between the up and down trip points of a 0.064 uA/ns ramp as `updown_spread` (about 5 uA at tt). It is
mostly the input mirror's lag, which the mean of the two trip points cancels to first order (doc/slow_ramp.md),
not comparator hysteresis.

## Model, logic and flow

The real-number model (model/pq_adc_model.sv) writes the analog part as the linear equations of its blocks around
the same pq_ctrl, with comparators that trip with hysteresis and decide in a time that falls with the overdrive. The
model bench takes its 35 parameters from block simulations at the corner it runs and compares the model's 15
transitions with the transistors' static ones. The bench, its parameters and the long records (the transfer over
10,001 inputs at every corner, and calibration over a sweep of the DAC gain) are described in doc/model.md. Away
from tt the model's single line for the residue copy cannot follow the copy's level error (1.7 LSB against the
transistors at ss_hot, doc/model_transfer.md).

The logic bench (benches/pq_logic_tb.sv) runs the model with pq_ctrl in Icarus and in Verilator and checks the
codes at 2, 18, 33 and 62 uA, CAL_FAIL for DAC gains outside the trim range, VALID and the dropped conversion after
calibration, the DAC code in every phase, reset in the middle of a conversion and of the search, and 400 seeded
random inputs against the model's own transitions. The reset test (benches/pq_reset_tb.sv) counts unknown outputs
after reset on the RTL and on the Yosys gate netlist with the kit's cell models.

pq_ctrl goes through the stock OpenROAD flow (platform ihp-sg13g2) from flow/pq_ctrl_flow.tcl and is timed at the
kit's slow and fast Liberty corners with a 5 % derate. The flow's own LVS target (`make lvs`) fails as installed,
so it is not run. Its constraints and figures are in doc/flow.md.

## Using it

Two commands on a fresh machine of this kind (the EDA tools and the IHP PDK installed, `PDK_ROOT` set):

| Command | What it does |
|---|---|
| `make` | builds pq_ctrl for Icarus and converts a 0 to 66 uA staircase at tt after start-up calibration, printing one line per conversion |
| `make test` | what CI runs: builds everything from source, runs the logic bench and the Tcl tests, runs `signoff run` on signoff/posquant.toml and signoff/pq_core.toml and prints `signoff/pending` |

`make help` lists every target:

```
  all                the main job: a converted ramp at tt
  help               list the targets
  logic              pq_ctrl for Icarus and as sg13g2 gates in SPICE
  layout             draw the subtraction core with Magic
  extracted          extract the core into the netlist that the converter benches simulate
  ramp               convert a 0 to 66 uA staircase at tt, one line per conversion
  flow               the stock OpenROAD flow on pq_ctrl in build/flow: slack at the slow and fast corners, violations
  tcltest            the Tcl tests
  signoff            signoff run on both configurations, its CPU-minutes and the pending list
  test               what CI runs: every build, test and sign-off run
  clean              remove build/
  plots              datasheet plots from a whole run's folders (PLOT_RUN, PLOT_WORST, PLOT_STEPS)
  slow-ramp          record: linearity at tt at 0.064 and 0.016 uA/ns into doc/slow_ramp.md
  crossings          record: each block's shortest bench at the crossings into doc/crossings_runs.md
  sigma-table        record: each block's bench with 8 mismatch samples into doc/sigma_table.md
  model-transfer     record: model bench at every corner, the model's transfer over 10,001 inputs into doc/model_transfer.md
  model-calibration  record: the model's start-up search over a DAC unit sweep into doc/model_calibration.md
  logic-test         logic bench around the model and reset test, RTL and gates, then the Tcl tests
```

The records outside CI write into doc/ and name the commit they ran on.

`.ci/run` installs the Debian packages the build uses (Tcl, tcllib, make, rsync), checks that the EDA tools it
calls are on the PATH (signoff, ngspice, Icarus, Verilator, Yosys, Magic, Netgen, KLayout, OpenROAD) and the flow's
platform, and then runs `make test`, which prints the CPU time of the sign-off run. The project's budget is
200 CPU-minutes on a busy machine, and it is not met. The clean-clone run of 9d67454 took 336.4 CPU-minutes (53 minutes
on 8 cores), with the steps, linearity and ramp benches 14 to 21 % slower than in the run of 9fa148e (294.9 CPU-minutes,
48 minutes) on the same circuit, and one of 30be621 took 218 CPU-minutes (37 minutes) on an otherwise idle machine, and the same run took 292 CPU-minutes while other simulations shared the
cores, as did 303 for d0aedf3, because a busy machine stretches every process's CPU time. The steps bench (five
runs of about 15 minutes), the linearity bench (32 runs of 1.5 to 2.5 minutes), the ramp bench (four runs of about
8 minutes), the power bench (about 15 minutes) and the stability bench (four runs of about 4 minutes) take most of
it, so a machine with 2 cores needs two and a half to three hours, against the 120 minutes that CI may take there. The figure of each run is printed by `make test`. The steps bench's cases run keeps the analog default trtol (ngspice lowers it to 1 when XSPICE
devices are present), and the static deck runs the start-up search as one transient with the trials back to back,
as the converter does. Both gave the same trims, transitions and 10 MS/s codes at tt and ss_hot. At 40 MHz one
conversion that was already wrong reads another wrong code (the count stays 66), and xtrtol=3 kept it as before. The noise bench has no
row, so the sign-off run leaves it out, and its estimate comes from `signoff sim signoff/posquant.toml noise`.

The project needs the sign-off command `signoff`, which is installed on the machine and is not part of this
repository. Its last line is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every
failing item is listed in `signoff/pending`, with its measured figure and reason.

## Layout of the repository

| Path | Contents |
|---|---|
| `analog/` | one hand-written SPICE subcircuit per block (`pq_refbank.sp` is typed out by `generate/gen_refbank.tcl`) |
| `rtl/pq_ctrl.sv` | control logic: phases, encoders, DAC code, trim search |
| `model/` | real-number model of the converter around pq_ctrl, and its testbenches for the model bench and the records |
| `benches/` | ngspice testbenches, one per group of rows, and the SystemVerilog logic bench around the model and reset test of pq_ctrl |
| `layout/pq_core.tcl` | Magic script that draws the subtraction core (coarse comparators and residue DAC) from the kit's device generators |
| `layout/sim_netlist.tcl` | the extracted core as the converter benches simulate it: parallel fingers merged, couplings under 0.5 fF grounded |
| `measure/` | measurement scripts: DNL and INL, static thresholds from slow ramps, the linearity, steps, model, rules and logic command benches, the model's parameter extraction, the ngspice driver, the GDS reader with the LU.b and wide-metal measures, and the records outside CI (slow ramp, sigma table, crossings and their configuration, model transfer and calibration) |
| `tests/` | tcltest suite (DNL and INL, the steps bench's cases and code check, the GDS reader and rule measures, the simulated netlist, the model's parameter extraction and comparison, the logic bench's log reader, the flow's reports) with its inputs in `tests/cases/`, planted faults in `tests/faults/` |
| `flow/` | ORFS configuration and SDC of pq_ctrl, its routing tracks and layers, the flow script, the timing run for one corner and the reader of the reports |
| `signoff/` | sign-off configurations of the converter and of the drawn core, the locked limits and the pending list |
| `generate/` | generators: the reference bank, the gate-level SPICE of pq_ctrl, the datasheet plots and the core's layout plot (KLayout) |
| `doc/` | datasheet, block interfaces, the model and the logic flow, design review, design failures and the records |
