# Design failures

Each entry gives what failed, its cause and the fix. Figures name the run that showed them.

## Residue settling with the input mirror's bias alone

A first residue mirror (plain PMOS diode and three copies, 6u/1u each) settled to 1 uA in 11.4 ns at tt for a
50 uA input at code 12, against the 10 ns limit, and its RES node sat at 0.72 V, which left the DAC cells 0.36 V
at 1.08 V. The cause was the diode's low gm at a final current of 6 uA (residue plus the 4 uA bias) and the large
gate load. The copies were narrowed to 4u/1u and an 8 uA local standing current was added, drawn from RES and
taken off every copy again by matched long NMOS sinks. The same case then settled in 7.3 ns at tt with RES at
0.56 V (transistor-level design deck of the DAC and residue mirror with stand-in loads, not yet a sign-off bench).

## Input mirror copies low at ss_hot

The copies were 0.5 to 1.7 uA low at ss_hot, because the diode-side cascode drain followed the gate up to 0.9 V
while the copies sat at 0.4 to 0.5 V, and the near-triode bottom devices left the cascodes little output
resistance. An extra diode-side cascode on VNX now holds that drain near 0.5 V (inmirror bench, all four corners).

## Input mirror overshoot on a 0 to 50 uA step

The step overshot by 3 uA with a 110 ns tail at tt. The copy cascode sources swung about 0.2 V and kicked VNC
through large cascode gates into a 4 uA bias diode. The cascodes were cut to 24/1, the VNC and VNX biases raised
to 8 uA and decoupled with MOS capacitors (inmirror bench at tt).

## PMOS references disturbed by switching ICAL

Every PMOS reference was 2.5 % high for over 400 ns after CALSEL switched, because turning ICAL on and off by its
cascode gate dumped charge onto the shared PMOS master gate. ICAL now stays on and is steered between its pin
and a dump diode (inmirror bench at tt).

## Half trim step off over corners

The 0.24 uA half step came out 0.15 to 0.35 uA, because seventeen units in series ran at another current
density than their cascode. A local mirror of seventeen equal diode stacks sharing 4 uA, with an eighteenth
copying one share, gives 0.21 to 0.23 uA over the corners (inmirror bench, four corners).

## ICAL copy low at ss_hot

The ICAL copy was 1 to 3.8 uA low at ss_hot. The ICAL pin rose to about 0.77 V and the bank's PMOS cascode ran
out of headroom. Wider mirror bottoms (8/3) lower the gate voltage and the steering switches were made four
times wider (inmirror bench at ss_hot).

## NMOS references 1 % high

The fine references were 1 % high because 16/1 cascodes had too little output resistance with the master drain
at 0.36 V and the outputs at 0.5 V. The cascodes are now 48/1 (inmirror bench at tt).

## Input mirror slow after a step to zero

After a 52 to 0 uA step the copies need 51 to 73 ns to come within 1 uA (35 ns limit), and the other steps 26 to
45 ns at ss_hot. The tail is the diode's gm at its final 4 uA discharging the gate node, on which the detector's
0.5 pF also sits. Not fixed yet. The candidates are a larger standing current with matched sources returning it
at each copy, or an input buffer that isolates the detector's capacitance, which did not fit in 1.08 V as tried.

## Control logic: reset and the x check

A reset held from time zero gives Icarus no event, so the asynchronous-reset flops stayed x until the first clock
edge. Every bench keeps RST_N low across at least one CLK edge. Icarus's `$isunknown` on a concatenation returned 1
for known values, so the self-check uses a reduction XOR compared with x instead.

## B3 reaches the DAC 1.3 ns after the clock edge in the d_cosim view

The d_cosim view stacks the slow-Liberty receiver, flop and gate delays at every corner, which gives 1.29 to 1.34 ns
from the clock edge to B3 (bridge deck, four corners), over the 1 ns allowed for logic in phase 3. The gate view
measures 0.43 ns at tt and 0.51 ns at ss_cold. The pessimistic delays are kept in the converter benches.

## Calibration ran before the bias network had settled

