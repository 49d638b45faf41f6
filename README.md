# Postar

Postar is an eight-phase ring VCO hard macro for the clock PLL of an
automotive sensor-interface chip, on IHP SG13G2 with sg13_lv devices (1.08 to
1.32 V, -40 to 125 C). Four differential delay cells with replica-biased
triode loads give eight phases 45 degrees apart. A degenerated V-to-I with a
band offset and a 2-bit band select turns the 0.3 to 0.8 V control into the
tail current, and eight CML-to-CMOS converters drive the PLL. A one-pin test
mode will count phase 0 against a 20 MHz reference for production test.

The core (four delay cells, the kick and the replica) is drawn in Magic from
a Tcl script and every macro row simulates it as extracted; the other analog
blocks are transistor schematics. The macro does not yet hold every row over
the specification's ranges, and the trials made towards that are kept in
the design notes. The test logic and the real-number model are not built
yet, and stand in signoff/pending.

## 1 Block diagram

The blocks are connected as shown below.

```
  vctrl, band1, band0, en
        |
        v
  [ postar_v2i ] --vbn--> replica tail, start-up aid, ring tails
        ^
        | iref
  [ postar_bias ] --iref--> postar_start_aid
                  --vref--> postar_replica, postar_start_aid

  drawn core
  +-----------------------------------------------------------------+
  | [ postar_replica ] --vbp, vbpa, vbpb--> [ postar_ring:           |
  |    | replica    ^ vbp                     4 x postar_delay_cell, |
  |    |            |                         postar_kick ] ---------+--> ring0..7
  +----|------------|------------------------------^-----------------+
       v            |                              | ready
  [ postar_start_aid ] ----------------------------+

  ring0..7 --> [ 8 x postar_cml2cmos ] --> ph0..ph7 (10 fF each)
  ph0 --> [ sg13g2_buf_1 clock gate on vddd ] --> test logic (not built yet)
```

## 2 Results

The figures below come from the drawn core as extracted (Magic, capacitance
only), with the reference, the V-to-I, the start-up aid and the converters
as transistor schematics. The sign-off tool labels such rows "schematic",
because not every block is drawn. Each figure was printed by the CI run
named here, at the corner given: `.ci/run` on a clean clone of commit
3c145f6 (24 minutes on 8 cores, 161 minutes of CPU). Rows are
those of the specification, then the project's own rows; "open" rows stand
in signoff/pending with their reasons.

| Row | Limit | typical | slow_cold | slow_hot | fast_cold | fast_hot | Status |
|---|---|---|---|---|---|---|---|
| main_typical, frequency at band 1, 0.55 V (MHz) | 700 to 900 | 805.7 | | | | | met |
| main_corners, phases in ring order | 8 | 8 | 8 | 8 | 8 | 8 | met |
| tuning_range, margin (MHz) | at least 0 | 117.0 | 94.3 | 54.9 | 106.2 | 81.1 | met |
| swing (mV) | at least 300 | 189.2 | 171.2 | 196.6 | 185.7 | 214.6 | open |
| pushing at 800 MHz (MHz/V) | at most 80 | 291.6 | 366.8 | 395.9 | 262.4 | 205.2 | open |
| startup (ns) | at most 50 | 54.2 | no value | no value | no value | 49.7 | open |
| power at 900 MHz (mW) | at most 6 | 5.66 | | | | | met |
| replica_stability, phase margin (deg) | at least 45 | 63.2 | 59.6 | 72.9 | 54.1 | 73.3 | met |
| bias_startup, current ratio | at least 0.95 | 1.00 | 1.00 | 1.00 | 1.00 | 1.00 | met |
| mismatch_800, least margin of 30 samples (MHz) | at least 0 | | 65.3 | | | | met |
| phase_error_1 to _8, sigma of 30 samples (deg) | at most 1 | | 0.48 to 0.65 | | | | met |
| phase_noise, estimate at band 1, 0.55 V (dBc/Hz, stretch) | at most -92 | -79.1 | -78.8 | -78.7 | -79.9 | -79.7 | stretch |
| ramp_start, from a 10 ns vdd ramp with en tied high (ns, own row) | at most 50 | 55.1 | no value | no value | no value | 58.2 | open |
| band_switch, band 1 to band 2 at 0.55 V while running (ns, own row) | at most 50 | 32.8 | 40.5 | | | | met |
| v2i_supply, V-to-I current against vdd (%/V, own row) | at most 4 | 36.6 | 58.3 | 67.2 | 29.8 | 25.9 | open |
| vsw_supply, Vsw against vdd (%/V, own row) | at most 2 | 0.41 | 1.57 | 0.31 | 0.28 | 0.81 | met |
| loads_triode_low, base load depth in triode, band 0 at 0.3 V (V, own row) | at least 0 | 0.23 | 0.18 | 0.26 | 0.22 | 0.31 | met |
| loads_triode_high, base load depth in triode, band 3 at 0.8 V (V, own row) | at least 0 | 0.37 | 0.28 | 0.36 | 0.38 | 0.47 | met |

