# Design failures

Each entry gives what failed, its cause and the fix. Figures name the run that showed them.

## Residue settling with the input mirror's bias alone

A first residue mirror (plain PMOS diode and three copies, 6u/1u each) settled to 1 uA in 11.4 ns at tt for a
50 uA input at code 12, against the 10 ns limit, and its RES node sat at 0.72 V, which left the DAC cells 0.36 V
at 1.08 V. The cause was the diode's low gm at a final current of 6 uA (residue plus the 4 uA bias) and the large
gate load. The copies were narrowed to 4u/1u and an 8 uA local standing current was added, drawn from RES and
taken off every copy again by matched long NMOS sinks. The same case then settled in 7.3 ns at tt with RES at
0.56 V (transistor-level design deck of the DAC and residue mirror with stand-in loads, not yet a sign-off bench).