With RST_N released 210 ns after the supply ramp, the start-up search ended at trim 1 (gain error 1.39 LSB,
calibration bench at tt) while the static trial sequence of the linearity bench found 13. The reference bank's
gate nodes carry about 19 pF (NMOS) and 44 pF (PMOS) of matched unit devices, so IREF, the PMOS master gate and the
input mirror's cascode biases took about 1.4 us to settle, and during calibration ORES sank too little and RES sat
at VDD. RST_N must now be held low for 2.2 us after the supply and IREF are valid. The search then ends at trim 13
with a gain error of 0.018 LSB (calibration bench at tt).

## Comparator output stage and overload recovery

The first class-AB output stage could not sink 66 uA: with the drive on the PMOS gate alone, the floating battery
held the NMOS gate at VDD minus the battery once the PMOS gate reached VDD, and X rose to 1.6 V. A relief PMOS that
conducts within about 0.1 V of VDD and a wider NMOS output fixed it. Driving both output gates instead collapsed the
battery through the channel-length mismatch of the drive currents, so only the PMOS gate is driven and the NMOS gate
follows through the battery resistor and a 54 fF capacitor. The degenerated input pair delivered too little current
to recover from overload (30 to 45 ns), so two slew-boost NMOS devices, off near balance, were added between X and
the PMOS gate (comparator bench, four corners).

## Comparator phase margin and threshold

A 4u/2u PMOS mirror load put a pole near 18 MHz and left 32 degrees of phase margin. It was shrunk, and a 200 kohm
resistor in series with the Miller capacitor raised the ss_cold margin from 35 to 47 degrees and cut the ss_cold
decision from 14.8 to 10.5 ns (stability and comparator benches). At ff_cold the first inverter drew 30 uA near the
threshold and moved the threshold by -0.38 uA, so it was made longer and NMOS-heavy, and X at ss_hot was brought
back from 0.606 V by a shorter Y diode and half the feedback current.

## Coarse decision on the converter's X node

On the X nodes of the converter the coarse comparators decided a 2 uA overdrive in 19.6 to 21.2 ns at ss_hot and
17.8 to 19.4 ns at ss_cold (coarse_load bench on d0aedf3, extracted core), against 15 ns, while the comparator and
core benches gave 8.3 and 12.8 ns. Those benches fed X from an ideal source with 100 fF beside it. The real node
carries the bank's coarse reference (up to 14 self-cascode stacks) and the input mirror's cascode copy, about
0.3 pF above 10 MHz, and the reference leaves saturation near 0.8 V at ss_hot. When a sourcing overload reversed,
X rose to that edge and stalled 0.3 V above Y, the slew boost MSU stayed off, and the degenerated pair (370 kohm)
turned GP round with under 2 uA. After a sinking overload X sat near 0.9 V, because MN10 could not take 48 uA with
GN held 0.45 V below GP, and there the reference's long bottom devices run in triode and load X with their channel
charge.

Two other fixes were tried on a design deck with the real bank and mirror. A PMOS from X to GP, gated by GN,
sped up the reversal (13 to 20 ns) but kept GP high after a sinking overload (28 to 47 ns the other way) and gave the
loop a second operating point, so it was dropped. Lighter cascodes in the bank's coarse stacks cut their drain
capacitance by a quarter but moved the coarse references by 1 to 3 %.

The fix is a coarse-row sizing of the same comparator, pq_coarse_cmp. The pair's degeneration is 46 kohm with
5.4 uA tails, which gives GP 4 to 6 uA at the stall, and MN10 and its Z copy are twice as wide, so that a sinking
overload no longer lifts X into the reference's triode region. The heavy node then needs more of the output pair,
so the class-AB standing current is 1.5 times that of pq_cmp (1.6 against 1.06 uA per output device at tt) and
the Miller capacitor is 240 fF. RZ is 33 kohm, below 1/Gm of the pair. With 67 kohm, the loop with C1's input
decided (64 uA in) kept only 30 degrees at ss_cold, because past the zero the loop gain levels out at Gm times RZ,
and off balance the output pair's gain keeps that above 0 dB.

