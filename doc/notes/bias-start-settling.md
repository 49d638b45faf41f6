# Bias settling after en

The start-up share of the reference is 8 ns: iref and vdd - vref must lie
within 1 % of their settled values 8 ns after en rises, so that the macro
reaches full swing within 50 ns. The reference takes 12 to 21 ns, about
as long as the first cut. This is open.

## 1 Figures

The bias_start testbench prints settle_ns from a run with the supply up and
en rising at 10 ns through 10 k. The table below gives its figures.

| Corner | First cut (ns) | Now (ns) |
|---|---|---|
| typical | 20.2 | 11.9 |
| slow_cold | 18.7 | 17.9 |
| slow_hot | 18.9 | 20.7 |
| fast_cold | 17.7 | 18.5 |
| fast_hot | 21.3 | 19.1 |

The first-cut column is a run of the first-cut netlist in a hand deck with
the same loads and en drive.

## 2 Cause

At typical the injectors bring the core to its current within 3 ns of en,
but the core overshoots to 1.5 times its final current before stn falls,
and MNB, which mirrors the core, pulls pcas 0.2 V below its final level.
pcas then recovers through RB and the gate capacitance of eight cascodes
(about 3 ns a time constant). The swing sink starts last: while MSW still
carries no current, MRA sees xsw high and pulls vcs down to 0.35 V, so
MSWC has to be recharged by the MPR current once ns is up. Vsw therefore
starts to rise only 6 to 8 ns after en. At the slow corners the core
creeps for 5 to 10 ns after stn falls, at the pace of pcas.

## 3 Attempts

Each attempt is a transient of the reference with the testbench loads at
the five corners, settle time in ns after en.

| Attempt | typical | slow_cold | slow_hot | fast_cold | fast_hot |
|---|---|---|---|---|---|
| injectors on n1 and vcn, 1 k on en | 11.4 | 18.8 | 19.3 | 17.2 | 17.8 |
| as above, pcas branch at iP instead of 2 iP | 15.4 | 22.7 | 29.2 | 18.5 | 18.8 |
| 10 k on en (testbench loads) | 18.4 | 16.5 | 21.7 | 18.5 | 19.2 |
| twice the MPR current | 18.4 | 17.5 | 23.1 | 18.5 | 19.2 |
| 0.15 pF MIM across RB | 19.1 | 17.1 | 23.9 | 19.7 | 19.3 |
| weaker pcas pull (MSU2 0.3 um x 2 um), kept | 11.9 | 18.1 | 20.7 | 18.6 | 19.1 |
| and MDET 2 um x 1 um (earlier release) | 15.3 | 24.7 | 30.2 | 14.4 | 15.7 |
| and MDET 0.5 um x 1 um (later release) | 22.3 | 24.8 | 21.1 | 20.7 | 23.2 |

Reaching 8 ns needs the core to arrive without overshoot and pcas, vcn and
vcs to be preset near their final levels, for example by a start-up that
lets go on the core current reaching about 80 % and injects into the
cascode gates through current-limited paths sized to their capacitance.

## 4 In the macro

The startup testbench was run at typical with this reference and, for
comparison, with the first-cut reference, in the merged circuit of the
corner-closing trials (folded V-to-I, scaled cell, start-up aid leaf),
which is not the design as it stands. In the design, the CI run of
0e240b9 put vbn within 5 % of its final value 20.6 ns after en in band 0
at typical, against 17.2 ns with the first-cut reference (CI run of
c372bcb). The first cut raises Vsw within
4 to 6 ns of en (with an overshoot to 0.64 V), this reference within 6 to
8 ns, so vbn and ready come about 5 ns later.

| Figure at typical | First-cut reference | This reference |
|---|---|---|
| vbn settled, band 0 at 0.3 V (ns) | 28.1 | 32.4 |
| ready, band 0 at 0.3 V (ns) | 45.3 | 49.2 |
| vbn settled, band 3 at 0.8 V (ns) | 29.4 | 35.0 |
| full swing, band 3 at 0.8 V (ns) | 37.6 | 43.6 |
| full swing, band 0 at 0.3 V (ns) | 9999 | 9999 |

Parking pcas at vss while en is low, so that the cascodes conduct from the
first instant, was tried as well. pcas then rose above its final level
before the core current arrived, the core stalled, and the settling grew
to 29 to 43 ns.

