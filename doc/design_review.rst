Design review
=============

The plan was reviewed in two rounds by reading the specification and the plan and working concrete
cases through them. The first round (R1 to R13) was taken into the plan before any circuit was
drawn. The second round (S1 to S3) came after the first blocks existed. Each finding below names its
failing case, its severity, what was done about it, and the test or run that covers it. "Open" means
the fix or its test is not yet in place, and the item is listed in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 8 35 30 22

   * - ID
     - Severity
     - Failing case
     - Fix, or reason for none
     - Covered by
   * - R1
     - serious
     - pq_cmp's OUT is high for positive net current into X, which at a coarse node is the reference
       minus the input. Fed raw, the encoder gives code 12 at 2 uA and code 3 at 62 uA, while
       calibration still passes because F1 has the right sense.
     - pq_ctrl takes Ck = !OUTk and Fk = OUTk. The model will take each row's sense from the
       comparator bench.
     - ramp bench (every code of a 0 to 66 uA staircase); comparator bench prints OUT's sense for
       both current directions; logic bench cases at 2, 18, 33 and 62 uA (logic_bench).
   * - R2
     - serious
     - Residue 10 ns plus decision 15 ns plus setup is more than the 25 ns fine phase, and the fine
       comparator starts from the phase-1 overload (+66 uA at 70 uA in). At ss, 50 uA reads 13.
     - Phase 3 budget of 1 ns logic, 6 ns residue, 14 ns decision and 0.5 ns setup. The comparator's
       X stage carries the overload, the decision is timed from the worst overload, and bridge delays
       come from the slow Liberty.
     - comparator bench (fine from +66 to -2 uA, coarse from +48 to -2 and -54 to +2 uA, see S3);
       steps bench cases 2 uA either side of every static threshold after a 70 uA and a 0 uA
       conversion.
   * - R3
     - serious
     - For a shared mirror gate, settling time times copy variance is fixed. At 0.3 % copy sigma a
       64 to 14 uA step leaves OC1 above 16 uA at the end of a 25 ns phase 1.
     - The input mirror and the coarse decision share phases 1 and 2 (50 ns). Copy sigma 0.25 uA at
       48 uA, copies within 1 uA 35 ns after any step.
     - inmirror bench (64 to 14, 0 to 18, 0 to 50, 70 to 46 and 52 to 0 uA); the steps bench
       converts the first four at speed.
   * - R4
     - serious
     - Matched PMOS copies put about 0.85 pF on RES, and 54 to 6 uA takes about 19 ns at ss_cold
       against 10 ns.
     - The plan's gate follower was replaced (see S2) by a plain diode with smaller copies and an
       8 uA local standing current, which doubles the diode's gm near the fine thresholds.
     - residue bench at 48.5 and 50 uA from a phase 1 at IIN plus bias.
   * - R5
     - serious
     - Each calibration trial starts with F1 railed by the phase-1 overload, so F1 reads a stale
       sign, and a nominal part ends at trim 20 or 21.
     - The DAC stays at full code in all phases while calibrating, and F1 is read at the end of the
       second conversion of each trial (11 conversions).
     - calibration bench (trim code and full-code DAC current); linearity bench runs the same trial
       sequence and prints its trim code.
   * - R6
     - serious
     - The search keeps a bit while F1 is high, so it rounds down by up to one step (0.48 uA at full
       code), and with hysteresis the error at code 11 reaches 0.69 LSB.
     - ICAL carries half a trim step more (52.24 uA), so the search rounds to nearest.
     - linearity bench prints DNL at codes 3/4, 7/8 and 11/12 and a case with the trim one code
       below the found one.
   * - R7
     - serious
     - The comparators are bistable within their hysteresis, so an operating point returns either
       state and a threshold can land anywhere in a band as wide as the hysteresis.
     - Thresholds come from slow transient ramps up and down in one ngspice process a sample, as the
       mean of the two trip points, with the hysteresis printed beside it.
     - linearity bench; the DNL and INL tests in tests/linearity.test use up and down trip lists.
   * - R8
     - minor
     - With a gain error beyond the trim range the search ends at 0 or 31 and CAL_DONE still rises.
     - CAL_FAIL rises when the search ends at 0 or 31.
     - logic bench, with the model's DAC gain below and above the trim range and two gains inside it
       (logic_bench).
   * - R9
     - minor
     - D and VALID update during calibration, and the first conversion after CALSEL falls sees the
       mirror recovering from 52 uA.
     - VALID stays low until CAL_DONE, and that first conversion is dropped.
     - calibration bench prints VALID before CAL_DONE; ramp bench counts an invalid conversion as a
       fault; logic bench checks VALID in every phase and the dropped conversion (logic_bench).
   * - R10
     - minor
     - d_cosim's default bridge levels turn a mid-swing comparator output into x, which Icarus reads
       as false.
     - Input bridges switch at VDD/2, outputs drive 0 and VDD, delays from the slow Liberty.
     - bridge deck with F1 held at VDD/2 across a sampling edge (no x at four corners, run through
       ``signoff sim``; no row uses it yet, so the whole run skips it).
   * - R11
     - minor
     - A bench on a fixed schedule can step the input at phase 3 if reset is released in the other
       half of a conversion.
     - pq_ctrl drives SOC high in phase 1, and the benches place their steps on SOC.
     - ramp and steps benches read SOC and count any conversion whose input moved.
   * - R12
     - minor
     - The power table under-counted the residue path (about 166 uA at mid-scale, not 110 uA).
     - Table corrected.
     - power bench.
   * - R13
     - minor
     - One CI run was estimated at about 35 minutes on 8 cores.
     - Power bench cut to calibration and four conversions.
     - the first whole sign-off run took 41 minutes for its spec check on 8 cores, over the 30-minute
       aim. The steps and linearity benches dominate.
   * - S1
     - serious
     - After a long zero input the input mirror's diode discharges its own gate, and the first
       small input after it (6 uA) is still recharging the gate when the fine row decides.
     - A 4 uA standing bias IB flows in the mirror's diode and in every copy, and the coarse and
       fine references carry the same IB.
     - inmirror bench case 0 to 6 uA after 1 us at 0 uA (43 ns at ss_hot, over 35 ns and listed).
       The steps bench does not yet start a case from a long zero input.
   * - S2
     - serious
     - The residue mirror's gate follower stacks a gate-source voltage on the mirror's own. At ss,
       1.08 V and -20 C neither follower polarity leaves headroom for the DAC cascodes or the input
       copy.
     - No follower. RES is the diode's own node, and speed comes from the 8 uA standing current in
       pq_resmirror instead (the amplifier of the suggested fix was not built).
     - residue bench at ss_hot and ss_cold (settles, 13.1 and 13.8 ns, over the 10 ns limit and listed).
   * - S3
     - serious
     - At a coarse X node the net current runs from -54 uA (70 uA in) to +48 uA (0 uA in), not
       -16 to +54 uA, so the worst coarse recovery (70 uA then 14 uA) was never timed.
     - The coarse overload is -54 to +48 uA into X, and the decision is timed to a 2 uA opposite
       overdrive from both ends, the longer reported.
     - comparator bench cases decide_coarse_up and decide_coarse_down.

