# Band 3 load current beyond the replica load at slow corners

The replica_loop bench prints a failing margin (-999) at slow_hot. Its band
3 point (220 uA of diode current) leaves vbp at 0.011 V and the replica
output 200 mV below vref, with a DC loop gain of -6.5 dB, so the loop does
not regulate and has no unity-gain crossing. At slow_cold the same point
leaves vbp at 0.048 V, 30 mV of error and 17.6 dB of loop gain.

The band 3 loads cannot carry 220 uA at 1.08 V with the swing held. With vbp
at 0.12 V, the floor the plan sets for the top of band 3, the replica (and so
each ring load) reaches vref only up to 142 uA at slow_hot (Vsw 0.55 V) and
171 uA at slow_cold (Vsw 0.45 V). The amplifier cannot change this. At 140
uA the loop regulates, with 82 degrees of margin at slow_hot and 73 degrees
at slow_cold.

The fix lies outside this block. Either the V-to-I gives less than about
140 uA at the top of band 3 at the slow corners, and the bench takes that
current there, or the ring load segments are made wider.
