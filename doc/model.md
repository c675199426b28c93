# Real-number model

The model in model/pq_adc_model.sv is the converter's analog part written as static linear equations around the same
pq_ctrl that the transistor level runs through d_cosim. The input mirror, the reference bank, the DAC and the residue
mirror are gains and offsets, and each of the six comparators is a trip point with hysteresis and a decision delay
that falls with the overdrive. All currents are in uA, positive in the directions of doc/interfaces.md:

```
mirror  = ICAL while CALSEL is high, IIN otherwise
copy_k  = copy_gain_ck * mirror + copy_bias_ck_ua                         k = 1, 2, 3
ORES    = copy_gain_res * mirror + copy_bias_res_ua
IDAC    = (dac_b3_ratio * B3 + B2) * (dac_unit_trim0_ua + dac_unit_per_trim_ua * trim)
net_ck  = ref_ck_ua - copy_k - cmp_offset_ck_ua                           coarse X node
net_fj  = rm_gain_fj * (ORES - IDAC) + rm_offset_fj_ua - ref_fj_ua - cmp_offset_fj_ua    fine X node
```

OUT goes high once the net current into X passes +cmp_hysteresis_ua / 2 and low once it passes -cmp_hysteresis_ua / 2,
t0 + q / |net| after the last change of the net current. The fine comparators take cmp_delay_t0_ns and
cmp_delay_q_ns_ua, and the coarse comparators take cmp_coarse_delay_t0_ns and cmp_coarse_delay_q_ns_ua. The model's
static transitions (`transition_ua(k)`) follow from these equations at the trim that its own calibration found, and
`gain_error_lsb()` is the full-code DAC current minus 48 uA, in LSB. The 35 parameters are read from
`+pq_params=FILE` as `name = value` lines, every name exactly once. A bench may set `dac_unit_trim0_ua` between resets
to try other DAC gains.

The rows have separate delays because the coarse row has its own sizing (pq_coarse_cmp) and decides more slowly than
pq_cmp. At the slow corners the comparator bench gives 12.7 to 12.8 ns for 2 uA past the trip point on the coarse X
nodes, against 7.6 to 8.2 ns for F1. The fine delay is fitted on F1 and used for F1 to F3, and the coarse delay is
fitted on C3, the slowest of its row, and used for C1 to C3.

## The model bench

The model bench (measure/model_bench.tcl, bench `model` in signoff/posquant.toml) runs at one corner in about two
CPU-minutes. It simulates the schematic blocks with the extracted core, nominal devices, in two ngspice processes.

The first process runs benches/linearity_static.sp, the converter with the DAC forced. It finds the trim by pq_ctrl's
own trial sequence (`pq_static::search`) and measures the 15 static transitions at that trim from slow ramps up and
down, as the linearity bench does.

The second process runs benches/model_fixture.sp. This is pq_analog's netlist with a 0 V ammeter on every current
between two blocks, so every block drives its real next stage. It gives the parameters as follows.

| Parameters | Measurement |
|---|---|
| copy gains and zero-input biases | least-squares line of OC1 to OC3 and ORES against the bench input over the operating points with CALSEL low: zero input, residues of 2 and 14 uA at every DAC code, and the B2 cell alone at a residue of 8 uA over the trim range |
| coarse and fine references | mean of RC1 to RC3 into the coarse X nodes and RF1 to RF3 out of the fine X nodes over the same points |
| ICAL | the ICAL pin current at one point with CALSEL high and the DAC at full code |
| DAC unit and B3 ratio | line of the B2 cell current into RES against the trim (codes 0, 8, 16, 24, 31 and the found one), and the B3 cells against it at DAC codes 2 and 3 |
| residue mirror gains and offsets | line of each fine copy into its fine X node against ORES minus IDAC |
| comparator offsets | mean of the net current into X at the rising and the falling trip of one ramp at DAC code 0, 0 to 53 uA and back, at 0.032 uA/ns within 3 uA of each trip |
| hysteresis | spread of F1's two trip points in a ramp at 0.002 uA/ns, 0.6 uA either side of its trip |
| fine decision delay | fit of t0 + q / overdrive to F1's delay for overdrives of about 0.6, 1.7 and 3.6 uA, each after 100 ns of a +66 uA overload that a bench source on XF1 steps off in 0.2 ns |
| coarse decision delay | the same fit to C3's delay with the DAC on DUMP, for overdrives of about 1.2, 2.2 and 4.2 uA, each after 100 ns in which a bench source on XC3 sinks enough to hold the node's net current at its value for 64 uA of input (about -16 uA) and then steps off in 0.2 ns |

