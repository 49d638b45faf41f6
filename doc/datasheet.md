# Postar datasheet

## 1 Description

Postar is an eight-phase ring VCO hard macro on IHP SG13G2 (sg13_lv
devices) for the clock PLL of an automotive sensor-interface chip. Four
differential delay cells form a ring with one crossed connection, so the
eight ring nodes are 45 degrees apart. Each cell is an NMOS pair with an NMOS
tail and PMOS loads in triode. A replica of one half cell holds the low level
of the outputs a fixed swing (Vsw) below vdd, so the tail current sets the
frequency. The V-to-I turns the control voltage into the tail current and
adds a band offset from the bias reference, and band0 and band1 scale both
the current and the load width. Eight CML-to-CMOS converters give
rail-to-rail phases.

The core (the four delay cells, the kick and the replica) is drawn, and
every figure in this datasheet comes from it as extracted, with the
reference, the V-to-I, the start-up aid and the converters as transistor
schematics.

## 2 Pins

The macro has the pins below.

| Pin | Direction | Function |
|---|---|---|
| vdd | supply | 1.08 to 1.32 V for the oscillator, bias and converters |
| vddd | supply | 1.08 to 1.32 V for the test logic |
| vss | ground | common ground |
| vctrl | analog in | 0.3 to 0.8 V from the PLL loop filter |
| band1, band0 | in | band select, band = 2 band1 + band0 |
| en | in | enable; low powers the macro down, holding ph0 to ph7 low and the ring nodes at vdd |
| ph0 to ph7 | out | CMOS phases in ring order, each loaded by 10 fF; under mismatch their steps were seen far outside the 45 degrees of the adjacent-phase row, which holds at the ring outputs, so ph0 to ph7 are not held to that row |
| ref_clk | in | 20 MHz test reference (test logic not built yet) |
| test_en | in | test mode (test logic not built yet) |
| test_out | out | serial count; tied low until the test logic is built |

## 3 Bands

Each band scales the tail current and the load width by the same factor.

| Band | band1 | band0 | Current and load factor |
|---|---|---|---|
| 0 | 0 | 0 | 1.00 |
| 1 | 0 | 1 | 1.35 |
| 2 | 1 | 0 | 1.85 |
| 3 | 1 | 1 | 2.20 |

A band does not hold the range over temperature. At the slow and at the
fast corners no band covered 700 to 900 MHz at both ends of the
temperature range (tuning deck, CI run named in the README). Band 1, which
covers the range at slow_cold, reaches only 758.0 MHz at 0.8 V at slow_hot;
band 2, which covers it at slow_hot, starts at 703.3 MHz at 0.3 V at
slow_cold; band 0, which covers it at fast_cold, reaches only 845.1 MHz at
0.8 V at fast_hot; and band 1, which covers it at fast_hot, starts at
712.5 MHz at 0.3 V at fast_cold. The band that covers the range at one end
of the temperature range was seen to miss it at the other, so the band must
be chosen for the present temperature and changed as it moves; at these
corners a band set once, at test, did not hold 700 to 900 MHz over the
temperature range.

## 4 Performance

The table gives the figures of the CI sign-off run named in the README
(`.ci/run` on commit 2de5dfa), at each corner, against the
specification's limits. A row marked open is not met yet.

| Parameter | Condition | Limit | typical | Worst corner | Status |
|---|---|---|---|---|---|
| Output frequency | band 1, 0.55 V | 700 to 900 MHz | 800.4 MHz | | met |
| Phases in ring order | every corner, 10 fF | 8 | 8 | 8 | met |
| Tuning coverage margin | 700 to 900 MHz in some band | at least 0 | 116.8 MHz | 55.5 MHz at slow_hot | met |
| Ring swing | every ring output | at least 300 mV | 189 mV | 171 mV at slow_cold | open |
| Coverage of 800 MHz, 30 mismatch samples | slow_cold | every sample | | 59.0 MHz least margin | met |
| Adjacent-phase error, 30 mismatch samples | at the ring outputs, 800 MHz, slow_cold | at most 1 deg sigma | | 0.58 deg sigma (phases 6 to 7) | met at the ring outputs; ph0 to ph7 not held to it (section 2) |
| Supply pushing | 800 MHz | at most 80 MHz/V | 284 MHz/V | 378 MHz/V at slow_hot | open |
| Start-up to full swing | band 0 at 0.3 V and band 3 at 0.8 V | at most 50 ns | 54.2 ns | none at slow_cold and slow_hot (band 0) and at fast_cold (band 3); 49.0 ns at fast_hot | open |
| Start-up from a 10 ns supply ramp | en tied to vdd through 10 kohm | at most 50 ns | 55.1 ns | none at slow_cold, slow_hot and fast_cold; 59.7 ns at fast_hot | open |
| Band change while running | band 1 to band 2 at 0.55 V, within 2 % of the frequency 200 ns after the change | at most 50 ns to settle | 32.5 ns | 39.2 ns at slow_cold | met |
| Power | 900 MHz, 1.2 V, 27 C | at most 6 mW | 5.67 mW | | met |
| Replica loop phase margin | band 0 at 0.3 V, band 1 at 0.55 V and band 3 at 0.8 V, by double injection at the amplifier's input | at least 45 deg | 66.9 deg | 59.8 deg at fast_cold; 54.2 deg at ss, 1.32 V, -40 C | met |
| Reference after a supply ramp | over forced-on | at least 0.95 | 1.00 | 1.00 | met |
| Vsw against the supply | 25 mV steps | at most 2 %/V | 0.41 %/V | 1.57 %/V at slow_cold | met |
| V-to-I current against the supply | 25 mV steps, every band | at most 4 %/V | 36.6 %/V | 67.2 %/V at slow_hot | open |
| Phase noise, estimate | 1 MHz from 800 MHz | at most -92 dBc/Hz | -79.1 dBc/Hz | | stretch |