Review of the first cut
-----------------------

The first converter on transistors was reviewed by reading its netlists and the waveforms of a whole
sign-off run, and by operating points of the residue path at each corner. A later review of the
revised residue node (R23 to R27) worked its cases with short decks built from the landed netlists.
Both are taken into the plan. Most of these findings change the residue path and are still open.

.. list-table::
   :header-rows: 1
   :widths: 5 8 35 30 22

   * - ID
     - Severity
     - Failing case
     - Fix, or reason for none
     - Covered by
   * - R14
     - serious
     - At ss_hot, 60 uA in and DAC code 3, RES sits at 0.315 V and the residue copy carries 4.8 uA
       less than the coarse copies. Calibration absorbs part of it by setting the DAC 3.2 uA low,
       and F3 then misses codes 11 and 15.
     - Open. The amplifier-regulated residue node of R23 was built twice. Both cuts held RES within
       8 mV of the coarse X level and met the residue copy row at every corner (0.05 to 0.17 uA), but
       settled in 34 to 51 ns (R15, R30), so the converter keeps the plain diode, and RES sits 147 to
       193 mV below the coarse X node at ss_hot.
     - own rows residue_copy (4.5 uA at ss_hot) and residue_level, both listed; ramp_corners and
       calibration_gain_error, listed.
   * - R15
     - serious
     - Residue settling 13.1 ns at ss_hot and 13.8 ns at ss_cold against 10 ns.
     - Open, with three recorded attempts: the plain diode with 8 uA of local standing current (13.1
       and 13.8 ns), and two regulated cuts (41.6 and 35.6 ns, 51.2 and 33.9 ns). With the real input
       mirror driving RES and the extracted DAC the plain diode gives 15.1 ns at ss_hot. The residue
       bench prints the copies' error at the fine sampling edge against their static value (0.29 uA
       at ss_hot).
     - residue_settling, listed; residue bench figure residue_edge_error_ua.
   * - R16
     - serious
     - The whole run took 296 CPU-minutes, which a machine with 2 cores could not finish within
       CI's 120 minutes.
     - The linearity bench takes one up-and-down ramp per DAC code, four per trim instead of
       fifteen, and measures the trim-independent ramp at DAC code 0 once a sample. The steps bench
       replaces its 133-conversion sweep by static thresholds from the same four ramps. The input
       mirror's copy row has a short deck of its own, so its eight samples skip the step sequence.
       The make target prints the CPU-minutes of the sign-off run.
     - the CPU-minutes printed by ``.ci/run``: 173 in the whole run of commit 73ad4a0, 26 minutes on
       8 cores.
   * - R17
     - serious
     - The comparator's loop-break source sits inside pq_cmp, which a drawn and extracted core
       cannot hold.
     - pq_cmp has a sense port XS (the input device's gate), joined to X in pq_core and
       pq_analog. The stability bench breaks the loop with a 0 V source between X and XS outside
       the cell, and gives the same 47.06 degrees at ss_cold as before.
     - stability bench; LVS of the drawn core.
   * - R18
     - serious
     - The steps bench gave no value, because d_cosim runs its Icarus image once a process.
     - The steps bench is a Tcl command bench of three ngspice runs: the converter calibrates
       itself, the static thresholds are measured at the trim it found, and a second converter run
       takes the cases.
     - codes_10msps.
   * - R19
     - moderate
     - At tt the ramp bench puts the fine transitions 1 to 2 uA above the static ones.
     - The ramp bench prints its at-speed transitions (``at_speed_transition``, half a 1 uA step below
       the first input that reads each code) and the README sets them beside the linearity bench's
       static thresholds at tt. The residue bench prints the fine copies' error at the fine sampling
       edge. The ramp places each at-speed transition only to 0.5 uA, and the cause of the rest of
       the shift (0.9 to 1.5 uA in the upper segments) is not established. One candidate, not shown,
       is the bank's IREF node, which the model bench sees kicked when the DAC leaves DUMP and which
       recovers over a few hundred ns (doc/model.md).
     - ramp bench; residue bench; the README's transition table.
   * - R20
     - moderate
     - The linearity bench's up and down trip points differ by 4 to 5 uA at tt. That is the input
       mirror lagging the ramp, not hysteresis.
     - The difference is printed as ``updown_spread``. The linearity bench was run once at tt on
       nominal devices at 0.064 and at 0.016 uA/ns (``make slow-ramp``), recorded in doc/slow_ramp.md.
     - linearity and steps benches; doc/slow_ramp.md.
   * - R21
     - moderate
     - DNL 0.50 LSB worst of the samples at ss_cold, with 6 of 8 samples measured.
     - ``make sigma-table`` runs each block's own bench with 8 samples at tt and writes
       doc/sigma_table.md. The input mirror's coarse copies (0.33 to 0.34 uA against 0.25 uA) and the
       residue mirror's copies (0.14 to 0.21 uA against 0.12 uA) are over their budgets and dominate. Neither was improved
       here, because more area slows both mirrors, whose settling rows already miss.
     - dnl, inl; doc/sigma_table.md.
   * - R22
     - minor
     - The bridge deck ran in no row, two benches named the kit by an absolute path, and
       pq_inmirror joined two nets through a 1 ohm resistor.
     - Every bench includes the kit through ``$PDK_ROOT``, and the input mirror's bias port is its
       diode node. The power bench then needed a 1 ns maximum step (doc/design_failures.md). The
       bridge deck has two rows, bridge_unknown_levels (x_count, max 0) and bridge_logic (wrong
       trim or output codes, max 0), at every corner.
     - the whole sign-off run; bridge_unknown_levels, bridge_logic.
   * - R23
     - serious
     - A buffer built from pq_cmp's X stage takes 19 to 31 ns to settle at the slow corners.
     - Built twice and not taken (R30). The regulated node settles more slowly than the plain diode.
     - residue_settling, listed.
   * - R24
     - serious
     - The buffer's loop has 39.5 to 44.6 degrees at ss_cold over its output current, and its worst
       point is a zero residue.
     - The stability bench sweeps the residue node's loop (broken between RES and its gate-line port
       RESS) over six output currents and prints the smallest margin. On the regulated second cut it
       was 45.1 to 52.9 degrees; on the plain diode that the converter keeps it is about 88 degrees.
     - cc2_phase_margin (the smaller of the comparator's and the residue loop's margin).
   * - R25
     - serious
     - The X stage's small output devices give a copy sigma four to six times the 0.12 uA target.
     - Open. The estimate left out the standing current and the copies' output conductance. On a
       bench with the fine comparators at their threshold, 8 samples give 0.44 uA worst for the plain
       diode's 4 um2 copies and 0.51 uA for the regulated cut's 16 um2 copies, against 0.36 uA.
     - own row resmirror_copy, listed; dnl.
   * - R26
     - serious
     - A sweep that brackets the at-speed trip point already carries any settling shift, so cases
       placed from it cannot see the shift.
     - The cases sit 2 uA either side of each static threshold, measured by the bench itself at the
       trim that the converter's own calibration finds.
     - codes_10msps.
   * - R27
     - serious
     - A linearity ramp slow enough for 0.5 uA of lag would bring the run to 320 to 430
       CPU-minutes.
     - The 0.064 uA/ns ramp stays, with the mean of the two trip points and one ramp per DAC code.
     - the CPU-minutes printed by ``.ci/run``; doc/slow_ramp.md.

