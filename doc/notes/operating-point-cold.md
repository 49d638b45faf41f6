# No operating point at the cold corners

The first whole sign-off run found no ring oscillating at slow_cold or
fast_cold: every run of the tuning, cover800 and phase decks stopped at
"Transient op failed". At typical a plain op of the macro with en high
failed too, and only the transient op that ngspice tries last had found the
decks' starting point.

The reference, the V-to-I and the replica each solve alone at slow_cold,
but with the ring and the bench sources added, gmin stepping, source
stepping and the default transient op all ended in NaN node voltages. Which
decks failed changed with the supply's source resistance (0.5, 0.1 or
0.001 ohm) and with rshunt, so no single element was at fault.

Fix: every deck sets the transient op to a 20 ns ramp (optran). Run on the
macro at every corner, in every band, at 0.3 V and at 0.8 V, it found the
operating point each time, without rshunt and with the supply's 0.5 ohm.
