# Start-up aid with a latched ready

The start-up aid now holds the replica's ready detector, its latch, the
coarse and fine pull-ups and the pull-down. Ready is judged from the nodes
by comparators on their own iref bias, held about 2 ns and latched. Every
pull-up stops for good when ready is set, so the bias loop can no longer
cycle between the pull-up and the pull-down with en high.

## 1 Ready

Ready is set when all of the conditions below have held together for about
2 ns. It stays set until en falls or the bias-lost detector trips.

| Condition | Circuit | Level over the corners |
|---|---|---|
| vdd - vref at least about two thirds of its settled value | vref below a tap at 3/4 of vdd (rppd divider, cut by en) | tap 0.27 to 0.34 V below vdd |
| replica output at least 0.3 V below vdd | replica output below the same tap | as above |
| replica output within about 20 mV of vref | two ratioed pairs, replica against vref | +20 to +30 mV and -26 to -39 mV |
| bias present | iref finger against a weak PMOS (bias_lost) | a small fraction of iref |

The window edges and the tap come from a DC sweep of the block alone at
each corner, with 19.5 uA into an iref diode and vref at vdd - 0.45 V.
In the all-off state vref, the replica output and vdd are equal, so the
level condition fails and the latch is held clear by en low as well.

The latch is cleared by bias_lost as well as by en. On a supply ramp with
en tied high the reference starts about 14 ns after the supply reaches
1.08 V at typical (hand run of the ramp_start deck in band 0), and
bias_lost holds the latch clear and vbp at vss until then, so the start
is the same as from an en edge.

## 2 Pull-ups and pull-down

The table lists the elements that move vbp before ready, with the
pull-down that stays after it.

| Element | Active | Action |
|---|---|---|
| Coarse pull-up (M15 to M24) | en high, ready low | about 30 mV/ns, stops near 60 mV of replica error, tapered by the ceiling |
| Fine pull-up (M171 to M178) | ready low | at most 2.5 uA, stops near vref + 9 mV |
| Floor (M25, M26) | with the coarse pull-up | vbp up to vbn less one threshold |
| Pull-down (M82 to M90) | always | 10 uA while the replica output lies 0.17 to 0.31 V below vref |

After ready only the amplifier and the pull-down act, and both drive vbp
towards its settled value, so no cycle remains.

## 3 Results

The figures below are from the signoff benches on the schematic.

| Bench, corner | Figure |
|---|---|
| cover800, slow_cold, 30 samples | see section 4 |
| startup, typical | band 3 at 0.8 V 33.9 ns, band 0 at 0.3 V not settled (ready 63 ns after en, iref at ready 0.98) |
| top, slow_cold | 743.3 MHz, 8 phases in both runs |

## 4 Attempts

Each attempt below was run on the schematic, by hand transients of the
macro (startup and top runs with the aid's inner nodes saved) or by the
signoff bench named.

| Attempt | Result |
|---|---|
| Window comparators with a weak output stage, hold 3 ns, boost until ready | window +41 to +49 mV and -55 to -73 mV wide (second-stage offset, see the note on the ready window); startup at typical: band 3 28.8 ns, band 0 ready 44.4 ns but 5.7 % off the settled frequency at 60 to 70 ns |
| Same with the window narrowed to +24/-31 mV at typical | band 0 at typical not ready within 70 ns, the replica output crawling at vref + 22 mV; top at slow_cold found no ring, because the coarse pull-up overshot vbp by 0.12 V, the pull-down undershot, and the two cycled with ready low |
| Coarse pull-up cut for good at the first crossing of the window top (one-shot), pull-down of 30 uA while ready low | the pull-down undershot vbp by 37 mV at slow_cold and only the amplifier was left to return it (0.5 mV/ns) |
| One-shot coarse pull-up, coarse slew halved, fine pull-up, 10 uA pull-down | ready 73 ns after en at slow_cold in band 1; the macro operating point no longer solved at typical and fell to the 20 ns transient operating point, which left vbp at 0.53 V (see the note on the one-shot pull-up) |
| Coarse pull-up until ready, slew halved, fine pull-up, hold 2 ns (kept) | ready 56 ns after en at slow_cold in band 1 (hand run of the top deck); operating point by source stepping at typical |

## 5 Open

Startup misses the 50 ns row in band 0 at 0.3 V. vbn settles about 20 ns
after en at typical and 35 ns at slow_cold, the preset cannot be closer
than the estimate's 20 to 80 mV, and from there the replica loop, with a
unity-gain frequency of 6 to 17 MHz held down by the replica output pole,
needs 1.5 to 2 time constants of 10 to 25 ns to bring the replica output
into the window. When the ring is let go, vbp also rises about 13 mV
through the load gate-drain capacitance at typical in band 0, and the
amplifier takes it back at about 0.5 mV/ns.
