# Posquant datasheet

Posquant is a 4-bit two-step current-mode flash ADC for IHP SG13G2, built from sg13_lv devices at 1.2 V. It takes a
unidirectional detector current of 0 to 64 uA (4 uA LSB) and gives a 4-bit code every two clock periods, which is
10 MS/s from a 20 MHz clock. It is meant for the gain-control loop of a low-power receiver, where a missing or
reversed code would make the loop hunt, so the design is built around monotonic codes. A start-up search trims the
residue DAC against the fine thresholds, which keeps the codes monotonic across the coarse boundaries.

## Pins

| Pin | Direction | Description |
|---|---|---|
| VDD, VSS | supply | 1.08 to 1.32 V |
| IIN | current input | detector current, 0 to 64 uA into the pin (up to 70 uA is tolerated), pin at 0.26 to 0.8 V. The figures hold for a detector source of 0.5 pF and 20 Mohm at the pin, and more capacitance slows the input mirror's settling |
| IREF | current input | 16 uA reference into the pin |
| CLK | input | 20 MHz clock, two periods a conversion |
| RST_N | input | active-low reset, asserted asynchronously, released away from CLK edges |
| D3..D0 | output | code, updated at the falling CLK edge that ends the fine phase |
| VALID | output | high once D3..D0 carry conversions, after calibration |
| SOC | output | high for the first half of each conversion, IIN may move at its rising edge |
| CAL_DONE | output | rises when the start-up search has ended |
| CAL_FAIL | output | high if the search ended at trim code 0 or 31 |

## Operation

The input mirror copies IIN to the three coarse comparators, which compare it with 16, 32 and 48 uA, and to the
residue node. Once the coarse row has decided, the DAC subtracts 16 uA for every coarse step at the residue node,
and the residue mirror copies what is left to the fine comparators at 4, 8 and 12 uA. Every comparator is the
CC-II current comparator with positive feedback. The coarse row has its own sizing of it (pq_coarse_cmp), because
each coarse X node also carries a reference stack of the bank and a cascode copy of the input mirror, about 0.3 pF
in all. The control logic registers both rows, encodes the two
thermometer codes into D3..D0 and steers the DAC.

A conversion takes four 25 ns phases.

| Phase | CLK | What happens |
|---|---|---|
| 1 acquire | first high | SOC is high and IIN may move. The input mirror settles and the coarse row starts to decide, with the DAC on its dump node |
| 2 coarse | first low | The coarse row completes its decision. The rising edge that ends the phase registers it and sets the DAC code |
| 3 fine | second high | The DAC steers its cells into the residue node, the residue settles and the fine row decides |
| 4 output | second low | The falling edge that starts the phase registers the fine row and updates D3..D0 and VALID. The DAC returns to dump and the comparators recover |

A code is therefore available 75 ns after the SOC edge of its conversion and stays until the next update 100 ns
later. The input should be stable from the SOC edge to the end of phase 2, since the input mirror and the coarse
decision share those 50 ns.

## Calibration

The DAC's unit current sets where the fine transitions of the upper segments fall, so it is trimmed at start-up.
After RST_N is released, CALSEL switches the input mirror from IIN to ICAL, which is 48 uA plus the 4 uA fine
threshold plus half a trim step (52.24 uA). The DAC is held at full code, so the residue is ICAL minus three DAC
units and the first fine comparator reads its sign. A binary search of five bits then sets the unit current from
84 % to 115 % of nominal in 1 % steps, MSB first, with two conversions per bit. It takes 11 conversions after one
settling conversion. The first conversion after CALSEL falls is dropped, and CAL_DONE rises. VALID stays low, and
IIN is ignored, until then. CAL_FAIL rises when the search ends at code 0 or 31, which means that the DAC gain
lies at or beyond the end of the trim range.

## Integration

- RST_N must stay low for at least 2.2 us after VDD and IREF are valid. The reference bank has large matched
  gates and needs that long to settle, and a search started earlier ends at a wrong trim code.
- IREF must be a 16 uA current into the pin. Every reference, the DAC's unit current and every bias are mirrors
  of it, so its error is a gain error of the whole converter.
