# Bias start-up detector let go at 1 % of the current

After the operating point of the whole macro was made to solve at every
corner (see the note on the cold operating point), its state at slow_cold
had vref at vdd: the reference sat at about 1 % of its current, with the
start-up off and every cascode off (pcas at 0.83 V).

Cause: MDET, the detector, was an equal copy of MN1. At n1 = 0.076 V it
already matched the 56 nA of MWK, so stn sat at the inverter threshold and
injection stopped long before the cascode bias had current. A 30 ns run
from that state stayed in it.

Fix: MDET is 2 um x 1 um, a sixth of the W/L of MN1, so it lets go only at
a sixth of MN1's current at the same n1. The operating point at slow_cold
then has n1 at its normal 0.43 V with stn low. At nominal current MDET still
carries about 1 uA against the 0.1 to 0.5 uA of MWK.

With the reference on, the same operating point at slow_cold still has vbn
near 0.14 V at 0.3 V and vbp near vdd, so the V-to-I and the replica have
DC states of their own that their start-up paths (driven by the rise of en)
do not reach. This is open.

In the rebuilt reference MN1 is 1.5 um x 0.5 um and MDET 1 um x 1 um, a
third of its W/L. The core now regenerates from the detector threshold on
its own, so the detector may let go earlier. A sixth (0.5 um x 1 um) kept
the injectors on past the point where the core overshoots and slowed the
settling at every corner (see the note on the settling after en).
