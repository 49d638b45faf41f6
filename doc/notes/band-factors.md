# Band steps came out smaller than the current steps

The plan scales both the tail current and the load width by the band
factors, so that the frequency should scale with the current. The first
load segments were 0.20 and 0.44 of the base width, so the bands carried
1.00, 1.20, 1.44 and 1.64 times the base current, and the frequency steps
came out smaller than the current steps.

Cause: the frequency follows the tail current as about I^0.6, not I, since
the swing also changes and the added load segments bring their own
gate-drain charge onto every ring node.

Fix: the load segments are 0.35 and 0.85 of the base width (5.6 um and
13.6 um against 16 um) and the V-to-I band legs scale the same way, so the
bands carry 1.00, 1.35, 1.85 and 2.20 times the base current. The
frequency steps are printed by the tuning deck (f_low of each band).
