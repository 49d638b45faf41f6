# Start-up aid with a latched ready

The start-up aid holds the replica's ready detector, its latch, the
coarse and fine pull-ups and the pull-down. Ready is judged from the nodes
by comparators on their own iref bias, held about 2 ns and latched. Every
pull-up stops for good when ready is set, so the bias loop can no longer
cycle between a pull-up and the pull-down with en high.

## 1 Ready

Ready is set when all of the conditions below have held together for about
2 ns. It stays set until en falls or the bias-lost detector trips.

| Condition | Circuit | Level over the corners |
|---|---|---|
| vdd - vref at least about two thirds of its settled value | vref below a tap at 3/4 of vdd (rppd divider, cut by en) | tap 0.27 to 0.34 V below vdd |
| replica output at least 0.3 V below vdd | replica output below the same tap | as above |
| replica output not above vref | 2:3 pair, replica against vref | +20 to +28 mV |
| replica output not below vref | 4:1 pair, replica against vref | -67 to -95 mV, beyond -100 mV at slow_hot |
| bias present | iref finger against a weak PMOS (bias_lost) | a small fraction of iref |

The levels come from a DC sweep of the block alone at each corner, with
19.5 uA into an iref diode and vref at vdd - 0.45 V. The lower edge is
wider than the 20 mV of the Postar architecture (section 3), because the replica itself regulates 54 mV
(fast_hot) to 80 mV (slow_hot) below vref at the top of band 3, where a
narrower edge would never let ready rise (see the note on the ready
window). In the all-off state vref, the replica output and vdd are equal,
so the level condition fails, and en low holds the latch clear as well.

The latch is cleared by bias_lost as well as by en. On a supply ramp with
en tied high the reference starts about 14 ns after the supply reaches
1.08 V at typical (hand run of the ramp_start deck in band 0), and
bias_lost holds the latch clear and vbp at vss until then, so the start
is the same as from an en edge. The architecture asks for a re-arm when
the supply falls below a detector level. This detector watches iref
instead, which collapses when the supply falls below the reference's
working range, so a supply dip that leaves the reference running does
not re-arm ready.

The comparators run on 0.6 uA a side, so they follow the replica output
only within several nanoseconds. When the replica output falls fast
through the window, as after the coarse pull-up's overshoot at slow_cold,
ready can be set during the fall (hand run of the top deck at slow_cold,
band 1: ready with the replica output 0.33 V below vref).

## 2 Pull-ups and pull-down

The table lists the elements that move vbp before ready, with the
pull-down that stays after it.

| Element | Active | Action |
|---|---|---|
| Coarse pull-up (M15 to M24) | en high, ready low | about 30 mV/ns, stops near 60 mV of replica error, tapered by the ceiling |
| Fine pull-up (M171 to M178) | ready low | up to about 20 uA, stops near vref + 9 mV |
| Pull-down (M82 to M90) | always | 10 uA while the replica output lies 0.17 to 0.31 V below vref |

After ready only the amplifier and the pull-down act, and both drive vbp
towards its settled value, so no cycle remains.

## 3 Attempts

