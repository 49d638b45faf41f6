# Converter duty cycle under local mismatch

## 1 Observation

This is an open item. The converter meets 45 to 55 % at every corner without
mismatch, but a mismatch run at typical and 1.4 GHz (the kit's mos_tt_mismatch
library, one sample per seed) spreads the duty cycle widely. The table lists
the results.

| Input, single-ended peak to peak | Samples | Mean    | Sigma  | Range            |
|----------------------------------|---------|---------|--------|------------------|
| 0.2 V                            | 20      | 50.8 %  | 4.6 %  | 44.6 to 61.1 %   |
| 0.4 V                            | 20      | 49.2 %  | 2.0 %  | 45.3 to 54.2 %   |

## 2 Cause

Runs with mismatch on one group of devices at a time (12 samples each, 0.2 V
peak to peak) give a sigma of 3.3 % for the mirrors, 2.9 % for the input pair
and 1.0 % for the first inverter. The mirrors and the pair are small devices
at L = 0.13 um, chosen for speed and for a small load on the ring nodes.

## 3 Status

No fix is in this cut. Larger mirror and pair areas would cut the spread but
add input capacitance on the ring nodes and slow the OTA at slow_cold. The
specification has no row on converter duty cycle, and the adjacent-phase row
is taken at the ring outputs.