A first form of this sizing had 390 kohm in the replica and battery, 2.3 uA per output device. It decided in 11.6
and 11.9 ns, but the threshold offset scales with that current. Over 32 stand-alone samples (slow ramps) its
threshold sigma was 0.35 uA at tt against 0.21 uA for pq_cmp, and its static current 25.8 uA against the 25 uA
budget. In its whole run (30be621, clean clone) INL reached 0.75 LSB at ff_cold and DNL 0.53 LSB at ss_cold. With
590 kohm, as in pq_cmp, the sigma is 0.23 uA at tt (0.23, 0.16 and 0.34 uA at ss_hot, ss_cold and ff_cold), the
static current 22.7 uA, and the decision 12.7 and 12.8 ns on the converter's X nodes (comparator bench, extracted
core, before the whole run).

The first cut changed pq_cmp for all six comparators, with twice the standing current and 120 fF. It decided in
10.7 and 11.1 ns, but in the whole run of e75705f (clean clone) the fine row lost codes at tt (three wrong codes at
10 MS/s, DNL 0.91 LSB in one sample against 0.37 before), the model bench stopped on its time step, and the run
took 268 CPU-minutes. In 8 mismatch samples at tt its standing current spread from 20 to 36 uA and one threshold
lay outside 0.5 uA. The fine row's X node is light, and the fine comparators met their decision time as they were,
so they keep pq_cmp unchanged.

## Corner figures after the coarse row's own sizing

In the whole run of e33234f three corner figures that the runs of 7325f44 and d993078 had met moved past their
limits: DNL 0.507 LSB at ss_cold (0.4998 before), INL 0.69 LSB at ff_cold (0.59) and one wrong code at 10 MS/s at
tt. The comparator sizing does not move them on nominal devices. The linearity bench without mismatch, run on
9fa148e and on d0aedf3 (pq_cmp on the coarse row), gives -0.31, -0.26 and -0.34 LSB against -0.30, -0.25 and
-0.33 LSB at the three coarse boundaries at ss_cold, and 0.17, 0.09 and -0.09 against 0.16, 0.08 and -0.08 LSB at
ff_cold. A ramp four times slower moves the ss_cold figures by 0.04 LSB at most. At ss_cold the nominal circuit
already sits 0.34 LSB from zero at a coarse boundary, because the residue copy runs low with RES 231 mV from the X
level (R14), so a mismatch sample has 0.16 LSB left. The new netlist draws other samples, and one of them used it up.

The comparators' own spread is well above the plan's 0.15 uA, most of all at ff_cold. Over 16 stand-alone samples
(two 3 uA ramps at 2 uA/us, seeds 1 to 4, four instances each) the threshold sigma is 0.45 uA for pq_cmp and
0.32 uA for pq_coarse_cmp, whose 16th sample tripped only on a wider ramp, at -2.2 uA. At ss_cold the same measure
gives 0.23 and 0.15 uA. Across the corners the spread moves with the output pair's standing current, which runs
in weak inversion and rises from 1.64 uA per device at tt to 2.38 uA at ff_cold in pq_coarse_cmp (1.06 and
1.51 uA in pq_cmp), while it falls to 0.57 uA at ss_cold. The -2.2 uA sample draws 40 uA of static current, and at its trip its output pair stands at 7.3 uA per device against 1.35 uA in a neighbouring
sample, because its battery sink MNS carries 16 % less than the replica. Source degeneration of the replica and
the battery sink (120 kohm under MNR and MNS, XRR shortened to keep the replica current) was tried on stand-alone
decks. Over 32 samples (6 uA ramps at 4 uA/us) it cut the spread of the static current from 3.2 to 1.1 uA at tt and from 8.7 to 2.9 uA at
ff_cold, but the threshold sigma stayed at 0.41 uA at tt (0.39 uA without it) and was 0.70 uA at ff_cold (0.57 uA),
so the battery does not set the offset. What is left is the mismatch between the output devices and their Z
copies times the standing current, about 0.3 uA at tt by hand from the kit's mismatch coefficients. The
degeneration was not taken. pq_cmp has the same output stage at two thirds of the standing current.

The wrong code at tt (58.25 uA after 0 uA, nominal devices) is R36. A replay of that conversion on 9fa148e reads
13, as a replay on d0aedf3 did. After the 0 uA conversion the DAC steps from 0 to 48 uA at the start of the fine
phase, and XF2, which sat at 0.71 V while F2 sank 50 uA, swings through the Y level to 0.40 V. F2 turns low 12 ns after the
step and has not come back when the fine edge registers it, while XF2 climbs back at 8 mV/ns, so the residue is
above F2's threshold again by then.

