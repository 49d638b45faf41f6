# Postar layout rule checks

## 1 Description

The drawn core is checked for two of the kit's rules by a script of the
project's own, in addition to the kit's DRC: the latch-up rule LU.b and the
spacing beside wide metal lines. The script reads the GDS with KLayout's
Python module, flattens the named top cell and works on merged regions. It
takes the layer numbers from the layer properties of the kit's KLayout
technology (IHP SiGe 130nm technology), because the kit's EDI stream layer
mapping table for SG13 lists only the metals and vias.

```
make layout_rules GDS=build/FILE.gds TOP=CELL
```

`make layout_check` draws the core and runs the script on it, and `make
test` (which CI runs) depends on it, so a violation fails CI. On the drawn
core the worst N+ area lies 9.19 um from a tie, with no LU.b and no
wide-line spacing violation.

## 2 LU.b

Every part of an N+ area outside an N-well must lie within 20 um of a
substrate tie. The regions are derived as in the table below.

| Region | Derivation |
|---|---|
| N+ area | Activ not pSD, not nSD.block, not NWell |
| substrate tie | Activ and pSD, not NWell, not PWell.block, overlapping a Cont |

A P+ area without a contact ties nothing, so it is not counted as a tie,
although the kit's deck counts it. The distance of a point is the Euclidean
distance to the nearest tie. The worst figure is the largest distance of
any point of any N+ area, found by growing the ties by a disk of radius d
(Minkowski sum) and bisecting the smallest d whose grown ties cover the N+
areas, to 5 nm. The disk is a 128-sided polygon inscribed in the circle,
which understates d by at most 0.03 % between its corners, so a distance can
be overstated by at most 6 nm near 20 um and never understated. A distance
of exactly 20 um passes.

Each N+ area with a part beyond 20 um is one violation, reported at its
farthest point with its own worst distance. A layout with N+ areas and no
tie prints 9999 as the worst figure, and one without N+ areas prints 0.

## 3 Wide-line spacing

The space beside a wide line is checked where the two edges run parallel
for more than a given length. The rules are listed below.

| Rule | Layer | Line wider than (um) | Parallel run more than (um) | Space at least (um) |
|---|---|---|---|---|
| M1.e | Metal1 | 0.30 | 1.0 | 0.22 |
| M1.f | Metal1 | 10.0 | 10.0 | 0.60 |
| M2.e to M5.e | Metal2 to Metal5 | 0.39 | 1.0 | 0.24 |
| M2.f to M5.f | Metal2 to Metal5 | 10.0 | 10.0 | 0.60 |
| TM2.bR | TopMetal2 | 5.0 | 50.0 | 5.00 |

Only the drawing datatype of each layer is read. A line is wide where it
survives an opening by half the width (shrunk, then grown back), so a line
of exactly the threshold width is not wide, and a line that is wide over
part of its length is wide only there. The space and notch check runs on
the whole layer with the projection metric, shielded, and keeps edge pairs
whose edges project onto each other by more than the run length. A pair
counts where the part of one of its edges that bounds a wide line runs
beside the other edge for more than the run length. Overlapping pairs form
one violation, reported with the smallest space and the longest run among
them.

Note that checking the layer against its own wide part (a separation check)
misses every space between two wide lines, because the edges of the wide
part coincide with those of the layer and shield the pair. The kit's DRC
deck is written that way. It was run with its metal1, metaln and topmetal2
tables on small layouts written for the comparison and not kept: two
0.31 um Metal1 lines 0.21 um apart over 5 um, two 0.40 um Metal2 lines
0.23 um apart over 5 um, and two 5.1 um TopMetal2 lines 4.9 um apart over
60 um. It reported no violation on any of them, while it did report M1.e,
M2.e and TM2.bR with a narrow line in place of the second wide one. This
script reports one violation on each of the six.

## 4 Output

The script prints the figures below, one per line as
`layout_rules.NAME VALUE`, and then one line per violation that gives the
rule, the layer, the location in um, the measured and the required value.

| Figure | Meaning |
|---|---|
| lub_nplus_areas | N+ areas outside N-wells |
| lub_ties | substrate ties |
| lub_worst_um | largest distance from an N+ point to the nearest tie (um) |
| lub_violations | N+ areas with a part beyond 20 um |
| wide_space_violations | wide-line spacing violations over all layers |

The exit status is given in the table below.

| Status | Meaning |
|---|---|
| 0 | no violation |
| 1 | at least one violation |
| 2 | no check was made: the file is missing or unreadable, the top cell is missing, the layer table lacks a layer, or the cell has no Activ or no Metal1 |

## 5 Tests

`make test` runs the known-answer cases below, which write small GDS files
into build/tests/ and run the script on each. They take about 8 s.

| Case | Layouts |
|---|---|
| rules_lub_threshold | N+ at 19.9, 20.0 and 20.1 um from a tie |
| rules_lub_diagonal | N+ corner at 19.94 and 20.08 um on the diagonal |
| rules_lub_wells | N+ partly in an N-well (19.0 and 21.0 um left outside), N+ under nSD.block |
| rules_lub_no_tie | the only P+ without a contact, in an N-well, under PWell.block |
| rules_lub_two_areas | two N+ areas at 25 and 30 um |
| rules_lub_subcell | tie in a placed subcell, N+ at 19.9 and 20.1 um |
| rules_m1_width | 0.21 and 0.23 um beside lines 0.31, 0.30 and 0.29 um wide |
| rules_m1_run | runs of 0.9, 1.0 and 1.1 um at 0.21 um |
| rules_m1_counting | two wide lines, a wide line between two lines, a notch |
| rules_m1_wide_part | a line wide over 0.9, 1.0 and 1.1 um beside a 5 um neighbour |
| rules_m1_slanted | 45 degree lines at 0.209 and 0.226 um |
| rules_m1_10um | M1.f at both sides of the width, run and space limits |
| rules_metal2_to_5 | 0.23 and 0.25 um beside 0.40 and 0.38 um lines, runs of 0.9 and 1.1 um, M3.f, two wide Metal2 lines |
| rules_topmetal2 | 4.9 and 5.1 um space, 5.1 and 4.9 um width, runs of 49 and 51 um, two wide lines |
| rules_bad_files | a missing, a garbled and an empty file |
| rules_bad_top | a missing top cell, a cell without Activ |
| rules_bad_layers | a layer table without pSD, a PDK_ROOT without the kit |