At the top of band 3 the loads' gate bias vbp falls to 0.072 V at
slow_hot (loads deck, same run), below the 0.12 V that the amplifier's output device
needs (Postar architecture, section 3), and the replica stops regulating there at the
fast_hot_low crossing (Postar benches at the crossings, section 3).

## 5 Curves

Frequency against control in every band at typical, from the curves deck
(`make plots`, which runs it with `signoff sim` on the blocks of commit
98967a1, the core extracted, and draws the curves with doc/plots/tuning.gp).
The shaded band is the 700 to 900 MHz range. Every point ran, band 0 at
0.6 V too, which came out stopped before the decks solved their operating
point by source stepping.

![Tuning curves at typical](img/tuning_typical.png)

The smallest swing of the eight ring outputs at the same points, from the
same run (doc/plots/swing.gp).

![Ring swing at typical](img/swing_typical.png)

## 6 Layout

The core is drawn in Magic by layout/postar_core.tcl from a size table that
matches the schematics, and measures 177.2 um x 60.0 um. The kick, the four
delay cells and the replica with its 20 um x 20 um MIM capacitor sit side
by side, with the ring, bias and control nets on Metal5 buses along the
core, and one p+ guard ring around it. Each pair is interdigitated by finger
(ABBA) with a dummy finger at each NMOS row end, and the loads of a cell
share one row. The worst N+ area lies 9.19 um from a substrate tie (LU.b
asks for 20 um). The core passes the kit's DRC and matches its schematic in
LVS, and its extraction carries 646 fF of wiring. Each ring net carries 42
to 51 fF (ph0 least, ph7 most), which is why the pair was narrowed from
96 um to 72 um to hold the frequency plan. The spread between the nets
shows as a mean adjacent-phase error of -0.16 to +0.12 degrees at the ring
outputs over the 30 mismatch samples at slow_cold (the mean of each
sample's error as the phase deck printed it in the CI run named in the
README), against the 0.48 to 0.58 degrees of their standard deviation.

![Drawn core](img/core_layout.png)

## 7 Start-up

en low holds vbn and vbp at vss, so the ring nodes sit at vdd, and each
converter holds its amplifier node low, so ph0 to ph7 sit low. When en rises,
the reference, the V-to-I and the replica settle, and the kick holds out0
low and out4 high until ready rises. The start-up aid (postar_start_aid, a
leaf outside the drawn core) judges ready from the nodes on its own iref
bias: vref and the replica output both below a tap at three quarters of
vdd, and the replica output within +20 to +28 mV above and -67 to -95 mV
below vref, held for about 2 ns. Ready is then latched, which releases the
kick, until en falls or iref collapses. In the all-off state vref and the
replica output sit at vdd, so ready is false.

While ready is low a coarse pull-up (about 30 mV/ns) and a tapered fine
pull-up (about 20 uA) raise vbp towards the replica's level, and both stop
for good at ready. The aid's comparators, but for the pull-down's, see the
replica output through a transmission gate that is switched off at ready;
their input is then held at vss, so that they no longer load the replica
output in regulation. A pull-down sinks about 10 uA from vbp while the
replica output lies 0.17 to 0.31 V below vref; it is idle in regulation
and brings vbp back after the jump of a band change.

While the reference is down, vbp is held at vss. After a 10 ns supply ramp
with en tied to vdd through 10 kohm the ring reached full swing at its
settled period within the ramp_start deck's run at typical (55.1 ns) and
fast_hot (59.7 ns), and not within it at slow_cold, slow_hot and fast_cold
(CI run named in the README). After a slower supply ramp with en tied high
the frequency was seen well below its final value for microseconds, and at
slow_hot the V-to-I's current was seen well below its final value for a
microsecond after a 10 ns ramp; as far as seen, the offset filter's
precharge, timed from en, then ends before the reference is up. The start
that this datasheet describes is an en edge after the supply is up.