inmirror_settling moved from 54.1 to 60.9 ns at ss_hot, although the mirror did not change. With pq_cmp on the coarse
row, the step from 52 to 0 uA lifted the coarse X nodes to 0.92 V, the third coarse reference lost up to half its
current for about 40 ns, and the bank's standing-bias output to the mirror fell from 8.0 to 7.3 uA with it. That
dip pulled the diode node down faster and let the copies undershoot by 0.1 uA. pq_coarse_cmp holds X below 0.82 V,
the bias dips no lower than 7.85 uA, and the bench now times the plain diode's own tail (scratch reruns of the
inmirror bench at ss_hot on 9fa148e and d0aedf3).

## Power bench stopped on its time step

With the coarse row's own sizing, the power bench at tt stopped at 3.91 us, inside its measuring window, with the
time step collapsed at the third fine comparator's output (whole run of e33234f, clean clone). A 1e-11 gmin and a
finer print step stopped in the same way, at 3.91 and 4.13 us. A 1 Tohm shunt on every node, as the static deck
already has, let it run through and gave 0.761 mW (power bench alone on a copy of e33234f). A 0.2 and a 0.3 ns
step limit were not run to the end.

## Wide single-finger PMOS devices in the kit's model

The sg13_lv_pmos model loses current per um above about 16 um in one finger: at the same bias, 2.5 uA/um at
16 um falls to 0.83 uA/um at 32 um, while 32 um in four fingers gives 2.6 uA/um (operating-point deck at tt). The
reference bank's 32 um PMOS cascodes and the 16 um selector switches were single fingers. They are now drawn as
fingers of 8 um, as a layout would have them, and every PMOS in the design stays at 16 um per finger or less.

## Input mirror settling, second attempt

A standing current of about 23 uA was added under each cascode of the diode and the four copies, from matched
PMOS sources, so the diode never runs below about 27 uA. The worst step then settled in 26 to 34 ns at the slow
corners (from 51 to 73 ns), but the copy sigma rose from about 0.29 to 0.355 uA and the largest copy error over
8 samples at tt reached 0.86 uA (own limit 0.75 uA), and the block drew another 130 uA. The change was not taken.
With one shared gate node, the copy error sets an upper bound on the diode's slope at high current and the
settling sets a lower bound at low current, with the detector's 0.5 pF on the same node. The next attempt is to
take the copies' gate line off the input node with a flipped-voltage-follower diode, which adds a feedback loop
and needs its own review.

## Missing codes and calibration error at the slow and fast corners

The whole sign-off run on the schematic gave no code faults in the ramp at tt, ss_cold and ff_cold, but at ss_hot
codes 11 and 15 were missing: the fine row read F3 low for residues up to 15 uA, against its 12 uA threshold. The
calibration bench gave a full-code DAC current of 48.07 uA at tt (0.018 LSB) but 44.84 uA at ss_hot (0.79 LSB),
49.93 uA at ff_cold (0.48 LSB) and 46.62 uA at ss_cold (0.34 LSB), with the search ending at trim 13, 10 and 20.
The cause is not isolated yet. Two candidates are open: the DAC cells lose headroom while steered to DUMP, whose
NMOS diode sits higher at ss_hot than RES does, so the cell current differs between the two outputs; and the residue
copies run at a lower source-drain voltage than the diode at 1.08 V, which lowers the residue gain. The next step
is a DUMP node held at the RES level and the copies' drain voltage matched to the diode.

## Steps bench: d_cosim runs once per process

The first steps bench ran a short analysis to read the clock, then the sweep, then the cases, each a new
transient. d_cosim's Icarus image can run only once in an ngspice process ("This VVP simulation has already run"),
so the logic sat idle after the first analysis and the bench gave no conversions (whole sign-off run, every
corner). A second version paused one transient after the sweep and resumed it with the cases, and missed codes
at 40 MHz for reasons that were not analysed. The bench is now a Tcl command bench of three ngspice processes: the
converter calibrates itself, the static deck measures the thresholds at the trim it found, and a second converter
run repeats the calibration (the trim must agree) and converts the cases placed from those thresholds.