"no value" means that the ring did not reach full swing at its settled
period within the run (9999 printed). The decks that start from the
operating point now solve it by source stepping from the reference's
nodesets and start the ring on its running pattern, which let the slow_cold
rows run (tuning, mismatch, phase error) and made the readings settle
(design notes, deck settling). The pushing figures are higher than those of
the earlier deck, because it now waits for the replica loop; they are set
by the first-cut V-to-I and by the ring tails' drain (design notes, pushing
and the ring tails). The start-up aid, in the leaf postar_start_aid outside
the drawn core, now latches a ready judged from the nodes; band 3 starts
within 42 ns at the slow corners, but band 0 at 0.3 V waits for the replica
loop and misses 50 ns except at fast_hot, and at fast_cold in band 3 ready
does not rise within the run (design notes, start-up aid with a latched
ready). On a supply ramp at fast_hot the kick's own latch came up released
(design notes, kick latch at power-up). The rows of the model, the test
logic and its flow have no bench yet.

The drawn core has its own configuration (signoff/core.toml): DRC and LVS
clean, 178.2 um x 60.0 um, 647 fF of extracted wiring, and a core row
(frequency of the core alone in band 1 at 0.55 V) of 609.4 to 1012 MHz over
the corners against a window of 600 to 1050 MHz, with the planted layout
fault caught by LVS.

The shortest bench of each block was also run at the crossings of the
ranges, with the core extracted (Postar benches at the crossings, section
2).

The frequency, swing and tuning curves of every band at typical are in the
datasheet, section 5.

## 3 Set-up

The project needs ngspice, xschem, Magic, tclsh, make and the IHP SG13G2
PDK under `PDK_ROOT`, and the sign-off tool `signoff`, which judges every
row of the specification and runs the kit's KLayout DRC and netgen's LVS
on the drawn core. The layout rule script needs a Python with KLayout's module
(`PYTHON_EXE`, which `.ci/run` sets up when it is missing), and `make plots`
needs gnuplot. Only a last line of SIGNOFF PASS from `signoff run` is signed
off; SIGNOFF OPEN means that everything that failed stands in
`signoff/pending`.

Run the macro at typical, which prints its frequency and phase count:

```
make typical
```

Run the tests of the project's own measurement scripts, after drawing the
core and checking it against the project's own layout rules:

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
| layout/ | the drawn core in Magic (postar_core.tcl with its size table, draw.tcl); `make layout` writes build/layout/postar_core.gds |
| benches/ | one ngspice deck a bench, macro.inc with the bench sources and loads, ring_start.inc with the ring's starting pattern |
| scripts/ | wave.tcl (waveform reductions), measure.tcl (each bench's figures) and layout_rules.py (LU.b and wide-line spacing on a GDS) |
| tests/ | tests of the reductions and of the layout rule script, tests/cases (inputs), tests/faults (planted faults) |
| signoff/ | configurations of the macro and of the drawn core, the specification's limits and the pending list |
| doc/ | datasheet, design review, layout rule measurement, crossings, design notes (doc/notes) |

## 5 CPU time

Every bench prints its own ngspice analysis time as cpu_s. The CI run above
took 161 minutes of CPU, within the 200 minutes that the project allows
itself. The extracted core carries each finger as a device (319 devices
against about 90 in its schematic), which nearly doubled the cost of a
macro run; the decks' relative tolerance of 1e-3 (1e-4 before) and their
shorter windows brought it back (design notes, deck settling). The curves
deck is not run by CI, since no row uses it, and `make crossings` runs
outside CI.
