# Replica loop start-up at low load current

With the amplifier alone, vbp rose from vss at well under 1 mV/ns at 30 uA
of diode current, so the loop would have taken several hundred nanoseconds
to start. A first start-up pull-up, which sourced into vbp until the replica
output came within about 40 mV of vref, overshot vbp by 90 mV at typical and
30 uA, and the amplifier needed more than 100 ns to pull it back (start-up
transients of the replica with the ring gates on vbp).

At 30 uA the replica load is saturated, so the replica stage has a gain of
10 to 21 and its output pole sits at 23 to 31 MHz. The phase margin then
holds the amplifier transconductance near 5 to 10 uS, which in weak
inversion leaves it well under 1 uA of output current, and residual vbp
errors are corrected at under 1 mV/ns. The replica output also lags vbp by
about 2 ns there, so a pull-up steered by the replica output alone stops
too late.

The block now has a pull-up (M15 to M24) with a 0.16 V threshold on the
replica error, a ceiling (M56 to M61) that tapers the pull-up off as vbp
passes a saturated-load estimate, and a floor (M25, M26) that helps at the
top of band 3. All three run only while boost is high, that is from en
until ready. The 0.1 V/ns slew and the 15 ns settling targets are still not
met at the bottom of the current range. At 30 uA, ready rises 34 to 80 ns
after vbn has settled and vbp is within 5 mV of its final value after 38 to
171 ns (slow_cold is the slowest, after a 16 mV overshoot). At 85 uA the
figures are 13 to 38 ns and 16 to 39 ns.
