* ============================================================================
* ring_start.inc  ring outputs started on their running pattern
* ============================================================================
* Each output k starts at vdd - 0.12 - 0.1 sin(k 45 deg), close to the
* running ring, so that the replica loop is hardly disturbed when the ring
* is let go. Started from stage 0 alone (ring0 at 0.7 V), vbp was knocked
* 10 mV off and took about 50 ns to return, and the frequency measured over
* 15 to 30 ns was 1.6 % low at typical in band 0 at 0.3 V.

.ic v(xtop.ring0)={vdd-0.12}      v(xtop.ring4)={vdd-0.12}
.ic v(xtop.ring1)={vdd-0.12-0.07} v(xtop.ring5)={vdd-0.12+0.07}
.ic v(xtop.ring2)={vdd-0.12-0.10} v(xtop.ring6)={vdd-0.12+0.10}
.ic v(xtop.ring3)={vdd-0.12-0.07} v(xtop.ring7)={vdd-0.12+0.07}

* These decks start from the running bias, which is solved by source
* stepping alone. gmin stepping failed at most of their points after up to
* 3000 iterations, about half of a tuning point's time, and where it did
* solve, source stepping gave the same state (every node within 0.7 mV over
* the tuning deck's eight points at each corner). The decks that start with
* en low keep ngspice's default order: source stepping alone missed their
* all-off state at some corners and moved the start-up figure at fast_hot.
.option gminsteps=0