Findings from building the residue node
---------------------------------------

The regulated residue node of R23 was built and measured in two cuts, and the benches around it were checked
against hand analysis and scratch decks. These findings came out of that work. No requirement was eased.

.. list-table::
   :header-rows: 1
   :widths: 5 8 35 30 22

   * - ID
     - Severity
     - Failing case
     - Fix, or reason for none
     - Covered by
   * - R28
     - serious
     - The stability bench read 47.6 degrees for the regulated loop at ss_cold while a current step
       showed about 21 degrees. It took the DC phase at 10 kHz, above the loop's first pole, and a
       voltage injection at a loaded break reads high.
     - The sweep starts at 1 Hz and the residue loop is measured by double injection.
     - stability bench; doc/design_failures.md.
   * - R29
     - moderate
     - The residue mirror copy bench loaded the copies 4 uA off the comparators' threshold, so the
       latched X nodes moved up to 0.23 V and the copy error read 1.53 uA, mostly from the bench.
     - The fine references sink the copies' nominal current, and the bench prints X minus RES.
     - resmirror_copy.
   * - R30
     - serious
     - The regulated residue node cannot settle within the fine phase. The DAC step puts about
       70 fC on RES before the gate line moves, and the loop returns it through the diode side as a
       slow undershoot. A PI loop with 45 degrees leaves more than 1 uA at 7 ns for any zero.
     - Not fixed in the plan's form, and the converter keeps the plain diode. Two changes of plan
       would remove the step and need their own review before they are built: subtract the DAC at
       the fine X nodes (three trimmed DAC copies, up to 144 uA at full code, 0.09 to 0.17 mW more),
       or steer the DAC from the live coarse outputs during phase 2, which gains about 10 ns.
     - residue_settling, residue_copy and residue_level, listed.
   * - R31
     - moderate
     - Simulating Magic's extraction of the core made the converter benches much slower: 281 finger
       devices against about 110, and about 900 coupling capacitors under 0.5 fF that filled the
       matrix.
     - layout/sim_netlist.tcl merges parallel fingers into one device of summed width and ng (one
       mismatch draw over the whole area, as in the schematic), drops shorted dummies and grounds
       couplings under 0.5 fF from both nets. The sign-off compares that netlist with the schematic
       before it simulates it (a first version with its devices after the .ends line was refused).
       On the core bench it decides 0.8 ns sooner than Magic's netlist at ss_hot
       (11.9 against 12.75 ns), and the core's own row is judged on Magic's netlist.
     - tests/sim_netlist.test; core_decision_time on Magic's netlist.