Each operating point is taken from a fresh operating point and 60 ns of transient rather than from a staircase. When
the DAC leaves DUMP, the bank's IREF node is kicked and takes several hundred ns to settle again, and the DAC current
and the fine references move with it, by more than 1 uA at first for the DAC. A staircase would read them while they
recover. The bench does not print this recovery.

The bench writes the points, trips and delays as tables in its run folder (model_points.txt, model_trips.txt,
model_delays.txt for F1 and model_coarse_delays.txt for C3), and measure/pq_model.tcl turns them into
model_params.txt. It then compiles the model with pq_ctrl and model/pq_model_transfer_tb.sv in Icarus and runs it with
that file: reset, calibration, the 15 transitions, and a sweep from 0 to 66 uA in 0.01 uA steps at a 2 MHz clock. A
swept transition may lie off its static one by one step, half the hysteresis (on the side the comparator comes from)
and the overdrive that the comparator needs to decide in the time it gets, all referred to the input. At 2 MHz that is
about 0.05 uA. The bench exits with 1 when a simulation, a measurement, the fit or Icarus fails.

| Row | Figure | Limit | Kind |
|---|---|---|---|
| model_agreement | `model.transition_error_lsb`, the largest difference between the model's transitions and the transistors', in LSB | 0.25 LSB at tt | locked |
| model_dnl | `model.dnl_lsb`, the DNL of the model's own transitions (endpoint fit) | 0.5 LSB at tt | own |
| model_sweep | `model.sweep_disagreements`, swept transitions further off than the bound above | 0 at tt | own |

The planted fault tests/faults/refbank_fine_unit_short.patch gives the third fine reference the unit count of the
second in generate/gen_refbank.tcl and in the netlist typed out from it, so RF3 sinks 16 uA. With it the model's
transitions 4n + 3 fall on 4n + 2, and model_dnl reads 1.097 LSB, against 0.090 LSB on the clean copy (both by
`signoff sim signoff/posquant.toml model --corner tt` at commit 19ea392, the fault applied to a scratch copy).
model_agreement still holds with the fault (0.064 LSB), because the model measures the same bank as the transistors.

## Figures at tt

From the model bench at tt (`signoff sim signoff/posquant.toml model --corner tt` at commit e33234f, schematic blocks,
extracted core, nominal devices). Both calibrations found trim 12, and the model's gain error after trim is 0.029 LSB.
The two coarse delay parameters are newer than that run and come from the same bench at commit e0c7ea5,
which gave every other value in this section unchanged. C3 decided in 10.83, 9.84 and 8.59 ns at 1.22, 2.22 and
4.22 uA, and F1 in 6.89, 6.79 and 6.62 ns at 0.62, 1.73 and 3.61 uA.

