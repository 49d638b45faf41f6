# No operating point at the cold corners

The first whole sign-off run found no ring oscillating at slow_cold or
fast_cold: every run of the tuning, cover800 and phase decks stopped at
"Transient op failed". At typical a plain op of the macro with en high
failed too, and only the transient op that ngspice tries last had found the
decks' starting point.

The reference, the V-to-I and the replica each solve alone at slow_cold,
but with the ring and the bench sources added, gmin stepping, source
stepping and the default transient op all ended in NaN node voltages. Which
decks failed changed with the supply's source resistance (0.5, 0.1 or
0.001 ohm) and with rshunt, so no single element was at fault.

Every macro deck now sets the transient op to a 20 ns ramp (optran), and
the operating point then solves in every band at every corner, at 0.3 V and
at 0.8 V. At typical, slow_hot and fast_hot it is the settled state that the
start-up from en reaches. At slow_cold, and after the change of the bias
detector also at fast_cold, it is not: vbp sits near vdd and the ring does
not run, while the top and startup decks, which start from en low, run
there (see the note on the bias start-up detector). Nodesets at the settled
node voltages of the replica_loop deck did not change the result at
slow_cold. This is open, and the rows that these decks judge at those
corners are on the pending list. The same state also turned up once at
typical, at band 0 and 0.6 V in the curves deck.

Read at fast_cold, band 0, 0.3 V (tuning deck's operating point): vbp is
0.98 V, the replica output and ring1 sit at 0 V, vbn is 0.33 V and the
amplifier's tail node at 0.79 V. The amplifier's tail (M6, 0.7 um x 0.2 um
on vbn) then carries almost nothing, because the short device's threshold
is high, so M14 cannot pull vbp down and the loads stay off. An amplifier
tail that keeps its current at the bottom of the vbn range is the likely
fix.

## Source stepping with the reference's nodesets

The decks that start from the operating point now try Newton, gmin
stepping and source stepping before the 20 ns transient, with the
reference's settled node voltages as nodesets (those of the bias_start
deck) and a 200 Gohm shunt on every node, as the replica_loop deck has
had since its margins were taken. Source stepping then completes at
slow_cold, and the tuning deck found the ring running in every band
there (coverage 90.2 MHz, swing 178 mV, hand run of the tuning deck at
slow_cold). The figures at typical, slow_hot, fast_cold and fast_hot
did not change (same runs at those corners).

A transient op of 60 ns in place of 20 ns, with no stepping, still left
the ring stopped at slow_cold in the same deck. Whether the macro has a
second DC state there or only starts late from a supply step with en
high is not shown by these runs; the ramp_start row, which is open,
covers that case.

In the cover800 set at slow_cold, source stepping failed in 5 of the 30
samples (seed 2 among them), and the transient op then ended with the
ring stopped. A 300 ns run of sample 2 from there (band 2, 0.3 V) showed
no DC state at all but a cycle: the replica output swung between 0.1 and
1.04 V, vbp between 0.51 and 0.65 V, the ring started and stopped, and
ready fell and rose again about 100 ns in. The first-cut start-up aid
boosts vbp whenever ready is low and its ready is not latched, so the
aid and the replica loop can take turns. This is open (dc_state_cold on
the pending list); the aid's redesign with a latched ready is the fix
the plan gives.
