# Drawn core slower than its schematic

The extracted core runs 13 to 16 % below its schematic on the core bench
(band 1, 0.55 V, 20 fF on each ring output), and misses the core's own
frequency window at slow_hot. The schematic core carries no wire loads. The
figures are listed below.

| Corner | Schematic (MHz) | Extracted (MHz) | Change | Ring wiring, sum of eight (fF) | Kept |
|---|---|---|
| first layout, complements side by side | 601 (phase 0: 69) | |
| each phase away from its complement | 521 (phase 0: 55) | yes |
| three load pairs in one row | 503 | yes |
| tracks at 1.0 um instead of 0.6 um pitch | 476, core 18 um taller | no |
| PMOS dummies removed (see the note on the operating point) | 494 | yes |
| Metal3 tracks 0.2 um instead of 0.3 um wide | 465 | yes |
| Metal5 buses 0.3 um instead of 0.38 um wide | 457 | yes |
| buses at 1.6 um instead of 1.2 um pitch | 439 | yes |
| Metal4 columns 0.2 um instead of 0.3 um wide | 435 | yes |

Coupling between complementary nets counts twice, so those were separated
first; neighbouring phases differ by 45 degrees and cost little. The last
four changes together raised the extracted frequency by about 1 %. The rest
of the loss comes with the drawn sizes, since the pair alone is 24 um wide.
