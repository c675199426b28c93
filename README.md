# Posquant

Posquant is a self-calibrating 4-bit two-step current-mode flash ADC for IHP SG13G2 (sg13_lv devices at 1.2 V).
It converts a detector current of 0 to 64 uA with a 4 uA LSB at 10 MS/s, for the gain-control loop of a low-power
receiver. A coarse row of three CC-II current comparators finds the two upper bits against 16, 32 and 48 uA, a
current-steering DAC subtracts the coarse result at the residue node, and a fine row of three comparators finds the
two lower bits against 4, 8 and 12 uA. At start-up a binary search trims the DAC's unit current so that the
subtraction lands on the fine thresholds, which keeps the codes monotonic across the coarse boundaries.

```
 IIN ──► selector ──► input mirror (+4 uA bias) ──┬─► OC1..OC3 ──► coarse row, 3 x pq_cmp ──► OUTC1..3 ──┐
          ▲ ICAL 52.24 uA                          └─► ORES ──► RES ◄── residue DAC (2 x 16 uA B3,        │
          │                                                      │       16 uA B2, 5-bit trim)  ▲        │
 IREF ──► reference bank: coarse refs (source), fine refs (sink), ICAL, DAC reference, biases  │        │
                                   residue mirror (diode + 3 copies, 8 uA local standing current)│        │
                                                                 │                              │        │
                                                    fine row, 3 x pq_cmp ──► OUTF1..3 ──┐       │        │
 CLK, RST_N ──────────────────────────────────────► pq_ctrl (SystemVerilog) ◄───────────┴───────┘────────┘
                                      phases, encoders, DAC code, trim search ──► D[3:0] VALID SOC CAL_DONE CAL_FAIL
```

## Results

All figures are on the schematic, with junction areas and estimated wire loads, from the whole sign-off run
`signoff run signoff/posquant.toml` of commit 3d55534 on a clean clone (`.ci/run`), except where a row names
another run. No part of the design is drawn yet. Rows that are not met are listed in `signoff/pending`.

| Row | Limit | tt | ss_hot | ss_cold | ff_cold | Status |
|---|---|---|---|---|---|---|
| ramp_typical (code faults) | 0 | 0 | | | | met |
| ramp_corners (code faults) | 0 | 0 | 2 | 0 | 0 | not met |
| dnl after calibration (LSB, worst of 8 samples) | 0.5 | 0.40 (7 of 8 ran) | no value | 0.45 (6 of 8 ran) | 0.39 (1 of 8 ran) | not measured in full |
| inl after calibration (LSB) | 0.6 | 0.36 | no value | 0.51 | 0.37 | not measured in full |
| dnl before trim, stretch (LSB) | 0.5 at tt | 0.49 | | | | printed |
| codes_10msps (wrong codes) | 0 | no value | no value | no value | no value | bench did not run |
| decision_time (ns) | 15 | | 9.11 | 10.46 | | met |
| residue_settling (ns) | 10 | | 13.11 | 13.78 | | not met |
| calibration_cycles | 32 | 12 | 12 | 12 | 12 | met |
| calibration_gain_error (LSB) | 0.25 | 0.018 | 0.79 | 0.34 | 0.48 | not met |
| power (mW, mid-scale, 10 MS/s) | 1.0 | 0.732 | | | | met |
| cc2_phase_margin (deg) | 45 | 67.4 | 63.7 | 47.1 | 68.7 | met |
| inmirror_settling, own row (ns) | 35 | | 72.4 | 50.5 | | not met |
| inmirror_copy, own row (uA, worst of 8 samples) | 0.75 | 0.63 | | | | met |

The model, logic, flow and layout-rule rows have no bench yet. In that run the linearity bench stopped on a
time step in one tt sample and could not find the fine row's third threshold inside its window at ss_hot, and the
steps bench ran its Icarus image three times in one ngspice process, which d_cosim does not allow. Both benches
have been reworked since (a wider window with one retry, and one analysis with a pause), and their figures come
from the next whole run.

## Using it

Two commands on a fresh machine of this kind (the EDA tools and the IHP PDK installed, `PDK_ROOT` set):

| Command | What it does |
|---|---|
| `make` | builds pq_ctrl for Icarus and converts a 0 to 66 uA staircase at tt after start-up calibration, printing one line per conversion |
| `make test` | what CI runs: builds everything from source, runs the Tcl tests, runs `signoff run signoff/posquant.toml` whole and prints `signoff/pending` |

`.ci/run` installs the Debian packages the build uses (Tcl, tcllib, make) and then runs `make test`. The whole
run takes about 45 minutes on 8 cores, most of it in the steps and linearity benches, which is over the 30-minute aim.

The project needs the sign-off command `signoff`, which is installed on the machine and is not part of this
repository. Its last line is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every
failing item is listed in `signoff/pending`, with its measured figure and reason.

## Layout of the repository

| Path | Contents |
|---|---|
| `analog/` | one hand-written SPICE subcircuit per block (`pq_refbank.sp` is typed out by `tools/gen_refbank.tcl`) |
| `rtl/pq_ctrl.sv` | control logic: phases, encoders, DAC code, trim search |
| `benches/` | ngspice testbenches, one per group of rows |
| `tcl/` | DNL and INL measurement, static thresholds from slow ramps, the linearity and steps command benches and their ngspice driver, the gate-netlist converter |
| `tests/` | tcltest suite (DNL and INL, the steps bench's cases and code check) and its synthetic transition lists in `tests/cases/`, Icarus self-check of pq_ctrl |
| `signoff/` | sign-off configuration, the locked limits and the pending list |
| `doc/` | datasheet, block interfaces, design review and design failures |
