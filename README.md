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

The run is `.ci/run` on a clean clone of commit c372bcb (22 minutes on 8
cores). Rows are those of the specification, then the project's own rows;
"open" rows stand in signoff/pending with their reasons.

| Row | Limit | typical | slow_cold | slow_hot | fast_cold | fast_hot | Status |
|---|---|---|---|---|---|---|---|
| main_typical, frequency at band 1, 0.55 V (MHz) | 700 to 900 | 797.7 | | | | | met |
| main_corners, phases in ring order | 8 | 8 | 8 | 8 | 8 | 8 | met |
| tuning_range, margin (MHz) | at least 0 | 106.4 | no value | 62.1 | no value | 39.0 | open |
| swing (mV) | at least 300 | 206.9 | no value | 230.9 | no value | 256.2 | open |
| pushing at 800 MHz (MHz/V) | at most 80 | 287.0 | no value | 430.9 | no value | 224.5 | open |
| startup (ns) | at most 50 | 58.7 | no value | no value | 48.7 | no value | open |
| power at 900 MHz (mW) | at most 6 | 5.79 | | | | | met |
| replica_stability, phase margin (deg) | at least 45 | 64.2 | 63.1 | 71.3 | 54.3 | 59.8 | met |
| bias_startup, current ratio | at least 0.95 | 1.00 | 1.00 | 1.00 | 1.00 | 1.00 | met |
| mismatch_800, 30 samples (MHz) | at least 0 | | no value | | | | open |
| phase_error_1 to _8, 30 samples (deg) | at most 1 | | no value | | | | open |
| phase_noise, estimate at band 1, 0.55 V (dBc/Hz, stretch) | at most -92 | -79.0 | no value | -78.8 | -79.8 | -79.8 | stretch |
| ramp_start, from a 10 ns vdd ramp with en tied high (ns, own row) | at most 50 | no value | no value | no value | no value | no value | open |
| band_switch, band 1 to band 2 at 0.55 V while running (ns, own row) | at most 50 | no value | no value | | | | open |

"no value" means the ring did not run in that deck at that corner (9999 or
-9999 printed, or no figure). At slow_cold and fast_cold the decks that
start from an operating point with en high find the V-to-I and the replica
in a DC state that the start-up from en never reaches, with vbp near vdd
(design notes, cold operating point). The startup deck's own settled
reference runs start from that state too. The startup en runs start with
every cell at exactly equal outputs, and in band 0 the ring has not reached
full swing within 70 ns at slow_hot and fast_hot. On the supply ramp the
first-cut ready rises before vdd reaches 1.08 V, with vbp far from its
settled value. A band change moves vbp by 154 mV at typical by charge
sharing, and the ring does not settle within the run. The rows of the
model, the test logic and its flow have no bench yet.

The shortest bench of each block was also run at the crossings of the
ranges (Postar benches at the crossings, section 2).

The frequency, swing and tuning curves of every band at typical are in the
datasheet, section 5.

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

Every bench prints its own ngspice analysis time as cpu_s. In the CI run
above the benches took 9,027 s of analysis time in all (phase 2,799 s,
cover800 2,200 s, tuning 1,119 s, startup 754 s, pushing 674 s, top 670 s,
ramp_start 474 s, band_switch 182 s, the rest 155 s), about 19 minutes on 8
cores, and .ci/run took 22 minutes. The curves deck is not run by CI, since
no row uses it, and `make crossings` runs outside CI.
