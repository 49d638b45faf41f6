# Pushing is held by the ring tails, not only by the V-to-I

A second rework of the V-to-I was built in a working copy of the macro on
the schematic core (before the core was drawn): the folded, cascoded
V-to-I of the corner-closing trials, resized for the full-scale ring, the
ring and replica tails moved from L = 0.5 um to 64 um x 1 um and 16 um x
1 um in the same finger counts, and a clamp that brings vbn up with the
bias. None of it is in the design yet.

## 1 What it gave

The figures are from the signoff benches on the schematic. The pushing
deck was the earlier one, which reads 15 to 30 ns after the ring starts.

| Figure | typical | slow_cold | slow_hot | fast_cold | fast_hot |
|---|---|---|---|---|---|
| V-to-I against vdd (%/V) | 1.96 | 2.54 | 2.02 | 2.22 | 2.36 |
| least cascode margin at 0.8 V (V) | 0.174 | 0.196 | 0.075 | 0.190 | 0.017 |
| pushing (MHz/V) | 104.3 | no value | 182.2 | 162.4 | 125.7 |
| top, band 1 at 0.55 V (MHz) | 824.1 | no ring | 645.5 | 1076.1 | 872.4 |

The V-to-I row of the project's own was met at every corner, but the top
deck lost the start from en at slow_cold: vbn came within 1 % only about
63 ns after en, against about 25 ns with the first-cut V-to-I, because the
last 30 to 40 mV of the folded branch's gate node slews on 7 uA across
about 4.6 pF of leg gates, and the first-cut start-up aid then overshot vbp
late. So it was not taken.

## 2 Cause of the remaining pushing

At typical in band 1 the pair's common source, which is the tail's drain,
moved by 0.89 V/V with vdd while vbn did not move (hand run of the pushing
points). The 64 um x 1 um tail moves by about 26 %/V of its drain voltage,
and a band's frequency follows the tail current as about I^0.53, so the
tails alone give about 26 x 0.89 x 0.53 = 12 %/V, or about 98 of the 104
MHz/V at typical, against the 4 %/V that the plan gives them. A 2 um tail
(hand DC run) still moves by 21 %/V of its drain voltage, because the
kit's halo devices keep most of their drain-induced barrier lowering at
any length. The share needs the tail's drain held still, by a cascode
between tail and pair with a bias that follows the tail current, and at
slow_cold that cascode and the tail must share the 0.30 V below the pair.
That changes the delay cell beyond its tail and needs the plan reviewed.

## 3 Attempts at pushing so far

1. First cut, uncascoded V-to-I: 281 to 427 MHz/V (earlier deck).
2. Folded, cascoded V-to-I on the 0.625-scale ring of the merged trial:
   13.4 MHz/V at typical only (corner-closing trials, section 4).
3. Folded V-to-I on the full-scale ring with 1 um tails (above): 104 to
   182 MHz/V, none at slow_cold, and the start from en lost at slow_cold.

The design as it stands reads 201 to 390 MHz/V with the deck that waits
for the replica loop (pushing deck, CI run named in the README).
