# Ready window wider than its pairs

The first window comparators of the latched ready had a 1:2 pair on each
side and a second stage of 0.5 um x 0.13 um PMOS against a 0.5 um x
0.5 um NMOS load on iref. A DC sweep of the block alone put the edges at
+40 to +68 mV and -60 to -92 mV from vref over the corners, where the
pairs alone give about 25 mV. In the first macro runs ready rose with the
replica output 44 mV above vref at typical.

## Cause

At balance the second-stage PMOS sits at the mirror diode's gate voltage
and carried about a quarter of its load current, so the first stage had to
leave balance by a wide margin before the output changed state. The level
comparator had the same fault, 40 to 70 mV off its tap at the slow corners.

## Fix

Each second stage is now a PMOS of twice the mirror diode's W/L, which at
balance carries the whole tail current, against a load equal to the tail.
The pairs are 2:3 (upper) and 4:1 (lower) on tails of 1/16 of the iref
diode, which gives +20 to +28 mV and -67 to -95 mV (beyond -100 mV at
slow_hot), and the level trips at the tap (0.27 to 0.34 V below vdd). A
3.4:2 lower pair gave -26 to -39 mV, inside the replica's own error at
the top of band 3 (-54 mV at fast_hot, -80 mV at slow_hot in the
replica_loop deck), where ready would never have risen. The mirror diodes were moved to
the other side of each pair, so that every output is true only while its
stage is biased and false while the bias comes up.
