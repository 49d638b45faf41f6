# The kick's latch can power up released on a supply ramp

On a 10 ns supply ramp with en tied high (ramp_start deck, fast_hot, band
0 at 0.3 V) the kick's own latch (released) came up set about 5 ns into
the ramp, with ready still low and vbp held at vss. The kick therefore
never held out0 low and out4 high, and the ring started by itself about
50 ns into the run, before ready rose at 59 ns. The row's figure there
(44.4 ns) rests on that start. A run with no such asymmetry can sit at
the balanced state, which is the case the kick exists for.

Cause: the latch in postar_kick is set by ready and cleared only by en
low. With en tied high en never falls, so the latch powers up in whichever
state the ramp leaves it. The start-up aid now latches ready itself and
clears it while the reference is down, so the kick's latch is no longer
needed; releasing the kick on ready alone, or clearing its latch while
ready is low, is the fix. The kick is in the drawn core, so the fix goes
with a redraw of the core and is open (kick_power_up on the pending list).
