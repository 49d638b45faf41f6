# Postar

Postar is an eight-phase ring VCO hard macro for the clock PLL of an
automotive sensor-interface chip, on IHP SG13G2 with sg13_lv devices (1.08 to
1.32 V, -40 to 125 C). Four differential delay cells with replica-biased
triode loads give eight phases 45 degrees apart. A degenerated V-to-I with a
band offset and a 2-bit band select turns the 0.3 to 0.8 V control into the
tail current, and eight CML-to-CMOS converters drive the PLL. A one-pin test
mode will count phase 0 against a 20 MHz reference for production test.

The analog blocks exist as first-cut transistor schematics. They do not yet
hold every row over the specification's ranges, and the trials made towards
that are kept in the design notes (corner-closing trials). The test logic,
the real-number model and the drawn core are not built yet, and stand in
signoff/pending.

## 1 Block diagram

The blocks are connected as shown below.

```
  band1 band0  en                        vref
     |     |    |    +-----------------------------------+
     v     v    v    |                                   v
  vctrl --> [ postar_v2i ] --vbn--+--> [ postar_replica ] --vbp, vbpa, vbpb--+
                ^                 |            | ready                      |
      iref      |                 |            v                            v
  [ postar_bias ]                 +-----> [ postar_ring: 4 x postar_delay_cell,
                                                postar_kick ] --ring0..7
                                                                   |
                                          [ 8 x postar_cml2cmos ] <+
                                                   |
                                                 ph0..ph7 (10 fF each)
                                                   | ph0
                                          [ sg13g2_buf_1 clock gate, vddd ]
                                                   (test logic: not built yet)
```

## 2 Results

Every figure below comes from the schematic (no layout exists yet), with the
estimated wire loads of the SPICE levels. Each was printed by the CI run of
`signoff run signoff/postar.toml` named in the table, at the corner given.

The run is `.ci/run` on a clean clone of commit b5c14a8 (27 minutes on 8
cores, 196 minutes of CPU). Rows are those of the specification, then the project's own rows;
"open" rows stand in signoff/pending with their reasons.

| Row | Limit | typical | slow_cold | slow_hot | fast_cold | fast_hot | Status |
|---|---|---|---|---|---|---|---|
| main_typical, frequency at band 1, 0.55 V (MHz) | 700 to 900 | 805.5 | | | | | met |
| main_corners, phases in ring order | 8 | 8 | 8 | 8 | 8 | 8 | met |
| tuning_range, margin (MHz) | at least 0 | 116.9 | no value | 59.6 | 112.9 | 71.2 | open |
| swing (mV) | at least 300 | 202.8 | no value | 220.1 | 195.1 | 237.3 | open |
| pushing at 800 MHz (MHz/V) | at most 80 | 281.3 | 384.4 | 426.9 | 280.9 | 244.2 | open |
| startup (ns) | at most 50 | no value | no value | no value | no value | no value | open |
| power at 900 MHz (mW) | at most 6 | 5.77 | | | | | met |
| replica_stability, phase margin (deg) | at least 45 | 64.3 | 64.9 | 71.6 | 56.2 | 70.2 | met |
| bias_startup, current ratio | at least 0.95 | 1.00 | 1.00 | 1.00 | 1.00 | 1.00 | met |
| mismatch_800, 30 samples (MHz) | at least 0 | | no value | | | | open |
| phase_error_1 to _8, 30 samples (deg) | at most 1 | | no value | | | | open |
| phase_noise, estimate at band 1, 0.55 V (dBc/Hz, stretch) | at most -92 | -79.1 | -97.5 | -78.7 | -79.9 | -79.7 | stretch |
| ramp_start, from a 10 ns vdd ramp with en tied high (ns, own row) | at most 50 | no value | no value | no value | no value | no value | open |
| band_switch, band 1 to band 2 at 0.55 V while running (ns, own row) | at most 50 | 32.0 | 38.6 | | | | met |
| v2i_supply, V-to-I current against vdd (%/V, own row) | at most 4 | 36.7 | 58.3 | 67.2 | 29.8 | 26.3 | open |
| vsw_supply, Vsw against vdd (%/V, own row) | at most 2 | 0.41 | 1.57 | 0.31 | 0.28 | 0.76 | met |