- IIN sources current into the pin, which sits at 0.26 to 0.8 V over the corners. Inputs above 64 uA read code 15,
  and up to 70 uA are tolerated. At the slow corners the input mirror's tail after a 70 uA conversion can still move
  the next code just below 16 uA (the wrong codes at 10 MS/s below).
- The supply current at tt and mid-scale input is 618 uA at 1.2 V, plus the 16 uA of IREF (0.761 mW in all).

## Performance

Each figure below comes from the whole sign-off run named beside it, on a clean clone (`.ci/run`). "Extracted
core" means that the converter ran with the drawn subtraction core from its layout and the other blocks from their
schematics with junction areas and estimated wire loads. "Schematic" means that the bench holds only schematic
blocks. The model rows run the real-number model with parameters from block simulations at the same corner.

The figures are those of the whole sign-off run of commit 9fa148e, which the run of 9d67454 repeated for every row, unless
the row names another run. Samples are
mismatch samples with fixed seeds. The limits are the specification's.

| Parameter | Limit | tt | ss_hot | ss_cold | ff_cold | View |
|---|---|---|---|---|---|---|
| Resolution, LSB | | 4 bits, 4 uA | | | | |
| Conversion rate | | 10 MS/s from 20 MHz | | | | |
| Ramp 0 to 66 uA, code faults at tt | 0 | 0 | | | | extracted core |
| Ramp 0 to 66 uA, code faults | 0 | 0 | 2 | 0 | 0 | extracted core |
| DNL after calibration, worst of 8 samples (LSB) | 0.5 | 0.40 | 1.53 | 0.507 | 0.65 | extracted core |
| INL after calibration, worst of 8 samples (LSB) | 0.6 | 0.39 | 1.62 | 0.55 | 0.69 | extracted core |
| DNL before trim, worst of 8 samples (LSB), printed | | 0.71 | 1.85 | 0.70 | 0.98 | extracted core |
| DNL before trim at tt, stretch (LSB) | 0.5 | 0.71 | | | | extracted core |
| Wrong codes at 10 MS/s, cases 2 uA beside each static threshold and full-scale steps | 0 | 1 | 4 | 2 | 0 | extracted core |
| Wrong codes at 20 MS/s, stretch | 0 | 66 | | | | extracted core |
| Comparator decision on the converter's X nodes, 2 uA after the worst overload (ns) | 15 | | 12.74 | 12.77 | | extracted core |
| Coarse comparator decision in the drawn core (ns), signoff/pq_core.toml | 15 | | 13.86 | 13.84 | | extracted (Magic) |
| Residue settling to 1 uA (ns) | 10 | | 15.1 | 30.8 | | extracted core |
| Calibration (conversions) | 32 | 12 | 12 | 12 | 12 | extracted core |
| DAC gain error after trim (LSB) | 0.25 | 0.011 | 0.64 | 0.27 | 0.33 | extracted core |
| Power, mid-scale input, IREF included (mW) | 1.0 | 0.761 | | | | extracted core |
| Smallest phase margin of any feedback loop, each comparator at its threshold (deg) | 45 | 55.9 | 55.8 | 46.95 | 56.3 | schematic |
| Model transitions against the transistors' (LSB) | 0.25 | 0.061 | | | | model and extracted core |
| Logic bench, failed checks | 0 | 0 | | | | RTL and model |
| Unknown outputs after reset | 0 | 0 | | | | RTL and gates |
| Setup slack of the routed logic, slow and fast Liberty (ns) | 0 | 0.094 | | | | routed logic |
| Hold slack of the routed logic, slow and fast Liberty (ns) | 0 | 0.189 | | | | routed logic |
| Routing and DRC violations of the routed logic | 0 | 0 | | | | routed logic |
| N+ farther than 20 um from a substrate tie (LU.b) | 0 | 0 | | | | layout |
| Spaces beside wide metal below the kit's rule | 0 | 0 | | | | layout |

The phase margin is taken with each comparator at its threshold. Off balance, with a comparator's input decided,
the stability bench gives 45.8 to 46.1 degrees at ss_cold for the fine comparators 2 uA below their thresholds
and 57.7 degrees for coarse comparator 1 with 64 uA in, the smallest of the four corners. Coarse comparator 3 with
0 uA in keeps 132 degrees at ss_cold and 110 degrees at ff_cold (the same bench with that case added, on a copy of
commit e33234f, outside the sign-off run).

