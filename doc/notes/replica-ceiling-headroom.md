# Start-up ceiling without headroom at slow_cold

The first ceiling compared vbp with the saturated-load estimate through an
NMOS pair. In the start-up transient at slow_cold with 30 uA of diode
current, vbp overshot its final value by 56 mV and was still 40 mV high
245 ns later, with the replica output 380 mV below vref.

At slow_cold the estimate and vbp sit near 0.33 V, below the Vgs of an NMOS
pair at -40 C, so the pair and its tail had no headroom and the ceiling did
nothing. The pair is now PMOS (M60, M61) with its tail (M59) on the estimate
node, and it steers its current straight into boost_p. The overshoot at the
same point fell to 16 mV. At typical, 30 uA, the overshoot is 3 mV.
