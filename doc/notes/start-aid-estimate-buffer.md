# Start-up aid with a replica estimate and a buffer, not taken

A start-up aid was built in a working copy of the merged trial circuit
(scaled cell, drain-switched segments, fixed load parts, folded V-to-I),
with the cell and replica loads widened by 1.3 so that the replica
regulates in band 3 at 0.8 V at the slow corners. The runs below are hand
transients of the reference, the V-to-I and the replica with the ring's
gate load (tails and load gates as devices), from en rising at 1 ns, and
two whole-macro runs of the top deck. None of it is in the design.

## 1 Circuit

The estimate was a half-scale copy of the replica load (every segment,
fixed part and drain switch) carrying half the replica tail current from
vbn, with its gate tied to the bottom of a PMOS cascode whose source is
the load's drain. The cascode's gate sat one NMOS Vgs below vref, so the
copy's drain lay near vref and its gate settled where a load at the
replica's density drops Vsw. While the aid's preset was on, a buffer with
complementary input pairs (60 uA tails, 1:2 outputs) drove vbp to the
estimate. The preset ended 8 to 13 ns after the level detector saw vref
and the replica output more than a quarter of vdd below vdd. Ready was
the detector of the earlier aid (level, two-sided window, 3 ns hold,
latch).

## 2 Results

The table lists what was seen, each from the hand transient unless named.

| Point | Estimate against settled vbp | Remark |
|---|---|---|
| typical, band 0, 0.3 V | +15 to +20 mV | ready 62.6 ns after en; vbn rose only 21 to 29 ns after en |
| typical, band 3, 0.8 V | | ready 42 ns after en |
| slow_cold, band 0, 0.3 V | +23 mV | the preset ended with vbp 80 mV above the estimate, and the amplifier then closed the gap at about 1 mV/ns |
| slow_cold, top deck, band 1, 0.55 V | | no ring within 80 ns: vbn rose 28 to 32 ns after en, and the buffer had first followed the empty estimate up to 0.74 V |

A PMOS-input buffer alone ran out of input range above about 0.4 V of vbp
(its tail node reached vdd), and an NMOS pair behind PMOS followers went
into triode, because the followers lifted both inputs by 0.55 to 0.7 V.

## 3 Why it was not taken

In band 0 at 0.3 V the replica output moves by about 25 mV for each mV of
vbp, because the load is close to saturation there. A window of 18 mV on
the replica output therefore asks for vbp within about 1 mV, which only
the replica loop itself reaches. Its unity-gain frequency there is 6.0 to
16.7 MHz over the corners for the design (replica_loop, CI run of b5c14a8)
and 16.6 to 27 MHz with the widened loads (hand AC runs of the same loop
cut), held down by the replica output pole at about 40 to 55 MHz. From
the end of the preset, 9 mV above the settled vbp, the loop took 16 ns
more to bring the replica output into the window at typical (hand
transient), and at slow_cold, from 80 mV above, it moved vbp at about
1 mV/ns. The amplifier variants below did not change that.

| Amplifier | Band 0, 0.3 V | Band 3, 0.8 V |
|---|---|---|
| Merged circuit's amplifier (one iref finger, about 10 uA) | 16.6 MHz, 64.7 deg | 7.0 MHz, 86.7 deg, 38 dB |
| 46 uA a side, 5 kohm between the sources, loads as drawn | 50 MHz, 18 deg | 30 MHz, 74 deg, 19.8 dB, replica 29 mV below vref |
| Same with 20 kohm, loads as drawn | 29 MHz, 45 deg | 15 MHz, 88 deg, 15.6 dB, 48 mV below vref |
| Adaptive tail (rectified pair current difference, gain 0.9) | 19 MHz, 46 deg | 8.6 MHz, 79 deg |
| Input pair 1.5 um wide, MIM 14 um x 14 um | 18 MHz, 65 deg | |

All at typical, with the widened loads unless marked (unity-gain
frequency, phase margin, and for band 3 the DC loop gain). For a
single-stage amplifier the slew rate over the unity-gain frequency is
about 2 pi times the effective overdrive divided by the replica gain, so a
faster slew at the same bandwidth costs DC gain, and the degenerated
versions left the replica 30 to 80 mV off vref at the top of band 3.
