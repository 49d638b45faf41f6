# Bias-lost detector on a supply ramp

The latch of ready is cleared while the reference current is absent, by an
iref finger against a weak PMOS (bias_lost). The first weak device was
0.15 um x 20 um, as in the reference's own start-up detector. On a 10 ns
supply ramp with en tied high its node fell to -0.25 V through the next
inverter's gate capacitance and then rose at about 8 mV/ns, so bias_lost
stayed low for the whole ramp. The latch was then left to power up by
chance, and vbp followed vdd to 1.1 V through the MIM capacitor (hand
run of the ramp_start deck at typical, band 0).

## Fix

The weak device is 0.15 um x 2 um, a 2 um x 2 um MIM capacitor ties its
node to vdd, and the iref finger is 1 um wide. bias_lost now follows the
ramp, holds the latch clear and holds vbp at vss until iref rises, about
14 ns after the supply reaches 1.08 V at typical.
