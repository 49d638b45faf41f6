# Bias supply rejection

The reference must hold iref and Vsw (vdd - vref) each within 2 %/V of the
supply at every corner, its share of the pushing budget (architecture,
section 4). The first cut moved them by up to 20 %/V. The reference now
meets the share at every corner with about a factor of 1.2 to spare at
slow_cold.

## 1 Cause

Two ground-referred drains take the whole supply step in a beta multiplier
with PMOS mirrors: the drain of the degenerated device (under the PMOS
diode) and the drain of the NMOS diode (under a PMOS mirror). A plain
cascode divides the step by its gain of 20 to 30 only. At 0.3 um to 0.5 um
the drain-induced threshold shift of the degenerated device then moves the
PTAT voltage directly, so the core current moved by 2 to 3 %/V even with
every mirror saturated. The swing sink sees the same problem at vref, which
follows vdd one for one. The first cut also had pcas at 0.22 V at slow_hot,
which put its bias stack in triode and left several cascodes below Vdsat.

## 2 Fix

The drain of MN2 is held by a regulated cascode: MNN senses it against the
source of MN2 and drives the gate of MN2C, so that node moves by 0.2 mV over
the 50 mV step at typical (1.7 mV with a plain cascode) and MN2 keeps one
Vgs of MNN across it at every corner. The swing sink has the same structure (MRA on MSWC). The
PMOS mirrors are 0.5 um with 0.5 um cascodes at the same density, all on
one gate bias pcas from the MB diode and RB, so that a move of pcas shifts
every mirror alike and leaves the ratios. The diodes of both mirror
families (pg, pc) are wide-swing, so the diode devices see the same Vsd as
their outputs.

The figures below are from the supply_sense testbench (DC points at the
corner supply and +-25 mV, band 0 at 0.55 V), with no operating point left
to the transient fallback.

| Corner | iref (uA) | Vsw (V) | iref (%/V) | Vsw (%/V) |
|---|---|---|---|---|
| typical | 19.26 | 0.441 | 0.43 | 0.41 |
| slow_cold | 18.25 | 0.455 | 1.74 | 1.57 |
| slow_hot | 19.68 | 0.505 | 0.33 | 0.31 |
| fast_cold | 19.37 | 0.395 | 0.29 | 0.28 |
| fast_hot | 21.93 | 0.461 | 0.71 | 0.76 |

At slow_cold the CTAT follower MN5 sits 24 mV below its Vdsat and sets
most of the remaining figure. At fast_hot MP2C and MP4C, the diode
cascodes, run 51 mV and 88 mV below Vdsat (the pc diode has only 0.33 V of
Vsg there). They sit inside the diode connection, so this costs accuracy
of the static ratio only and not supply rejection.

The reference draws 107 uA from vdd at typical against 81 uA in the first
cut. Of this, iref takes 19 uA and the swing sink 19 uA, and the pcas
branch (MB, RB, MNB) 25 uA, which buys its settling speed (see the note on
the settling after en).

## 3 Attempts

Every attempt was a DC run of the reference alone at the corner supply and
+-25 mV. The first four are from the first cut.

| Attempt | typical iref / Vsw (%/V) | slow_cold | slow_hot | fast_hot |
|---|---|---|---|---|
| first cut | 4.9 / 6.8 | 11.3 / 12.6 | 20.1 / 21.1 | 5.2 / 12.5 |
| MNBC 4 um wide | 4.7 / 6.6 | 14.2 / 15.2 | 17.8 / 19.3 | 4.5 / 12.0 |
| and MN2C 8 um x 1 um | 4.2 / 6.2 | 13.7 / 14.7 | 17.7 / 19.3 | 3.7 / 11.5 |
| and MB 1 um wide | 12.8 / 13.9 | 25.9 / 26.3 | 23.1 / 23.5 | 6.5 / 13.2 |
| resistor-biased cascodes in the core branches, 0.5 um | 2.9 / 5.8 | 5.4 / 7.9 | 9.1 / 13.9 | 3.1 / 7.0 |
| separate pcas branch fed by the sum current | no on state, a wiring slip (see the note on the low-current state) | | | |
| pcas from MB and RB on a PTAT sink, vcn from a long diode | 8.6 / 10.9 | 4.9 / 7.7 | 28.0 / 31.4 | 21.0 / 23.4 |
| and vcn diode resized, 1 um mirrors, 2 um sink cascodes | 1.7 / 3.6 | 2.2 / 4.2 | 2.7 / 5.3 | 2.0 / 4.0 |
| and 2 um sink mirror at four times the density | 1.7 / 2.8 | 2.2 / 3.5 | 2.7 / 4.1 | 2.0 / 3.0 |
| and regulated cascode on MN2, 0.5 um cascodes | 0.8 / 1.9 | 1.5 / 3.0 | 1.0 / 2.5 | 0.8 / 1.8 |
| and regulated cascode on the swing sink | 0.8 / 0.8 | 1.5 / 1.3 | 1.0 / 1.0 | 0.8 / 1.0 |
| final (0.5 um mirrors, faster start-up, Vsw refit) | 0.4 / 0.4 | 1.7 / 1.6 | 0.3 / 0.3 | 0.7 / 0.8 |

Two checks located the core's share before the regulated cascode. With pcas
forced to track vdd exactly, iP still moved by 2.7 %/V at typical, and with
vcn forced to a fixed level by 2.4 %/V, so neither cascode bias was the
cause. The drain of MN2 moved by 1.7 mV over the 50 mV step (a cascode gain
of 30) in both the 0.5 um and the 1 um core, which with the drain-induced
shift of MN2 accounts for the 0.14 % that iP moved.
