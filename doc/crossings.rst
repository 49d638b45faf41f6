=====================================
Postar benches at the crossings
=====================================

1. Corners
==========

The sign-off corners pair slow devices with the low supply and fast devices
with the high supply. The crossings pair them the other way, and hold
typical devices against slow and fast passives. They are defined in the
crossings configuration beside the sign-off configuration and run by
``make crossings``, outside CI. The replica loop's row at slow_cold_high
is also held in CI, by the crossing configuration. The table lists them.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Devices
     - Supply (V)
     - Temperature (C)
     - Resistors and capacitors
   * - slow_cold_high
     - ss
     - 1.32
     - -40
     - wcs
   * - fast_hot_low
     - ff
     - 1.08
     - 125
     - bcs
   * - typical_rc_slow
     - tt
     - 1.20
     - 27
     - wcs
   * - typical_rc_fast
     - tt
     - 1.20
     - 27
     - bcs

2. Results
==========

Each block's shortest bench was run once at each crossing by ``make
crossings``, on the design of commit 2de5dfa: the drawn core as
extracted, the other blocks as schematics. The bias reference is held by
bias_start, the replica loop by replica_loop (the worst of band 0 at 0.3 V,
band 1 at 0.55 V and band 3 at 0.8 V, by double injection at the
amplifier's input), and the V-to-I, ring, kick and converters together by
top, which starts the whole macro from en. The table gives the figures.

.. list-table::
   :header-rows: 1

   * - Crossing
     - bias_start ratio
     - bias_start settling (ns)
     - replica_loop margin (deg)
     - top, band 1 at 0.55 V (MHz)
     - top, band 3 at 0.8 V (MHz)
     - top phases
   * - slow_cold_high
     - 1.00
     - 20.9
     - 54.2
     - 842.5
     - 1431.4
     - 8
   * - fast_hot_low
     - 1.00
     - 14.6
     - -999 (section 3)
     - 747.3
     - 1147.4
     - 8
   * - typical_rc_slow
     - 1.00
     - 21.1
     - 66.8
     - 776.3
     - 1306.1
     - 8
   * - typical_rc_fast
     - 1.00
     - 13.4
     - 66.9
     - 828.5
     - 1394.0
     - 8

3. Misses
=========

At fast_hot_low, in band 3 at 0.8 V, the replica does not regulate. vbp sits
at 0.081 V, the replica output lies 141 mV below vref, the amplifier's tail
has no headroom left (-0.10 V) and the loop gain at low frequency is 6.9
dB, so replica_loop prints -999 for the crossing, as it does for any point
that is not a working loop. Band 0 at 0.3 V has 73.7 degrees there and
band 1 at 0.55 V 85.4 degrees. The loads run out of range there, as they
do at slow_hot in the sign-off corners. The case is listed in the pending
list and is not mended yet.

At slow_cold_high the replica loop keeps 54.2 degrees at the band 0 end,
the least of the corners and crossings at which it regulates; the crossing
configuration holds it as a row.

The bias_start deck first stopped at slow_cold_high with "timestep too
small" on en in its 100 us ramp, under the relative tolerance of 1e-3 that
the macro decks now use; the deck keeps 1e-4 and then passes. The startup,
tuning and supply benches were not run at the crossings.