Each attempt below was run on the schematic, by hand transients of the
macro (startup and top runs with the aid's inner nodes saved) or by the
signoff bench named.

| Attempt | Result |
|---|---|
| Window comparators with a weak output stage, hold 3 ns, coarse pull-up until ready | window +40 to +68 mV and -60 to -92 mV wide (see the note on the ready window); startup at typical: band 3 28.8 ns, band 0 ready 44.4 ns but 5.7 % off the settled frequency at 60 to 70 ns |
| Same with the window narrowed to +24/-31 mV at typical | band 0 at typical not ready within 70 ns, the replica output crawling at vref + 22 mV; top at slow_cold found no ring, because the coarse pull-up overshot vbp by 0.12 V, the pull-down undershot, and the two cycled with ready low |
| Coarse pull-up cut for good at the first crossing of the window top (one-shot), pull-down of 30 uA while ready low | the pull-down undershot vbp by 37 mV at slow_cold and only the amplifier was left to return it (0.5 mV/ns) |
| One-shot coarse pull-up, coarse slew halved, fine pull-up of 2.5 uA, 10 uA pull-down | ready 73 ns after en at slow_cold in band 1; the macro operating point no longer solved at typical (see the note on the one-shot pull-up) |
| Coarse pull-up until ready, slew halved, fine pull-up of 2.5 uA, hold 2 ns | ready 56 ns after en at slow_cold in band 1; top deck: no ring at slow_cold in band 3 and at fast_hot in band 1; replica_loop: no margin at slow_hot (see the note on the floor) |
| Same without the floor, lower edge at -67 to -95 mV, fine pull-up of 5, 10 and 20 uA | ready at fast_hot in band 1 (top deck, hand run) 78, 74 and 68 ns after en; at typical in band 0 ready 46 ns after en with 20 uA |

## 4 Results

The table lists the figures of the design as it stands, from the signoff
benches on the schematic (one call a bench, every corner given, on the
branch's own schematic core).

| Bench | typical | slow_cold | slow_hot | fast_cold | fast_hot |
|---|---|---|---|---|---|
| cover800, least margin of 30 samples (MHz) | | 58.5 | | | |
| top, frequency in band 1 at 0.55 V (MHz) | 803.4 | 777.8 | 624.5 | 993.0 | 786.5 |
| top, phases (both runs) | 8 | 8 | 8 | 8 | 8 |
| startup, band 0 at 0.3 V (ns) | 53.7 | no value | no value | no value | 52.9 |
| startup, band 3 at 0.8 V (ns) | 55.5 | 40.9 | 41.6 | no value | 50.6 |
| startup, ready after en in band 0 (ns) | 41.9 | 47.7 | 46.7 | 37.1 | 46.2 |
| startup, iref at ready in band 0 | 1.07 | 1.05 | 1.04 | 1.05 | 1.01 |
| ramp_start, band 0 at 0.3 V (ns) | 57.5 | no value | no value | no value | 68.5 |
| ramp_start, band 3 at 0.8 V (ns) | 56.1 | 47.1 | no value | no value | no value |
| replica_stability, phase margin (deg) | 64.3 | 64.3 | 71.2 | 57.1 | 70.7 |
| band_switch (ns) | 31.7 | 39.2 | | | |
| tuning, coverage (MHz) | 115.3 | 94.4 | | | |

Sample 2 of the cover800 set, which cycled with the first-cut aid on the
drawn core, gave 102.5 MHz here. At fast_cold in band 3 ready did not
rise within the 70 ns run, because vbp rose at 6 mV/ns and slower with
the replica gain near 1 (see section 5). On the supply ramp at slow_hot
vref left vdd only about 55 ns after the supply reached 1.08 V, so the
reference itself started too late for the 80 ns run, and bias_lost held
vbp at vss until then. "no value" in band 0 means that
the ring ran but had not settled by the end of the run, its period within
5 % of the settled one and its swing at 90 % of the final one in every
cycle (444.8 against 484.8 MHz at slow_cold, 595.2 against 546.2 MHz at
fast_cold, 385.0 against 392.0 MHz at slow_hot).

## 5 Open

Startup misses the 50 ns row in band 0 at 0.3 V. vbn settles about 20 ns
after en at typical and 35 ns at slow_cold, the preset cannot be closer
than the estimate's 20 to 80 mV, and from there the replica loop, with a
unity-gain frequency of 6 to 17 MHz held down by the replica output pole,
needs 1.5 to 2 time constants of 10 to 25 ns to bring the replica output
into the window. Where the replica gain is near 1 (fast_hot, band 1) the
pull-ups, which taper on the replica error, stop long before vbp
settles. When the ring is let go, vbp also rises about 13 mV through the
load gate-drain capacitance at typical in band 0, and the amplifier takes
it back at about 0.5 mV/ns.
