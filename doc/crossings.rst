=====================================
Postar benches at the crossings
=====================================

1. Corners
==========

The sign-off corners pair slow devices with the low supply and fast devices
with the high supply. The crossings pair them the other way, and hold
typical devices against slow and fast passives. They are defined in the
crossings configuration beside the sign-off configuration and run by
``make crossings``, outside CI. The table lists them.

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

Each block's shortest bench was run once at each crossing on the schematic,
by ``make crossings`` on the design of the commit that adds this page. The
bias reference is held by bias_start, the replica loop by replica_loop, and
the V-to-I, ring, kick and converters together by top, which starts the
whole macro from en. The table gives the figures.

.. list-table::
   :header-rows: 1

   * - Crossing
     - bias_start ratio
     - replica_loop margin (deg)
     - top, band 1 at 0.55 V (MHz)
     - top, band 3 at 0.8 V (MHz)
     - top phases
   * - slow_cold_high
     - 1.00
     - 53.0
     - 842.6
     - 1431.4
     - 8
   * - fast_hot_low
     - 1.00
     - 64.8
     - 723.0
     - 1091.5
     - 8
   * - typical_rc_slow
     - 1.00
     - 64.7
     - 774.6
     - 1296.7
     - 8
   * - typical_rc_fast
     - 1.00
     - 63.6
     - 823.6
     - 1371.8
     - 8

3. Misses
=========

At fast_hot_low, in band 3 at 0.8 V, the replica does not regulate. vbp sits
at 0.082 V, the replica output lies 106 mV below vref and the loop gain is
5.5 dB, so the 118 degrees that replica_loop computes at that end are not
the margin of a working loop. The band 0 end (64.8 degrees) sets the
printed figure. The loads run out of range there, as they do at slow_hot
in the sign-off corners. The case is listed in the pending list and is not
mended yet. The startup, tuning and supply benches were not run at the
crossings.
