# Postar datasheet

## 1 Description

Postar is an eight-phase ring VCO hard macro on IHP SG13G2 (sg13_lv
devices) for the clock PLL of an automotive sensor-interface chip. Four
differential delay cells form a ring with one crossed connection, so the
eight outputs are 45 degrees apart. Each cell is an NMOS pair with an NMOS
tail and PMOS loads in triode. A replica of one half cell holds the low level
of the outputs a fixed swing (Vsw) below vdd, so the tail current sets the
frequency. The V-to-I turns the control voltage into the tail current and
adds a band offset from the bias reference, and band0 and band1 scale both
the current and the load width. Eight CML-to-CMOS converters give
rail-to-rail phases.

Every figure in this datasheet comes from the schematic with estimated wire
loads. The core is not drawn yet.

## 2 Pins

The macro has the pins below.

| Pin | Direction | Function |
|---|---|---|
| vdd | supply | 1.08 to 1.32 V for the oscillator, bias and converters |
| vddd | supply | 1.08 to 1.32 V for the test logic |
| vss | ground | common ground |
| vctrl | analog in | 0.3 to 0.8 V from the PLL loop filter |
| band1, band0 | in | band select, band = 2 band1 + band0 |
| en | in | enable; low powers the macro down with every output at vdd |
| ph0 to ph7 | out | CMOS phases at 45 degree steps, each loaded by 10 fF |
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

## 4 Performance

The table gives the figures of the CI sign-off run named in the README, at
each corner, against the specification's limits.

All figures come from the schematic, in the CI run named in the README
(`.ci/run` on commit b5c14a8). A row marked open is not met yet.

| Parameter | Condition | Limit | typical | Worst corner | Status |
|---|---|---|---|---|---|
| Output frequency | band 1, 0.55 V | 700 to 900 MHz | 805.5 MHz | | met |
| Phases in ring order | every corner, 10 fF | 8 | 8 | 8 | met |
| Tuning coverage margin | 700 to 900 MHz in some band | at least 0 | 117 MHz | 60 MHz at slow_hot; none at slow_cold | open |
| Tuning ratio f(0.8 V)/f(0.3 V) | band 0 | | 1.77 | 1.61 at fast_hot | |
| Ring swing | every output | at least 300 mV | 203 mV | 195 mV at fast_cold; none at slow_cold | open |
| Supply pushing | 800 MHz | at most 80 MHz/V | 281 MHz/V | 427 MHz/V at slow_hot | open |
| Start-up to full swing | band 0 at 0.3 V and band 3 at 0.8 V | at most 50 ns | none | none at every corner | open |
| Start-up from a 10 ns supply ramp | en tied to vdd through 10 kohm | at most 50 ns | none | none at every corner | open |
| Band change while running | band 1 to band 2 at 0.55 V | at most 50 ns to settle | 32.0 ns | 38.6 ns at slow_cold | met |
| Power | 900 MHz, 1.2 V, 27 C | at most 6 mW | 5.77 mW | | met |
| Replica loop phase margin | both ends of the current | at least 45 deg | 64.3 deg | 56.2 deg at fast_cold | met |
| Reference after a supply ramp | over forced-on | at least 0.95 | 1.00 | 1.00 | met |
| Vsw against the supply | 25 mV steps | at most 2 %/V | 0.41 %/V | 1.57 %/V at slow_cold | met |
| V-to-I current against the supply | 25 mV steps, every band | at most 4 %/V | 36.7 %/V | 67.2 %/V at slow_hot | open |
| Phase noise, estimate | 1 MHz from 800 MHz | at most -92 dBc/Hz | -79.1 dBc/Hz | | stretch |

At slow_cold the reference and the V-to-I are still coming up when the
decks' transient operating point ends, so the decks that start from it
give no value there (design notes, replica pull-down).

## 5 Curves

Frequency against control in every band at typical, from the curves deck
(`make plots`, which runs it with `signoff sim` on commit 138ee3a's blocks
and draws the curves with doc/plots/tuning.gp). The shaded band is the 700 to
900 MHz range. The point at band 0, 0.6 V is missing: its operating point
came out in the DC state with vbp near vdd, and the ring did not run (design
notes, cold operating point).

![Tuning curves at typical](img/tuning_typical.png)

The smallest swing of the eight ring outputs at the same points, from the
same run (doc/plots/swing.gp).

![Ring swing at typical](img/swing_typical.png)

## 6 Start-up

en low holds vbn and vbp at vss, so every output sits at vdd. When en rises,
the reference, the V-to-I and the replica settle, and the kick holds out0 low
and out4 high until the replica's ready output rises. The kick is then
released and latched off until en falls.

While the replica output lies more than 0.17 to 0.31 V below vref, a
pull-down in the replica sinks about 10 uA from vbp. It is idle in
regulation, removes the stopped state with vbp near vdd, and brings vbp
back after the jump of a band change.