| Parameter | Value | Parameter | Value | Parameter | Value |
|---|---|---|---|---|---|
| copy_gain_c1 | 0.99818 | ref_c1_ua | 24.0516 | rm_gain_f1 | 0.97304 |
| copy_gain_c2 | 0.99854 | ref_c2_ua | 40.0842 | rm_gain_f2 | 0.97626 |
| copy_gain_c3 | 0.99915 | ref_c3_ua | 56.1145 | rm_gain_f3 | 0.98039 |
| copy_gain_res | 0.99710 | ref_f1_ua | 12.0184 | rm_offset_f1_ua | 0.3538 |
| copy_bias_c1_ua | 8.0822 | ref_f2_ua | 16.0209 | rm_offset_f2_ua | 0.3365 |
| copy_bias_c2_ua | 8.0815 | ref_f3_ua | 20.0224 | rm_offset_f3_ua | 0.2998 |
| copy_bias_c3_ua | 8.0776 | ical_ua | 52.3211 | cmp_offset_c1_ua | 0.1303 |
| copy_bias_res_ua | 8.1077 | dac_unit_trim0_ua | 14.2066 | cmp_offset_c2_ua | 0.1308 |
| cmp_hysteresis_ua | 0.0788 | dac_unit_per_trim_ua | 0.15252 | cmp_offset_c3_ua | 0.1291 |
| cmp_delay_t0_ns | 6.621 | dac_b3_ratio | 2.00029 | cmp_offset_f1_ua | 0.0922 |
| cmp_delay_q_ns_ua | 0.1749 | | | cmp_offset_f2_ua | 0.0877 |
| cmp_coarse_delay_t0_ns | 7.887 | | | cmp_offset_f3_ua | 0.0852 |
| cmp_coarse_delay_q_ns_ua | 3.718 | | | | |

| Transition | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 | 9 | 10 | 11 | 12 | 13 | 14 | 15 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| model (uA) | 3.986 | 8.071 | 12.131 | 15.868 | 20.070 | 24.155 | 28.215 | 31.919 | 36.158 | 40.243 | 44.303 | 47.949 | 52.241 | 56.326 | 60.386 |
| transistors (uA) | 4.036 | 8.122 | 12.222 | 15.880 | 20.066 | 24.158 | 28.293 | 31.943 | 36.043 | 40.184 | 44.406 | 47.989 | 51.999 | 56.252 | 60.608 |
| error (LSB) | -0.012 | -0.013 | -0.023 | -0.003 | 0.001 | -0.001 | -0.019 | -0.006 | 0.029 | 0.015 | -0.026 | -0.010 | 0.061 | 0.019 | -0.055 |

transition_error_lsb is 0.061 LSB (transition 13). The model's DNL is 0.095 LSB and its INL 0.087 LSB, against 0.113
and 0.131 LSB for the transistors' transitions. No swept transition disagrees. The largest fit residual is that of
ORES (0.23 uA), whose copy is not quite linear over the whole input range even at tt.

## Other corners and records

The locked row compares the model with the transistors at tt only, but the bench runs at any corner, and
doc/model_transfer.md records it at all four together with the model's transfer over 10,001 inputs at 20 MHz. The
runs of `make model-transfer` at commit e63cb84 gave these comparisons.

| Corner | Model trim | Transistor trim | Model against transistors (LSB) | Model DNL (LSB) | Transistor DNL (LSB) |
|---|---|---|---|---|---|
| tt | 12 | 12 | 0.0608 | 0.0902 | 0.0927 |
| ss_hot | 9 | 13 | 1.7171 | 0.3095 | 1.3215 |
| ss_cold | 18 | 19 | 0.2618 | 0.2057 | 0.3321 |
| ff_cold | 7 | 8 | 0.1090 | 0.1519 | 0.1569 |

Away from tt the straight line for ORES is the weak part of the model. At ss_hot RES sits low, so the residue copy
runs several uA low at high inputs (R14 in doc/design_review.rst). A line through all the operating points misses
that curve, the model calibrates four codes below the transistors and its transitions lie up to 1.7 LSB from theirs.
The model is therefore not a stand-in for the transistors at ss_hot until the residue node is mended. At ss_cold the
same effect is smaller and just misses 0.25 LSB.

doc/model_calibration.md records the model's start-up search over the DAC unit current at trim 0, from 10 to 18 uA,
with the other tt parameters. CAL_FAIL stays low from 11.4 to 15.8 uA, where the gain error after trim is at most
0.075 LSB, and the search always ends after 12 conversions.