"no value" means the ring did not run or did not settle in that deck at
that corner (9999 or -9999 printed, or no figure). At slow_cold the
reference and the V-to-I are still coming up when the decks' 20 ns
transient operating point ends, so the tuning, cover800 and phase decks
find no running ring there. The pull-down in the replica removed the
stopped state with vbp near vdd, so these decks now run at fast_cold. The
startup deck printed no value at any corner. The rebuilt reference brings
vbn within 5 % of its final value 20.6 ns after en at typical in band 0,
against 17.2 ns with the first-cut reference, and the first-cut start-up
aid then holds vbp short of its settled value with ready low in band 0
(typical and the fast corners), or raises ready with iref at 0.28 to 0.64
of its settled value and vbp 73 to 157 mV off in band 3, so the frequency
does not settle within the run. The same deck gave 58.7 ns at typical with
the first-cut reference (CI run of c372bcb). On the supply ramp
the first-cut ready rises before vdd reaches 1.08 V. A band change still
moves vbp by about 150 mV, but the pull-down now brings it back within the
50 ns. The V-to-I is the first cut, which moves by 26 to 67 %/V with the
supply and sets the pushing. The rows of the model, the test logic and its
flow have no bench yet.

The shortest bench of each block was also run at the crossings of the
ranges (Postar benches at the crossings, section 2).

The frequency, swing and tuning curves of every band at typical are in the
datasheet, section 5.

## 3 Set-up

The project needs ngspice, xschem, tclsh, make and the IHP SG13G2 PDK under
`PDK_ROOT`, and the sign-off tool `signoff`, which judges every row of the
specification. The layout rule script needs a Python with KLayout's module
(`PYTHON_EXE`, which `.ci/run` sets up when it is missing), and `make plots`
needs gnuplot. Only a last line of SIGNOFF PASS from `signoff run` is signed
off; SIGNOFF OPEN means that everything that failed stands in
`signoff/pending`.

Run the macro at typical, which prints its frequency and phase count:

```
make typical
```

Run the tests of the project's own measurement scripts:

```
make test
```

`make signoff` runs the whole sign-off, and `.ci/run` does what CI does from
a clean clone. `make plots` remakes the datasheet curves.

## 4 Layout of the project

| Path | Contents |
|---|---|
| xschem/ | one schematic and symbol a leaf block; `make symbols` regenerates the symbols, and postar_bias.sch is typed out by postar_bias.tcl |
| spice/ | the ring, core and macro levels, hand-written |
| benches/ | one ngspice deck a bench, macro.inc with the bench sources and loads |
| scripts/ | wave.tcl (waveform reductions), measure.tcl (each bench's figures) and layout_rules.py (LU.b and wide-line spacing on a GDS) |
| tests/ | tests of the reductions and of the layout rule script, tests/cases (inputs), tests/faults (planted faults) |
| signoff/ | configuration, the specification's limits and the pending list |
| doc/ | datasheet, design review, layout rule measurement, design notes (doc/notes) |

## 5 CPU time

Every bench prints its own ngspice analysis time as cpu_s. In the CI run
above the benches took 10,961 s of analysis time in all (phase 3,491 s,
cover800 2,613 s, tuning 1,449 s, pushing 812 s, startup 782 s, top 780 s,
ramp_start 576 s, band_switch 229 s, the rest 228 s), and .ci/run took 27
minutes on 8 cores and 196 minutes of CPU, close to the 200 minutes that
the project allows itself. The curves deck is not run by CI, since no row uses it, and `make
crossings` runs outside CI.