An interactive `save i(Vin)` saves no branch current, so every later measure of i(Vin) failed. The bench saves
`vin#branch`, which `i(Vin)` then finds.

## Static thresholds beyond the ramp window at ss_hot

At ss_hot the fine comparator F3 at DAC code 3 (transition 15, ideally 60 uA) did not trip on the ramp from 44 to
66 uA, and on a retry from 40 to 70 uA it tripped only after the top of the ramp (steps bench, `signoff sim` at
ss_hot). With mismatch the same transition went past 74 uA (linearity bench, ss_hot sample 2 of the whole run of
commit b9f4bec), and transition 11 (F3 at DAC code 2) left its window too. The trip points lie near 70 uA going
up and 65 uA going down at ss_hot without mismatch, which is the residue copy running low at high input (R14), not
a bench fault. A ramp that misses a trip point now runs again with its window 8 uA wider on each side, up to
twice, and the window that worked is kept for the next trim of the same sample. The bench then reports the
threshold, 1.1 to 1.6 LSB of DNL after calibration, instead of no value.

## Operating point of the static deck at ff_cold

In the whole run of commit b9f4bec two ff_cold samples of the linearity bench stopped with "Transient op failed,
timestep too small, trouble with node iref" on the operating point after an alterparam and reset. gmin,
source-stepping and noopiter settings did not help when the failing run was repeated on its own, and a 1 Tohm shunt
on every node (`.options rshunt=1e12`) helped one of them. In the run of commit 9c60102, with the shunt, four
ff_cold samples and one tt sample still stopped the same way. The static deck's operating point never converges by
plain Newton iteration from scratch here and always ends in gmin stepping, so it depends on where each attempt
starts. The benches now set the deck's sources with alter instead of alterparam and reset, so the circuit is
loaded once per sample, and a ramp whose operating point fails runs again after a reload, which starts the next
operating point afresh. Dropping the reloads and the plain Newton iterations that always failed (noopiter) also
shortens every ramp.

## Power bench on a time step without the input mirror's 1 ohm resistor

Wiring pq_inmirror's bias port straight to its diode node, in place of the 1 ohm resistor between them, stopped
the power bench at tt with "Timestep too small" at 4.13 us, at an inner node of the fine comparator F1 (whole run
of commit b9f4bec, and again on its own). Putting the resistor back let the power bench run, but in the next whole
run (commit 9c60102) the static deck's operating point failed in more samples, and a 1 ohm branch among
megohm-level nodes is a poor conditioning of the matrix anyway. The port is wired straight again, and the power
bench runs with a 1 ns maximum step instead of 0.5 ns. It gives 0.732 mW, the same as before (`signoff sim` at tt).


## Slow coarse comparators on the first drawn core

The first extraction of the drawn core decided in 51 ns at ss_hot, against 8.6 ns on the schematic (core bench,
`signoff run signoff/pq_core.toml`). Every net ran to a trunk zone at the side of its block, and the resistor row
sat between the NMOS and PMOS rows, so the comparator's inner nets z, gp, gn, a1 and a2 carried 45 to 66 fF
against estimates of 2 to 5 fF. The trunks now run beside their pins, the resistors sit above the PMOS row and the
output devices are folded. The core decides in 12.75 ns at ss_hot and 14.34 ns at ss_cold against 15 ns, and the
z, a1, a2, gn and X wires (7 to 19 fF each) still set that thin margin.

## Calibration gain error read through a replica DAC

The extracted core keeps no device names, so the calibration bench can't probe the full-code current inside the
DAC. It reads a replica pq_dac in the bench instead, driven at the converter's IDREF voltage, trim code and RES
level. With the schematic's 5 to 7 um fingers against the layout's 1 um fingers, the replica read about 12 % off
(1.5 LSB of gain error) from narrow-width effects. The schematic's ng now follows the drawn fingers, and the
replica reads 48.06 uA at tt (0.015 LSB).

## Array dummies kept by LVS

Dummy devices in the DAC arrays whose gates stayed on the array's gate line (GU or IDREF) were not dropped by LVS
and made a mismatch. Their gates are tied to VDD, which turns them off, and LVS drops them as shorted dummies.

## Regulated residue node, first cut

