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

RESULTS_TABLE

## Using it

Two commands on a fresh machine of this kind (the EDA tools and the IHP PDK installed, `PDK_ROOT` set):

| Command | What it does |
|---|---|
| `make` | builds pq_ctrl for Icarus and converts a 0 to 66 uA staircase at tt after start-up calibration, printing one line per conversion |
| `make test` | what CI runs: builds everything from source, runs the Tcl tests, runs `signoff run signoff/posquant.toml` whole and prints `signoff/pending` |

`.ci/run` installs the Debian packages the build uses (Tcl, tcllib, make) and then runs `make test`.

The project needs the sign-off command `signoff`, which is installed on the machine and is not part of this
repository. Its last line is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every
failing item is listed in `signoff/pending`, with its measured figure and reason.

## Layout of the repository

| Path | Contents |
|---|---|
| `analog/` | one hand-written SPICE subcircuit per block (`pq_refbank.sp` is typed out by `tools/gen_refbank.tcl`) |
| `rtl/pq_ctrl.sv` | control logic: phases, encoders, DAC code, trim search |
| `benches/` | ngspice testbenches, one per group of rows |
| `tcl/` | DNL and INL measurement, the linearity command bench, the gate-netlist converter |
| `tests/` | tcltest suite and its synthetic transition lists in `tests/cases/`, Icarus self-check of pq_ctrl |
| `signoff/` | sign-off configuration, the locked limits and the pending list |
| `doc/` | datasheet, block interfaces, design review and design failures |
