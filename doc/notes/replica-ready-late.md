# Replica ready 55 ns after vbn in band 1

The same run (top deck, typical, band 1, 0.55 V) raised ready 63 ns after
en, so the kick held the ring for longer than the whole start-up budget.
The replica's inner nodes showed three causes.

1. The ceiling's estimate copied the base load only. With segment a on
   (band 1) the replica load is 1.35 times wider, so the estimate sat at 2.7
   times the replica's current density instead of 2, and the pull-up
   stopped 45 mV below the final vbp. The estimate now has the band
   segments too (M66 and M68, through the switches M65 and M67).
2. The pull-up stopped once the replica output came within 0.16 V of vref
   (a 1:8 pair into a 1:16 mirror). From there the weak-inversion amplifier
   moves vbp by about 1.5 mV/ns. The threshold is now about 70 mV (a 1:2
   pair into a 1:4 mirror).
3. The pull-up tail took 1/16 of the diode current, so vbp rose at about
   25 mV/ns in band 0. It now takes a quarter (M15, 4 um x 1 um), and the
   ceiling's tail (M59) is four times wider so that it can stop the faster
   pull-up. The ready comparator's tail (M27) is eight times stronger and
   its pair ratio 1:1.5, so that ready follows the replica within a few ns.

The estimate density was tried at 2, 1.5 and 1.75 times the replica's.
At 1.5 vbp overshot by 13 mV in band 0 at 0.3 V, and the replica output
took over 30 ns to return. At 1.75 the overshoot is 8 mV and ready rises 35
ns after en there (startup deck, typical), 10 ns after en in band 3 at 0.8
V. vbp still rises about 10 mV when the ring starts, through the load
gate-drain capacitance, and the amplifier takes it back over about 30 ns.
