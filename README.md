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
2de5dfa (53 minutes on 8 cores, 330 minutes of CPU, with `make
crossings` sharing the machine for its first 7 minutes). Rows are
those of the specification, then the project's own rows; "open" rows stand
in signoff/pending with their reasons.

| Row | Limit | typical | slow_cold | slow_hot | fast_cold | fast_hot | Status |
|---|---|---|---|---|---|---|---|
| main_typical, frequency at band 1, 0.55 V (MHz) | 700 to 900 | 800.4 | | | | | met |
| main_corners, phases in ring order | 8 | 8 | 8 | 8 | 8 | 8 | met |
| tuning_range, margin (MHz) | at least 0 | 116.8 | 93.3 | 55.5 | 105.5 | 81.4 | met |
| swing (mV) | at least 300 | 188.7 | 171.1 | 197.1 | 184.8 | 214.0 | open |
| pushing at 800 MHz (MHz/V) | at most 80 | 283.9 | 377.3 | 377.8 | 267.2 | 197.7 | open |
| startup (ns) | at most 50 | 54.2 | no value | no value | no value | 49.0 | open |
| power at 900 MHz (mW) | at most 6 | 5.67 | | | | | met |
| replica_stability, phase margin, worst of band 0 at 0.3 V, band 1 at 0.55 V and band 3 at 0.8 V (deg) | at least 45 | 66.9 | 65.4 | 74.2 | 59.8 | 74.3 | met |
| bias_startup, current ratio | at least 0.95 | 1.00 | 1.00 | 1.00 | 1.00 | 1.00 | met |
| mismatch_800, least margin of 30 samples (MHz) | at least 0 | | 59.0 | | | | met |
| phase_error_1 to _8, sigma of 30 samples at the ring outputs (deg) | at most 1 | | 0.48 to 0.58 | | | | met |
| phase_noise, estimate at band 1, 0.55 V (dBc/Hz, stretch) | at most -92 | -79.1 | -78.8 | -78.7 | -79.9 | -79.7 | stretch |
| ramp_start, from a 10 ns vdd ramp with en tied high (ns, own row) | at most 50 | 55.1 | no value | no value | no value | 59.7 | open |
| band_switch, band 1 to band 2 at 0.55 V while running, 2 % of the frequency 200 ns after the change (ns, own row) | at most 50 | 32.5 | 39.2 | | | | met |
| v2i_supply, V-to-I current against vdd (%/V, own row) | at most 4 | 36.6 | 58.3 | 67.2 | 29.8 | 25.9 | open |
| vsw_supply, Vsw against vdd (%/V, own row) | at most 2 | 0.41 | 1.57 | 0.31 | 0.28 | 0.81 | met |
| loads_triode_low, base load depth in triode, band 0 at 0.3 V (V, own row) | at least 0 | 0.23 | 0.18 | 0.26 | 0.22 | 0.31 | met |
| loads_triode_high, base load depth in triode, band 3 at 0.8 V (V, own row) | at least 0 | 0.37 | 0.28 | 0.36 | 0.38 | 0.47 | met |

"no value" means that the ring did not reach full swing at its settled
period within the run (9999 printed). The decks that start from the
operating point solve it by source stepping from the reference's nodesets
and start the ring on its running pattern (design notes, deck settling).
The pushing figures are set by the first-cut V-to-I and by the ring tails'
drain (design notes, pushing and the ring tails). The start-up aid, in the
leaf postar_start_aid outside the drawn core, latches a ready judged from
the nodes. Band 3 starts within 43 ns at the slow corners but takes 54.2 ns
at typical, band 0 at 0.3 V waits for the replica loop and misses 50 ns
except at fast_hot (51.9 ns at typical, 59.2 ns at fast_cold, no value at
the slow corners), and at fast_cold in band 3 ready does not rise within
the run (design notes, start-up aid with a latched ready). On a supply ramp
at fast_hot the kick's own latch came up released (design notes, kick latch
at power-up). The rows of the model, the test logic and its flow have no
bench yet.

The replica loop's margin is taken by double injection at the amplifier's
replica-side input gate, which the bench brings out of the core netlist, so
both sides keep their loading (design notes, replica loop margin). The
crossing configuration (signoff/crossing.toml) holds the same row at ss,
1.32 V and -40 C, where the margin was least of the corners and crossings
at which the loop regulates: 54.2 degrees, met (SIGNOFF PASS crossing in
the same run).

The drawn core has its own configuration (signoff/core.toml): DRC and LVS
clean, 177.2 um x 60.0 um, 646 fF of extracted wiring, and a core row
(frequency of the core alone in band 1 at 0.55 V) of 608.6 to 1011.3 MHz
over the corners against a window of 600 to 1050 MHz, with the planted
layout fault caught by LVS.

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
| scripts/ | wave.tcl (waveform reductions), measure.tcl (each bench's figures), replica_loop.tcl (the replica loop bench, which brings the amplifier's input gate out of the core netlist and runs its deck) and layout_rules.py (LU.b and wide-line spacing on a GDS) |
| tests/ | tests of the reductions and of the layout rule script, tests/cases (inputs), tests/faults (planted faults) |
| signoff/ | configurations of the macro, of the drawn core and of the row held at a crossing of the ranges, the specification's limits and the pending list |
| doc/ | datasheet, design review, layout rule measurement, crossings, design notes (doc/notes) |

## 5 CPU time

Every bench prints its own ngspice analysis time as cpu_s. The CI run above
took 330 minutes of CPU, over the 200 minutes that the project allows
itself; divided over 2 cores that is about 165 minutes, beyond CI's cut at
120 minutes. This is not mended yet, and stands in signoff/pending
(ci_cpu). The start-up aid's sense switch made ngspice's gmin stepping fail
at most operating points, and `.ci/run` on commit 1195aeb took 356
minutes; the decks that start from the running bias now solve it by source
stepping alone (design notes, operating point cost). The mismatch sets take
the largest part: phase 81 minutes (three runs a sample, two of them the
band search that cover800 also makes on the same sample) and cover800 50
minutes (two runs a sample), 30 samples each (sums of cpu_s in the same
run). The extracted core carries each finger as a device (319 devices
against about 90 in its schematic), which nearly doubled the cost of a
macro run; the decks' relative tolerance of 1e-3 (1e-4 before) and their
shorter windows brought it back then (design notes, deck settling). The
curves deck is not run by CI, since no row uses it, and `make crossings`
runs outside CI.
