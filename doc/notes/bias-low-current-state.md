# Bias held at a fifth of its current

Three trial cores of the reference settled, in the operating point and in
a transient from en, at about 1.6 uA of PTAT current against 7 uA, with
stn at 0.58 V, the start-up half on and MN2 in triode. The operating point
with the start-up removed fell to zero current even from nodesets at the
intended levels.

Cause: when the resistor that set pcas was taken out of the MN2 branch,
the drain of MN2C stayed on pcas instead of moving to pg. The current of
MN2 then fed the cascode bias and never reached the PMOS diode, so the
core had no loop gain and no on state. The start-up found an equilibrium
of its own at the detector threshold, injecting just the current that the
core failed to regenerate.

Fix: MN2C drains into pg. A half-on start-up (stn between the rails in the
operating point) is the sign of a core that cannot regenerate at that
current, so the reference is now also checked from nodesets that put every
node at its off level, where the operating point must still land on the
full current.