An amplifier-regulated residue mirror (four copies of the comparator's Y diode sensing RES, a class-AB gate-line
driver, PI compensation of about 1 pF and 5.5 kohm, 12u/1.3u PMOS mirror devices, 22 uA of standing current)
held RES within 8 mV of Y at every corner and cut the residue copy error to 0.05 to 0.17 uA, but settled in
41.6 ns at ss_hot and 35.6 ns at ss_cold against 13.1 and 13.8 ns for the plain diode (residue bench on its
branch). At the phase-3 edge RES rises about 0.3 V while the gate line slews, that charge leaves only through the
diode-side device, so the copies undershoot to about 0 uA, and the compensation capacitor winds up and makes the
gate line overshoot. An NMOS boost from VDD to the gate line did nothing, and a comparator-driven clamp on RES
pulled RES to ground and then oscillated.

While it was built, a slow loop through the bias oscillated at 62 MHz: the standing sinks' gates shared the
IBIAS node with the amplifier's bias chain, and the RES-side sink's gate leakage fed RES back into the bias. The
sinks got their own diode.

## Regulated residue node, second cut

A single 1u/1u sense device against a twin on Y and a 1.9 pF, 4.7 kohm PI compensation took about 90 fF off
RES and gave at least 45 degrees at every corner and output current, but settled in 51.2 ns at ss_hot and
33.9 ns at ss_cold, 1.6 to 2.3 uA off the static value at the fine sampling edge (residue bench on the regulated
branch, commit 5115de5). About 70 fC lands on RES before the gate line starts to move, the loop's gain from RES
to the gate line is only about 0.5 at high frequency, so the copies undershoot by about 4 uA while the PI
capacitor unwinds over 20 to 40 ns. A PI loop with a crossover near 70 MHz leaves a tail of more than 1 uA at
7 ns for any placement of its zero, and non-dominant poles above about 450 MHz would need about 2 mS at a
0.5 pF gate line. The converter keeps the plain diode (13 to 15 ns), and the regulated node is not merged.

## Stability bench over-read the regulated residue loop

The first regulated cut read 47.6 degrees at ss_cold while its real margin was 21 degrees, which a current step
confirmed (decay ratio about 4 per cycle). The phase taken as the DC phase was read at 10 kHz, above the loop's
first pole near 40 kHz, and a voltage injection alone at the RES/RESS break read high because the sense gates
load RESS with about 0.1 pF. The bench now sweeps from 1 Hz and uses double injection (voltage and current).

## Residue mirror copy bench loaded off threshold

The residue mirror copy bench first read 1.53 uA of copy error. Most of it came from the bench, whose fine
references sank 4 uA less than the copies' nominal current, so the latched comparators held X up to 0.23 V
above RES, and the copies' output conductance (about 5.5 uS) turned that into up to 1.2 uA. The references now
sink the nominal copy current, and the bench prints the largest X minus RES.

## Input mirror diode with a follower

A flipped-voltage-follower diode for the input mirror (a feedback device from the gate line to a cascoded
input node, its gate on VNX) could not be biased. At low current the gate line sits at 0.34 V at ss_hot while
the input node needs about 0.55 V, so the device had 6 mV across it and the diode stack collapsed. The standing
bias went from 4 to 8 uA instead (52 to 0 uA settles in 54 ns at ss_hot against 72 ns).

## Input mirror copy read with the DAC on DUMP

On real loads the input mirror copy bench first read the residue copy 4.2 uA low at tt, with the DAC on DUMP,
where the residue diode carries the whole input and RES sits too low for the copy's cascode. No conversion
reads ORES in that state. The residue copy is now read at DAC code 3, where the fine row uses it (0.22 uA at tt),
and the coarse copies with the DAC on DUMP.

## DAC bits over the logic's 1 ns in the routed block

With the stock flow's clock buffers and a buffer on every output port, dac_b3 settled 1.027 ns after its clock
edge at the slow Liberty corner (setup slack -0.027 ns against the 1 ns that phase 3 gives the logic). Larger clock
buffers, a setup margin and a denser floorplan gained 4 to 25 ps each. The clock tree is now built of buf_8 and
only the inputs get port buffers, which gives +0.094 ns. The buffers between the logic and the analog blocks are
part of the co-simulation view (analog/pq_logic_cosim.sp) and are simulated as transistors there.