Review of revision 3
--------------------

The whole sign-off run of commit 429a0bf showed that neither form of the single residue node meets both
its level and its settling (R14, R15, R30). Revision 3 forms the residue at each fine comparator's X node
from its own input copy, DAC leg and reference, trims each leg on its own, and moves SOC to the edge that
ends the fine phase, with the DAC legs following the live coarse row until the coarse edge. The change and
the specification were reviewed by reading the landed netlists, logic, constraints and measured figures,
and R36 came from the waveforms of that run. No requirement was eased. Revision 3 is not built yet, so
every row here is open and its rows stay in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 8 35 30 22

   * - ID
     - Severity
     - Failing case
     - Fix, or reason for none
     - Covered by
   * - R32
     - serious
     - With one shared trim, a step inside a segment carries two full-scale input copies, two legs,
       two fine comparators and two fine references. Code 13 (T14 - T13 at DAC code 3) has a step
       sigma of about 0.52 uA, four sigma plus half the hysteresis about 0.53 LSB.
     - A 5-bit trim for each leg, three searches side by side, leg k read through its own fine
       comparator with every fine reference at 4 uA while calibrating. The coarse paths then set DNL
       and INL. Open.
     - dnl and inl with 8 samples at every corner; calibration_gain_error on the worst leg.
   * - R33
     - serious
     - Six copies on one diode-connected gate line. Two more copies add about 0.4 pF, and the 52 to 0 uA
       tail grows from 54 to about 68 ns at ss_hot. Less gate area raises the copy sigma, a
       flipped-voltage-follower diode could not be biased, and a larger standing current costs about
       180 uA.
     - Smaller fine copies, a driven gate line with its own review, and SOC at the end of the fine
       phase (75 ns before the coarse row is registered). Open: the first driven form is in R40.
     - inmirror_settling at ss_hot and ss_cold, ff_hot_low in the crossings record; stability row over
       the input range; codes_10msps; power.
   * - R34
     - moderate
     - Switching ICAL leaves every PMOS reference about 2.5 % high for over 400 ns, which in revision 3
       puts T12 about 1.2 uA high for four conversions while only one is dropped.
     - ICAL stays on and is steered, as landed. The units that RF2 and RF3 give up while calibrating
       are steered the same way. Open for RF2 and RF3.
     - steps bench cases in the first conversions after CALSEL falls; power.
   * - R35
     - moderate
     - The worst fine decision is not timed. At 62 uA in, F3's X node nets -50 uA before the fine phase,
       and the leg's 48 uA step at the fine edge kicks it towards the wrong state before it settles at
       -2 uA, about 20 ns in all.
     - The comparator bench adds the fine comparator from -50 to -2 uA through the real DAC step and a
       -66 uA hold before a +2 uA decision, at both slow corners. Open.
     - decision_time.
   * - R36
     - serious
     - On 429a0bf at tt, a constant 45.5 uA read 10 in every conversion and 57.45 uA read 13 in the first
       four. The DAC's 32 or 48 uA step at the fine edge makes the residue copies undershoot by about
       1.5 uA, and the fine X node still moves about 6 mV/ns at the sampling edge. This is the cause of
       R19's at-speed shift.
     - The DAC legs follow the live coarse row from the SOC edge and are held at the coarse edge, so the
       residue steps at the fine edge only after a late coarse change, where it is at least 4 uA from
       every fine threshold. Open.
     - residue_settling with its largest undershoot; constant inputs 1.5 uA inside the code above each
       fine transition of the upper segments in the steps bench; codes_10msps.
   * - R37
     - serious
     - The live path from out_coarse to dac_b3 and dac_b2 fails the flow's setup check by about 20 ns
       under the present constraints, and a plain 1 ns max delay reads about -44.5 ns.
     - A combinational budget of its own in flow/pq_ctrl.sdc (21 ns in, 1 ns inside, 24 ns out), with
       the reason beside it, and the flow rerun at both Liberty corners. Open.
     - flow_setup_slack, flow_hold_slack, flow_violations.
   * - R38
     - moderate
     - With D at the next SOC edge, benches that read D 90 to 95 ns after their own SOC read each code
       one conversion late, and the ramp rows would still pass within their one-code tolerance.
     - Every converter bench reads D a few ns after the next SOC edge and finds its first SOC from the
       falling edge. The datasheet says that D is taken at SOC's falling edge. Open.
     - codes_10msps, ramp_typical, ramp_corners.
   * - R39
     - serious
     - With the legs following the live coarse row, a coarse flip steps every fine X node by 16 uA, and
       the kick can reach the coarse copies and references through VNC, the bank's IREF line and the
       supply. A kick over the comparator's hysteresis makes the coarse row chatter.
     - Separate cascode biases for coarse and fine copies or a decoupled VNC, and the DAC's reference on
       its own filtered branch off IREF. Every DAC step's effect on a coarse copy or reference stays
       under the hysteresis at the slow corners. Open.
     - a converter case 0.2 uA either side of each coarse threshold at both slow corners, counting the
       transitions of OUTC1..3 in the acquire and coarse phases; the coarse references and copies read
       across a DAC step.

