# V-to-I start helper stepped vbn when it let go

With the kick and the replica fixed, the top deck at typical (band 1,
0.55 V) showed vbn rising 14 mV, 3 %, 57 ns after en, and the frequency
moving with it. Band 3 at 0.8 V stepped by 22 mV at the same time.

Cause: for the start window, MLX and MNC put a copy of twice the base leg
and twice the vbn diode on vbn. The band legs (0.35 and 0.85 of the base)
had no copy, so in bands 1 to 3 the diode ran at a lower current density
during the window than after it.

Fix: the helper is removed. vbn now reaches 90 % about 19 ns after en in
band 0 at 0.3 V instead of 17 ns, and no longer steps in any band.
