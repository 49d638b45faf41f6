# Vsw at typical below its window

Vsw is the sum of a PTAT share (the beta multiplier voltage) and a CTAT share
(the Vgs of MN3) scaled by resistor ratios, and the two leg widths were fitted
so that slow_cold sits at 0.447 V and both hot corners at 0.547 V. The best
fit leaves 0.47 V at typical against the 0.48 to 0.50 V target.

The CTAT share is a threshold voltage, so it is higher at the slow process,
and Vsw at slow and typical at 27 C are nearly equal. With a linear
temperature slope the slow_cold ceiling (0.45 V) and the hot ceiling
(0.55 V) then leave at most 0.49 V at typical, and the curvature of the
moderate-inversion PTAT share takes another 0.01 to 0.02 V. An earlier fit
that reached 0.52 V at typical relied on MP1 and MN5 in triode at slow_cold
and was dropped. Meeting all three windows needs a CTAT share that is lower
at the slow process, which this topology does not have.
