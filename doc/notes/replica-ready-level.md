# Ready comparator output level

In an operating point at fast_hot with 30 uA of diode current, the block
drew 69 uA against 44 uA expected, 25 uA of it through the NOR gate that
formed ready. The comparator output node sat at 0.59 to 0.64 V, because it
cannot fall below the tail node of its input pair, about vref less one Vgs.
The same point had the loop error (+17 mV) within 14 mV of the ready
threshold.

The comparator output now drives a PMOS stage (M62) with a weak load on vbn
(M63), which gives a full logic level, and two inverters form ready. M64
holds that level low while en is low, so ready stays low without a gate on
en. The pair ratio is 1:2 with a 2 um tail, which sets ready once the replica
output is 30 to 65 mV above vref (low to high current, cold to hot) and
leaves at least 12 mV between the loop error and the threshold at every
corner.
