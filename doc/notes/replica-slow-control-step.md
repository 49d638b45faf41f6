# Control steps inside one run did not settle

The first tuning deck at typical stepped the control from 0.3 V to 0.8 V at
30 ns within one run and printed a lower frequency at 0.8 V than at 0.3 V in
every band (band 3: 784 MHz at 0.3 V, 655 MHz at 0.8 V). The power and
pushing decks interpolated their control voltage from the same two points
and ran far from 800 and 900 MHz.

Cause: a larger tail current needs a lower vbp, and after the start-up aids
have let go, only the replica amplifier moves vbp, at about 1 mV/ns at the
bottom of the current range. 18 to 33 ns after the step vbp was still near
its 0.3 V value, so the loads were too weak and the swing too large.

Fix: every control point of the tuning, cover800, phase, power, pushing and
curves decks runs from its own operating point (30 ns runs, 25 ns in the
curves deck), which costs the same simulated time as the stepped runs. The
replica loop's slow large-signal response stays as it is. A PLL moves the
control far more slowly.
