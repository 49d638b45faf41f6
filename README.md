# Postar

Postar is an eight-phase ring VCO hard macro for the clock PLL of an
automotive sensor-interface chip, on IHP SG13G2 with sg13_lv devices (1.08 to
1.32 V, -40 to 125 C). Four differential delay cells with replica-biased
triode loads give eight phases 45 degrees apart. A degenerated V-to-I with a
band offset and a 2-bit band select turns the 0.3 to 0.8 V control into the
tail current, and eight CML-to-CMOS converters drive the PLL. A one-pin test
mode will count phase 0 against a 20 MHz reference for production test.

The analog blocks exist as first-cut transistor schematics. The test logic,
the real-number model and the drawn core are not built yet (see the pending
list below).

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

RESULTS_TABLE

The frequency, swing and tuning curves of every band at typical are in the
datasheet (doc/datasheet.md).

## 3 Set-up

The project needs ngspice, xschem, tclsh, make and the IHP SG13G2 PDK under
`PDK_ROOT`, and the sign-off tool `signoff`, which judges every row of the
specification. Only a last line of SIGNOFF PASS from `signoff run` is signed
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
| xschem/ | one schematic and symbol a leaf block; `make symbols` regenerates the symbols |
| spice/ | the ring, core and macro levels, hand-written |
| benches/ | one ngspice deck a bench, macro.inc with the bench sources and loads |
| scripts/ | wave.tcl (waveform reductions) and measure.tcl (each bench's figures) |
| tests/ | tests of the reductions, tests/cases (inputs), tests/faults (planted faults) |
| signoff/ | configuration, the specification's limits and the pending list |
| doc/ | datasheet, design review, design notes (doc/notes) |

## 5 CPU time

Every bench prints its own ngspice analysis time as cpu_s. CPU_SUMMARY
