# Replica pull-down for the state with vbp near vdd

With en high the macro had a second DC state at slow_cold and fast_cold:
vbp near vdd, the replica output at vss and the ring stopped. The decks
that start from an operating point (tuning, cover800, phase, pushing)
found it there. The amplifier tail M6 (0.7 um x 0.2 um on vbn) carries
almost nothing at the bottom of the vbn range at the cold corners, so M14
cannot pull vbp down (design note on the cold operating point).

## 1 Fix

A pull-down was added beside the amplifier (M82 to M90). M83 and M84 (8:1, on the
replica output and vref) share a tail on iref (M82), so they work before
vbn has settled. The narrow M84 (0.15 um) runs in strong inversion, so
the comparator trips only when the replica output lies 0.17 V (slow_cold)
to 0.31 V (fast_hot) below vref, and M89 then sinks one iref finger (M90,
about 10 uA) from vbp. Those trip levels come from a DC sweep of the
comparator alone with an ideal 19.5 uA into the iref diode and vref at
vdd - 0.45 V; the first text of this note gave 60 to 100 mV, a
weak-inversion estimate that the design review of this change showed
wrong. In regulation the comparator output stays high and M89 is off, so
the loop gain and the phase margin do not change, and the pull-down acts
only on gross errors such as the stopped state and the jump of a band
change.

## 2 Attempts

The table lists the changes tried, with the benches on the schematic.

| Change | Result |
|---|---|
| Amplifier tail moved from vbn to one iref finger (1 um x 0.5 um) | phase margin in band 0 at 0.3 V fell to 14.7 deg at slow_cold, 28.6 at fast_cold and 35.7 at typical (replica_loop); startup at fast_hot met (44.4 ns); the reference runs at slow_cold still found the stopped state |
| One iref finger of 0.3 um x 1 um beside the vbn tail | margin 31.6 deg at slow_cold and 39.5 at fast_cold; the tuning deck at slow_cold still found no ring |
| ngspice rshunt of 2e11 in the macro decks | the macro operating point still failed in gmin and source stepping at slow_cold and fell back to the transient op |
| Pull-down of 10 uA with the 8:1 trip, first-cut reference | margins 52.6 to 70.4 deg at every corner; the tuning deck ran at fast_cold (120 MHz of coverage); band_switch settled in 31 ns at typical and 39.6 ns at slow_cold; the top deck at fast_cold lost its phases in run a (1 of 8), because the first-cut aid then left vbp crawling from 0.29 V and ready rose only 79 ns after en, where the design without the pull-down had raised ready early, at 18 ns, with the replica output still 0.16 V above vref |
| Same with the rebuilt reference (kept) | margins 56.2 to 71.6 deg (replica_loop), top met at every corner, band_switch 32.0 ns at typical and 38.6 ns at slow_cold, power 5.77 mW (signoff sim at each corner before the CI run); slow_cold still has no ring in the tuning deck, see below |
| Same with 40 uA and a 60 ns transient op | the tuning deck ran at slow_cold, but vbp hunted by 0.1 V with a period near 15 ns, because the pull-down and the first-cut pull-up (boost) trip each other through the replica's lag |
| Trip on the replica output's absolute level (M83 threshold, about 0.4 V), 40 uA, 60 ns transient op | slow_cold ran (137.6 MHz of coverage); at typical the transient op left the first-cut aid with vbp held at its estimate (0.359 V against 0.437 V), ready low and the replica output at 1.0 V, so band 0 at 0.8 V did not oscillate |

## 3 Open at slow_cold

At slow_cold the bias itself is not up when the 20 ns transient op ends
(vbn at 0.14 V at the start of the tuning run, 0.45 V about 15 ns later,
hand run of the tuning deck in band 0 at 0.3 V), so the replica and the
ring start inside the measurement window. That is the V-to-I's start-up
time from a supply step with en high, and the ring stays on the pending
list there.