Driven gate line of the input mirror
------------------------------------

The first driven form of R33 was built on the input mirror's block decks (the inmirror bench's fixture with
the revision-2 loads, every corner and ff_hot_low) and measured outside the sign-off. It was not merged.

.. list-table::
   :header-rows: 1
   :widths: 5 8 35 30 22

   * - ID
     - Severity
     - Failing case
     - Fix, or reason for none
     - Covered by
   * - R40
     - serious
     - A common-gate device holds the input node at the Y level and carries 24 uA into it, 16 uA of
       which a sink returns. Its drain current reaches the gate line through a PMOS and an NMOS mirror
       (gain 2), and the copies' gates sit behind a 2 kohm resistor. It settles in 26.5 to 32.7 ns
       with 67 to 85 degrees, but the sense current's DC value follows the driver's output conductances
       as the gate line moves. The mirror's standing current came out 0.4 to 1.5 uA high at zero input
       and 1.7 to 3.3 uA low at 72 uA over the corners, against 0.5 uA for the plain diode. The
       calibration turns a common standing-current error into DNL at the coarse boundaries.
     - Not taken. The next form senses the input node through gates only, so no DC current but the
       input and the bank's 8 uA reaches the diode side. Its review is D1 to D5 below. The plain
       diode stays.
     - inmirror_settling, listed; doc/design_failures.md.

