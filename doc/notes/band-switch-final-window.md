# Band change read against a frequency still in its overshoot

The band_switch deck switches band1 at 95 ns and took the final frequency
from the last ten periods of a run that ended 55 ns after the edge. At
slow_cold the frequency overshoots after the change and is still falling
then, so the 2 % band was drawn around a value about 2 % high and the
overshoot's tail counted as settled. The row printed 40.5 ns at slow_cold
on the design of commit 050582f.

The run now ends 200 ns after the edge. Over its last 100 ns the frequency
moves by less than 0.2 %. On the design of commit 050582f the lengthened
deck gives 50.0 ns at slow_cold against a final 930.7 MHz, just over the
50 ns of the row, and 31.8 ns at typical (signoff sim of band_switch on
that commit). With the replica loop mended (see the note on the replica
loop margin) the overshoot at slow_cold is 0.6 % and the row reads 39.2 ns
there and 32.5 ns at typical (signoff sim of band_switch on commit
1195aeb). The longer run costs about 240 s of CPU at each of the two
corners.
