# Corner-closing trials not taken into the design

Five changes were built and run together on the schematic in a working copy
of the macro, to remove the second DC state with en high, raise the swing,
cut the supply pushing and switch bands without upsetting vbp. Each did what
it was built for at typical. The merged circuit lost the start from en at
other corners, so main_corners (met by the design as it stands) missed at
slow_cold, slow_hot and fast_hot, and replica_stability printed no margin at
slow_cold and slow_hot, where the replica did not regulate in band 3 at
0.8 V. None of the changes is in the design yet. This note keeps
their figures for the next attempt. Every figure is from the signoff benches
on the schematic unless marked as a hand run.

## 1 Changes and what they gave

The table lists each change with its effect.

| Change | Figure seen | Bench, corner |
|---|---|---|
| V-to-I input folded under a PMOS cascode near vdd, every control-current leg cascoded on a vdd-referred gate, band legs switched at the cascode gates, mirrors of L = 1 um | pushing 287 to 177 MHz/V (typical) and 431 to 248 MHz/V (slow_hot) with the ring as drawn; V-to-I current 6.2 %/V at typical and 13 to 17 %/V at the slow corners; cascode margin at 0.8 V +0.13 V at slow_cold, -0.05 V at slow_hot | pushing, supply_sense |
| Replica amplifier tail taken from one finger of the iref diode | the replica_loop operating point regulates at every corner (error under 20 mV in band 0) | replica_loop |
| Fixed triode part on each load segment, gate on vbf (a PMOS diode on iref, bypassed to vdd) | swing 207 to 239 mV at typical; no share reached 300 mV at slow_cold or fast_cold, even one that left vbp no range | tuning |
| Replica tail at 0.85 to 0.9 of a quarter of the ring tail, so that a fully steered ring output lies below vref | swing 326 mV (0.9) and 391 mV (0.85) at typical, 382 mV at slow_hot and 410 mV at fast_hot (0.875) | tuning |
| Band segments switched at their drains, gates always on vbp | vbp moves 6 to 8 mV on a band change, and the frequency settles within 1.1 ns at typical and 2.1 ns at slow_cold | band_switch |
| Delay cell scaled to 0.625 at the same density, with the V-to-I offset raised | 4.88 mW at 903 MHz at typical with the deeper swing (ring 1.99 mA, converters 1.41 mA, V-to-I 0.39 mA) | power |
| Start-up aid in a leaf of its own: ready from vref and the replica output against an rppd divider tap and a two-sided window of about 18 mV, held 3 ns; vbp preset by a comparator against a saturated-load estimate, a clamp, and a weak amplifier on the replica output | ready false in the all-off state; main_typical 726 to 779 MHz at typical | top |

## 2 Why the merged circuit was not taken

The start-up aid presets vbp to an estimate that misses the settled vbp by
about +50 mV at slow_cold and -70 mV at fast_hot. Above the settled value the
preset's comparator holds vbp at the estimate against the replica amplifier,
and below it the amplifier alone closes the gap at 1 to 5 mV/ns. In both
cases the replica output stays outside the ready window, the kick keeps the
ring held, and the top bench found no ring at slow_cold, fast_hot (both runs)
and slow_hot (band 3). A one-shot preset, latched off once vbp first passes
the estimate, let band 3 start at slow_cold (1312 MHz, 8 phases), but the
latch was set by the comparator before its bias was up at fast_hot. The
deeper swing of the narrow replica tail moves the estimate further off, and
at fast_cold and fast_hot it leaves a DC state with ready low.

The vbn node also settles late: 33 to 43 ns after en at typical and up to
46 ns at slow_cold, because about 3 pF of ring-tail gate (tails of L = 1 um)
charges from the band 0 current alone. The start-up budget gives it 15 ns.

The folded V-to-I alone, with the ring as drawn (a vbn diode of 8 um x
0.5 um in two fingers), lost the start from en at typical in band 1 at
0.55 V (top bench run a, no ring), and drain-switched band segments alone
lost it there too, because the first-cut aid in the replica presets vbp for
the old load.

## 3 Next attempt

The preset must land within the ready window at every corner. Two ways were
not tried: take the estimate from a copy of the replica's own loads at the
replica's own current density (fixed parts and drain switches included), or
drop the fast preset and give the replica amplifier a slew-only boost (a
degenerated input pair with a larger tail while ready is low), whose phase
margin has room at every corner but slow_cold in band 0 (56 degrees with
the amplifier as it was). vbn needs a start helper that drives every leg and
the diode in their own ratio until the offset filter has settled. The
reference still moves iref by 5 %/V at typical and 20 %/V at slow_hot and
puts Vsw at 0.545 V at slow_hot, above its window, which leaves the replica
without range in band 3 there.

## 4 Second round on the merged circuit

The V-to-I of the merged circuit was reworked again in its working copy:
most of the offset is now sunk at the fold node, the legs and cascodes are
wider, and late in the start window a small switch joins the offset
filter's gate to the iref diode. The supply_sense bench, with an ideal
iref, gave the figures below. None of it is in the design yet.

| Corner | V-to-I (%/V) | Least cascode margin (V) | I(0.8 V)/I(0.3 V) |
|---|---|---|---|
| typical | 1.24 | 0.188 | 2.10 |
| slow_cold | 1.77 | 0.175 | 1.93 |
| slow_hot | 0.86 | 0.017 | 1.89 |
| fast_cold | 1.88 | 0.204 | 2.33 |
| fast_hot | 2.08 | 0.021 | 2.06 |

vbn stayed within 0.2 % of its operating point from 200 ns on, where the
earlier version still drifted by 6.8 % at typical. vbn still took 21 to
67 ns after en to come within 1 % (hand transient of the reference, the
V-to-I and the ring's tail load), so the 15 ns share is still missed. In
the merged circuit the startup deck at typical gave 49.4 ns in band 0 and
40.1 ns in band 3, but the merged start-up aid was not run at the other
corners with it.

With the rebuilt reference (now in the design) in the merged circuit,
the pushing deck gave 13.4 MHz/V at 783 MHz at typical and the power
deck 4.87 mW at 900 MHz. Neither was run at the other corners, and the
startup deck at typical missed in band 0 (ready 49.2 ns after en).