The next form was given with the specification to one fresh reviewer: the input node sensed only through
gates by an NMOS differential pair against a Y replica, a symmetric output of 32 uA each way onto the
diode side's gate, a series R-C from that gate to ground for the zero of the two-integrator loop, and the
copies behind a 2 kohm resistor. The reviewer worked it by hand and with decks of its own (kit devices for
the mirror, a behavioural amplifier as the best case and a transistor amplifier of its own sizing). The
form keeps the standing current exact (0.0004 uA at zero input) and was not built.

.. list-table::
   :header-rows: 1
   :widths: 5 8 35 30 22

   * - ID
     - Severity
     - Failing case
     - Fix, or reason for none
     - Covered by
   * - D1
     - serious
     - The series R-C must swing with the gate line. At ss_hot the gate moves 0.33 V on 52 to 0 and
       0 to 50 uA, which is 1.3 to 2.0 pC for 4 pF, or 42 to 62 ns of slewing at 32 uA. With the
       best-case amplifier the copies settle in 101 ns after 0 to 50 uA and 108 to 130 ns after 64 to
       14 uA.
     - The zero belongs inside the amplifier, with a class-AB output of 150 uA or more. Not built.
     - inmirror_settling at ss_hot, ss_cold and ff_hot_low.
   * - D2
     - serious
     - The input node is a bare 0.7 pF integrator. After 52 to 0 uA it falls at 74 mV/ns to 0.05 V and
       only the 8 uA standing current recharges it, so the gate line runs on and the copies drop to
       about 0 uA, settling in 183 to 231 ns. After 0 to 50 uA it sits at 1.02 V for about 40 ns and the
       copy overshoots to 73 uA.
     - None in this form.
     - steps 52 to 0 and 0 to 50 uA with the input node and the gate line plotted.
   * - D3
     - serious
     - No R and C give 55 degrees with the crossover at 25 MHz or more, because the copies behind
       2 kohm still load the gate below about 88 MHz. Best case 32 to 43 degrees, the transistor
       amplifier 13 to 20 degrees.
     - More tail current, or an input node that is not an integrator.
     - double injection at 0, 18, 50 and 70 uA at every corner.
   * - D4
     - moderate
     - With ICAL selected the detector's 0.5 pF leaves the input node (about 0.2 pF), the crossover moves
       to 62 to 232 MHz and the margin falls to 21 to 36 degrees, while calibration runs in this state.
     - The loop must be stable in both selector states.
     - double injection with ICAL selected.
   * - D5
     - minor
     - Above 40 uA the triode bottom device leaves the stack about 5 to 8 uS of output conductance, so a
       finite-gain amplifier lets the input node drift 17 mV over the range and the copies read up to
       0.16 uA low at 88 uA.
     - 60 dB of gain with the gate at 0.82 V on 1.08 V; pair and Y replica sized for 2 mV sigma.
     - DC sweep of copy current against input with mismatch.
   * - R41
     - serious
     - The reviewer's alternative was built on the block decks: the common-gate sense's drain fed by the
       bank's 8 uA and driving only gates (a differential pair against the replica level, outputs of
       32 uA each way onto the gate line), a series R-C at that drain for the zero, and the copies
       behind 2 kohm. The standing current stays within 0.03 uA of the bank's at tt and ff_cold
       (ideal bank sources in the deck), but the loop reached only 42 to 56 degrees at 10 to 25 MHz,
       and after 0 to 50 uA the input node rose to 1.28 V for 30 ns, because the drain node moves only
       as fast as 8 uA charges its compensation capacitor (about 3 mV/ns). Worst step 152 ns at
       ss_hot and 137 ns at ss_cold, and 112 and 103 ns with slew-boost devices from the input node
       to the gate line. At ss_hot the drain node sits 0.22 V below VDD and the bank's source there
       sags, which left the standing current 0.4 to 1.3 uA low.
     - Not taken. The plain diode stays. A driven gate line that is both exact and fast was not
       found in three forms. The common-gate sense (R40) settles inside the row but is not exact,
       and the two exact forms (D1 to D5, R41) integrate on a node that large steps rail. The next
       step needs a new form of the input stage and its own review.
     - inmirror_settling, listed; doc/design_failures.md.
   * - R46
     - serious
     - Benches fed X from an ideal 100 fF source. On the converter's node coarse decisions took
       19.6 to 21.2 ns at ss_hot.
     - Coarse row resized (pq_coarse_cmp): degeneration, compensation, output pair. Benches on the
       real node.
     - decision_time, core_decision_time, coarse_decision_loaded.