## Model ignored a DAC gain set during reset

The model recomputed its currents only when the input or a logic output changed. A unit current set through the
hierarchy while reset was held took effect only after the first trial, so a unit current of 14.0 uA ended at trim
16 instead of 12. dac_unit_trim0_ua is now in the sensitivity list of the analog equations, and the logic bench
moves the input after setting it as well.

## Icarus traps in the model and the logic bench

Icarus 13 compared the parameter names wrongly in a `case` on a string (an operand width mismatch at run time), so
the parameter reader uses `==` in an if chain. It has no associative arrays keyed by string either, so repeated
names are found through a bit per parameter. `$random` with its seed in an automatic task variable repeated one
value and once crashed vvp, so the logic bench keeps the seed in a module variable.

## Input mirror gate line driven through a common-gate sense

A driven gate line was built on the input mirror's block decks (the inmirror bench's fixture, run outside the
sign-off at tt, ss_hot, ss_cold, ff_cold and ff_hot_low). A common-gate NMOS held the input node at the Y level
from a replica stack, carried 24 uA into it, and a sink returned 16 uA so that the bank's 8 uA stayed the
standing bias. Its drain current reached the gate line through a PMOS mirror and an NMOS mirror with a gain of
two, against a 48 uA pull-up, and the copies' gates sat behind a 2 kohm resistor while the diode side's gate
stayed on the driver node.

The first cut rang at about 25 MHz and needed 76 ns at ss_hot. The sense device had 27 mV across it, because its
drain sat one PMOS diode below VDD, and widening the PMOS pair fixed that. The bank's local 8 uA followed a
20 mV kick of the bank's PMOS master gate for about 100 ns after a full-scale step, so the local bias was filtered
(150 kohm and a MOS capacitor). The series resistor in front of the copies raised the phase margin from 44 to at
least 67 degrees at every corner and input current, and the worst step then settled in 26.5 ns at tt, 30.1 ns at
ss_hot, 32.7 ns at ss_cold and 27.2 ns at ff_hot_low, against 54.1 and 38.2 ns for the plain diode at the slow
corners.

It was not taken. The sense current flows into the input node, and its DC value is set by the driver's output
conductances, which change as the gate line moves from 0.3 to 0.8 V. The mirror's standing current came out
0.4 to 1.5 uA above the bank's 8 uA at zero input and 1.7 to 3.3 uA below it at 72 uA over the corners. With
cascoded pull-downs and longer pull-ups the spread over the input range fell to 0.6 uA at tt, but the error stayed
1.5 to 2.1 uA at tt and 2.5 to 4.5 uA at ss_hot. The plain diode stays
within 0.5 uA. Every reference cancels exactly the bank's 8 uA, and the calibration absorbs a common error in
the fine paths but not in the coarse ones, so the error reappears as DNL at the coarse boundaries. A return sink
copied from the sense current would have to match it to about 0.05 uA with devices small enough for the loop,
which they are not. The supply also rose by 105 uA. The next form senses the input node through gates only and
is under review (doc/design_review.rst, R40).

## Input mirror gate line driven from a bank-fed sense node

Two exact forms followed the common-gate sense. The first, an amplifier that senses the input node through its
gates and drives the gate line through a series R-C zero, was reviewed before it was built and failed on paper
and in the reviewer's decks: the R-C must be recharged through the amplifier's 32 uA on every full-scale step
(42 to 62 ns), and the bare input node rails on large steps (doc/design_review.rst, D1 to D5).

The reviewer's alternative was built on the block decks: the common-gate sense carries exactly the bank's 8 uA,
fed into its drain node, and that node drives only gates, so the mirror's standing current stayed within
0.03 uA of 8 uA at tt and ff_cold. The drain node became the loop's second integrator, with a series R-C for the
zero. It misses the settling row by three to four times (152 ns at ss_hot, 137 ns at ss_cold, 112 and 103 ns with
slew-boost devices), because after a step up the input node rises to 1.28 V while the drain node, charged by
8 uA into its compensation capacitor, moves only about 3 mV/ns. At ss_hot the drain node sat 0.22 V below VDD
and the bank's source sagged, which left the standing current 0.4 to 1.3 uA low. The plain diode stays, and
inmirror_settling stays listed with these three attempts.