The rows below are the project's own, set to hold the blocks to their budgets in the plan.

| Parameter | Limit | tt | ss_hot | ss_cold | ff_cold | View |
|---|---|---|---|---|---|---|
| Input mirror copies within 1 uA after the worst step (ns) | 35 | | 60.9 | 42.7 | | schematic |
| Input mirror copy error at 48 uA, worst of 8 samples (uA) | 0.75 | 0.61 | | | | schematic |
| Residue copy against the coarse copy at 52 and 60 uA (uA) | 0.25 | 0.21 | 4.65 | 1.66 | 1.01 | extracted core |
| Residue node against the coarse X node (mV) | 50 | 63 | 217 | 231 | 308 | extracted core |
| Residue mirror copy error, worst of 8 samples (uA) | 0.36 | 0.44 | | | | schematic |
| Coarse comparators on the converter's X nodes, 2 uA past the trip point after 64, 70 and 0 uA (ns) | 15 | | 12.74 | 12.77 | | extracted core |
| Unknown logic levels at the bridges (samples) | 0 | 0 | 0 | 0 | 0 | schematic |
| Wrong trim or code through the bridges | 0 | 0 | 0 | 0 | 0 | schematic |
| DNL of the model's own transitions (LSB) | 0.5 | 0.095 | | | | model |
| Model transitions that its own conversions place off | 0 | 0 | | | | model |

Where a row is not met, the README and signoff/pending give the cause and the attempts made. In short, the residue
node is a plain PMOS diode, which sits 150 to 330 mV away from the coarse X nodes at the slow and fast corners, so
the residue copy loses its cascode headroom and runs 4.5 uA low at 60 uA in at ss_hot. That sets the DAC trim and
the upper fine transitions off, which costs codes 11 and 15 at ss_hot. There the DNL also leaves some transitions
closer together than the 2 uA of the cases at speed, which then read the neighbouring code.

## Noise

The input-referred current noise of the input mirror, the reference bank and a comparator's front end is an
estimate from a small-signal `.noise` analysis (benches/noise.sp) with each comparator on its threshold, where its
gain is largest. ngspice has no periodic noise analysis, so the clocked operation and the positive feedback's
regeneration are not in it. Over 1 kHz to 50 MHz, the bandwidth of a 10 ns decision, it gives a coarse comparator on the input mirror 60 nA rms at tt (53 to 76 nA over the four corners, 4.1 pA/sqrt(Hz) at 1 MHz), and a fine comparator on the residue mirror 164 nA rms at tt (`signoff sim signoff/posquant.toml noise` at commit e33234f, schematic). At ss_hot and ss_cold the fine comparator's Z node sits at 0.90 and 1.04 V in that analysis, away from its trip point, so the fine figures there (255 and 114 nA) are less trustworthy. That is
far below the 0.4 uA of mismatch that the accuracy budget allows, so noise is not a limit of this converter.

## Plots

The transfer curve is the ramp bench at tt in the run of commit b7adad2 (extracted core, the same circuits as
d993078): every conversion of a 0 to 66 uA staircase in 1 uA steps after start-up calibration.

![transfer curve](plots/ramp_tt.png)

DNL and INL at the worst corner, ss_hot, mismatch sample 7 of the linearity bench in the run of commit b7adad2, at the
trim code that the start-up sequence finds. The thresholds are the means of the trip points of one slow up-and-down
ramp per DAC code. The missing code 11 is the residue copy's level error.

![DNL and INL at ss_hot](plots/dnl_ss_hot.png)

Codes at speed beside transitions 3 and 4 at tt, from the steps bench (`signoff sim signoff/posquant.toml steps
--corner tt --at fclk_mhz=20` at commit 2411586, extracted core). Each case
lies 2 uA from a static threshold and follows a conversion at 0 or at 70 uA.

![codes at speed](plots/steps_tt.png)

The drawn subtraction core: the coarse comparators in a row, the DAC's units and trim segments in a common-centroid
array with dummies, and the substrate ties around them.

![pq_core layout](plots/pq_core_layout.png)

The plots are written by `make plots` (generate/plots.tcl) from a whole run's folders, and the layout plot by
generate/pq_core_layout.py.