The coarse row's own comparator sizing (pq_coarse_cmp, R46) was reviewed the same way, on the
specification and a description of the change with its sizes and bench figures (C1 to C6).

.. list-table::
   :header-rows: 1
   :widths: 5 8 35 30 22

   * - ID
     - Severity
     - Failing case
     - Fix, or reason for none
     - Covered by
   * - C1
     - serious
     - The decision figures come from a bench source stepped on each coarse X node. A real 70 to
       14 uA input step must also settle the mirror's gate line and the copy's cascode node.
     - None in the cell. The decision row is defined on the X node, and the input path is judged
       through IIN with its source impedance.
     - codes_10msps (steps bench, 64 to 14, 70 to 46 uA and the cases after 70 and 0 uA);
       inmirror_settling, listed.
   * - C2
     - serious
     - A fine comparator that sees a large overload while the DAC dumps must still decide 2 uA past
       its trip within 15 ns.
     - None. The fine row keeps pq_cmp unchanged.
     - comparator bench, F1 after the +66 uA acquire overload (decide_fine_ns, 7.6 and 8.2 ns at
       ss_hot and ss_cold).
   * - C3
     - moderate
     - With the light degeneration, 1/Gm of the pair may fall below RZ at ff_cold. The decided loop was
       opened only on C1 with 64 and 18 uA in, not on C3 with MN10 sinking 48 uA.
     - None needed. C3 opened with 0 and 4 uA in keeps 132 and 133 degrees at ss_cold and 110 degrees
       at ff_cold.
     - stability bench cases c3_iin0 and c3_iin4 on a scratch copy of e33234f.
   * - C4
     - moderate
     - The coarse threshold sigma (0.23 uA at tt, 0.34 uA at ff_cold by slow ramps on 32 stand-alone
       samples) is over the plan's 0.15 uA, and with the fine offsets it leaves little DNL margin at
       the coarse boundaries.
     - Open. The same measure gives 0.21 and 0.26 uA for pq_cmp, whose sigma table figure is 0.11 uA,
       so the two measures differ. Output and replica devices of twice the length (with 390 kohm)
       brought it from 0.35 to 0.21 uA at tt but slowed the drawn core's decision to 15.5 ns. At
       ff_cold, 16 later samples gave 0.32 uA (and one at -2.2 uA) for pq_coarse_cmp and 0.45 uA for
       pq_cmp. The 32-sample figures left out samples that did not trip within their 1 uA ramps (3 and 9
       of 32 at ff_cold). The sigma table now gives 0.47 uA at tt. A degenerated battery cut the
       static-current spread by two thirds but not the threshold sigma, which points to the output
       devices' copy mismatch in both rows (doc/design_failures.md).
     - dnl and inl (linearity bench, 8 samples a corner); the sigma table (tt).
   * - C5
     - moderate
     - Positive feedback cannot give negative hysteresis, yet single stand-alone samples read -0.16 uA
       (ss_cold) and -0.09 uA (ff_cold). The output may chatter near its trip.
     - Open. At ss_cold, 2 of 16 later stand-alone samples of pq_coarse_cmp crossed VDD/2 three and
       five times on the rising ramp (2 uA/us) within 230 ns, and the last fall then lies above the
       first rise. pq_cmp did not chatter in 16 samples. Not run on the converter's X nodes.
     - Nothing yet. ramp_corners runs nominal devices, and the linearity bench takes the first rise and
       the last fall of each ramp, so neither would show chatter in a mismatch sample.
   * - C6
     - moderate
     - The overdrive counts from each sample's own trip. A 3 sigma offset at ss_hot leaves about
       1.3 uA from the ideal level, where X stalls nearer Y and GP gets less drive.
     - None. The specification's overdrive is past the comparator's trip, and the codes are judged
       against each sample's measured static thresholds.
     - codes_10msps (steps bench), dnl (linearity bench).
