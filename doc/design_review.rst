=====================================
Postar design review
=====================================

1. Findings
===========

The plan was reviewed twice by readers who had no part in it, and the
replica pull-down and the rebuilt reference once more (R22 to R26), by a
reader who had only the specification and a description of the two
changes and worked its cases by hand and with small DC runs of the kit's
models. Each finding below was worked as a concrete failing case. The table gives the case, its
severity, the fix or the reason for none, and the run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 34 9 30 21

   * - Ref
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Every output held at vdd, en rises. A short kick decays before vbn
       and vbp settle, and a noiseless run never leaves the equilibrium.
     - serious
     - The kick holds out0 low and out4 high from en until the replica
       reports ready, so stage 0 starts fully unbalanced. Benches other
       than startup and top start from an unbalanced stage 0.
     - startup bench (time, release time, vbn at release), every corner
   * - R2
     - Fixed triode loads cannot span the current range at 1.08 V, and
       loads sized for band 3 saturate at 800 MHz.
     - serious
     - Three load segments switched by band0 and band1, in the cells and
       the replica.
     - tuning bench (vbp and each load's Vsd - Vdsat at band 0, 0.3 V and
       band 3, 0.8 V), replica_loop at both ends
   * - R3
     - About 300 runs from en, 15,000 s of CPU against 14,400 s.
     - serious
     - Run counts set per bench, oscillating initial conditions, 30 ns runs
       from a settled bias for each control point (the replica loop
       follows a control step only at about 1 mV/ns, so a step within one
       run does not settle), the bias block alone for bias_start.
     - the cpu_s figure of every bench, summed in the README
   * - R4
     - The tuning ratio falls to 1.53 at fast_hot, so 700 to 900 MHz lies
       in no band.
     - serious
     - Ratio f(0.8 V)/f(0.3 V) of 1.7 at typical, at least 1.55 everywhere,
       with the current at 0.3 V included.
     - tuning bench (coverage_mhz, ratio of each band), every corner
   * - R5
     - At 45 degrees a stage the ring swings 0.85 to 0.9 of Vsw, so a Vsw
       of 0.36 V misses 300 mV.
     - moderate
     - Vsw floor raised, swing measured on each ring output. The first cut
       swings only about 0.45 to 0.65 of Vsw (see the design notes), so the
       row is not met yet.
     - tuning bench (swing_mv), every corner
   * - R6
     - A Vsw of 0.55 V at slow_cold leaves the amplifier's tail 10 mV.
     - moderate
     - Reference of PTAT and CTAT shares, Vsw near 0.45 V when cold and
       rising when hot, where the amplifier has headroom.
     - replica_loop (tail Vds - Vdsat, DC loop gain), tuning (Vsw)
   * - R7
     - A five-transistor converter cannot pull its output below the first
       inverter's threshold at fast_hot and 1.32 V.
     - moderate
     - Current-mirror OTA with an NMOS output mirror, then two inverters.
     - top bench (phases), every corner
   * - R8
     - Offset and vctrl path noise gives about -87 dBc/Hz at 1 MHz.
     - moderate
     - Offset mirror filtered below 100 kHz, vctrl branches of at least
       0.3 mA, estimate over the bias chain too. The estimate at typical
       is dominated by the V-to-I mirrors (MPK, MPS, MNV), so the fix is
       not complete.
     - pnoise bench (stretch row), at the nominal point
   * - R9
     - No configuration runs drc, lvs or pex on the drawn core.
     - moderate
     - The drawn core gets a configuration of kind analog of its own.
     - signoff/core.toml: drc, lvs, pex and the core_frequency row on the
       drawn core, with the planted layout fault caught by lvs
   * - C1
     - en rises after a long idle time with the offset filter discharged.
       In band 0 at 0.3 V the offset is most of the tail current, so the
       ring starts slowly and at about half its frequency.
     - serious
     - The filter capacitor is precharged from a copy of the iref diode
       from the rise of en until the offset mirror has settled. The row is
       not met at every corner yet (pending list).
     - startup bench at 0.3 V and 0.8 V from a discharged filter, with the
       frequency held to that of a settled run
   * - C2
     - The converters are only checked at the nominal point, 576 MHz at a
       slow corner, never at 900 MHz there.
     - moderate
     - The top bench adds a run at the top of band 3, which lies at or
       above 900 MHz at every corner, and reports the lower phase count.
     - top bench (phases_a, phases_b), every corner
   * - C3
     - The serial format on test_out is not defined, so a tester can read
       640 as 20, 320 or 1280.
     - moderate
     - Defined for the test logic: one high start bit, then the twelve
       count bits MSB first, changing on the falling edge of ref_clk,
       test_out low when idle.
     - not built yet, listed as pending with the rule
   * - C4
     - The kick is released on vbn while vbp is still near vss, so the
       loads are too strong and the imbalance decays.
     - serious
     - postar_replica drives a ready output once its output has settled to
       vref, and postar_kick releases on ready, latched until en falls.
     - startup bench (release time and vbn at release), every corner
   * - R10
     - With en high the macro has a second DC state with vbp near vdd and
       the ring stopped (slow_cold, fast_cold, typical in band 0 at 0.6 V),
       because the amplifier tail on vbn carries almost nothing at the
       bottom of the vbn range.
     - serious
     - A pull-down on an iref-fed comparator sinks 10 uA from vbp while
       the replica output lies 0.17 to 0.31 V below vref, and is idle in
       regulation. The tuning deck now runs at fast_cold. The decks solve
       their operating point by source stepping from the reference's
       nodesets, and then find the running bias at slow_cold too (tuning,
       cover800 and phase met there). From a supply step with en high a
       transient op of 60 ns still leaves the ring stopped at slow_cold,
       and with the first-cut start-up aid the replica loop was seen to
       cycle in one mismatch sample, so one DC state is not shown there.
       An amplifier tail from the iref diode cost up to 40 degrees of
       phase margin in band 0 (design notes, replica pull-down).
     - tuning at every corner, replica_loop, mismatch sets at slow_cold;
       dc_state_cold on the pending list
   * - R11
     - A 10 ns vdd ramp with en tied high raised ready at 11 ns with vbp
       near vdd, and the ring ran only about 90 ns after the ramp.
     - serious
     - Ready from the nodes and latched (R16). While the reference is
       down (iref collapsed) the latch is held clear and vbp at vss. The
       row still misses, and after a slower ramp the frequency was seen low
       for microseconds (pending list).
     - ramp_start, a row of the project's own, every corner
   * - R12
     - The swing follows vctrl, 207 mV at 0.3 V to 315 mV at 0.8 V at
       typical, because the vbp part of each load runs near saturation at
       the low level.
     - serious, binding
     - A fixed triode load part on vbf reached 239 mV at typical. A replica
       tail below a quarter of the ring tail reached 326 to 410 mV at
       typical and the hot corners. Neither is in the design yet (design
       notes, corner-closing trials).
     - tuning (swing_mv), every corner
   * - R13
     - Pushing of 287 MHz/V at typical, 431 at slow_hot and 225 at
       fast_hot, from 33 %/V in the V-to-I, 7 %/V in Vsw and 5 %/V in iref.
     - serious, binding
     - The reference was rebuilt with regulated cascodes on the PTAT pair
       and the swing sink, and Vsw now moves by 0.3 to 1.6 %/V. The folded,
       cascoded V-to-I (0.9 to 2.1 %/V on an ideal iref in a trial) is not
       in the design yet, so the first-cut V-to-I still moves by 26 to
       67 %/V.
     - pushing, every corner; supply_sense (vsw_supply and v2i_supply,
       rows of the project's own)
   * - R14
     - Start-up of 62.8 ns at slow_hot; at fast_hot the kick let go 64 ns
       after en.
     - binding
     - R11, R16 and R19. Not in the design yet.
     - startup, every corner
   * - R15
     - The startup deck's .ic on ring0 also applied to its en runs.
     - minor
     - The reference runs are unbalanced by a bench current into ring0
       that is zero in the en runs, so the en runs start with every cell
       exactly equal. The waveform reductions share one min and max scan.
     - startup deck, reduction tests
   * - R16
     - Ready is true in the all-off state, where vref, the replica output
       and vdd are equal.
     - serious
     - Ready from vref and the replica output below an rppd divider tap and
       inside a two-sided window, biased from iref, held about 2 ns and
       latched until en falls or iref collapses. Its lower edge is -67 to
       -95 mV, wider than the 20 mV asked, because the replica regulates
       54 to 80 mV below vref at the top of band 3 at the hot corners.
     - startup (ready against iref, release time), every corner; iref at
       ready 0.99 to 1.07 of its settled value (startup deck, CI run
       named in the README)
   * - R17
     - A fixed load part with its gate at vss pushes the frequency by up to
       24 %/V.
     - serious
     - The fixed part's gate on vbf, a PMOS diode on iref bypassed to vdd.
       Tried with R12, not in the design yet.
     - pushing, every corner
   * - R18
     - The power budget no longer closes once the swing is raised.
     - serious
     - A delay cell scaled to 0.625 gave 4.88 mW at 903 MHz with the
       deeper swing. Not in the design yet.
     - power, typical
   * - R19
     - The amplifier alone cannot slew vbp at 0.1 V/ns.
     - serious
     - The start-up aid's coarse pull-up (about 30 mV/ns) and a tapered
       fine pull-up of about 20 uA move vbp while ready is low, and stop
       for good at ready. The replica loop's own settling (6 to 17 MHz)
       still sets the start in band 0, which misses 50 ns (pending list).
     - startup, ramp_start
   * - R20
     - A cascode stacked on the V-to-I input runs out of headroom above
       about 0.6 V of control at slow_cold.
     - serious
     - Folded input under a PMOS cascode near vdd. Tried with R13.
     - pushing at slow_cold
   * - R21
     - A band switch while running moved vbp from 0.31 V to 0.44 V by
       charge sharing, and the ring took over 100 ns to recover.
     - moderate
     - The replica pull-down (R10) now pulls vbp back after the jump, so
       the ring settles within 32 ns at typical and 39 ns at slow_cold, but
       vbp still jumps by about 150 mV. Band segments switched at their
       drains kept vbp within 8 mV in a trial and are not in the design
       yet, because the first-cut start-up aid presets vbp for the old
       load.
     - band_switch, a row of the project's own, typical and slow_cold

   * - R22
     - The replica pull-down (R10) was described as tripping 60 to 100 mV
       below vref. Its narrow device runs in strong inversion, so it trips
       0.17 to 0.31 V below vref, and it leaves the rest of the approach to
       the amplifier.
     - moderate
     - Descriptions corrected to the measured trip (DC sweep of the
       comparator at every corner). The wide dead band is kept, because
       the pull-down is meant for gross errors only and must stay clear of
       the ready window.
     - design notes, replica pull-down; replica_loop at every corner
   * - R23
     - The first-cut pull-up (boost, while ready is low) and the pull-down
       act in opposite directions with no hysteresis. Where the amplifier
       sinks almost nothing, vbp could cycle near the pull-down's trip with
       ready low.
     - serious
     - Every pull-up now stops for good when ready is latched, so after
       ready only the amplifier and the pull-down act, in the same
       direction. Sample 2 of the cover800 set, which was seen to cycle
       with the first-cut aid, covers 800 MHz with the new aid.
     - cover800 at slow_cold, startup and top at every corner
   * - R24
     - From vbp near vdd (supply ramp with en high) a 10 uA pull-down moves
       vbp at 3 to 5 mV/ns, so about 0.46 V of travel at slow_cold takes
       about 90 ns against the 50 ns start-up row.
     - serious
     - vbp is held at vss while the reference is down, and the pull-ups
       of R19 raise it once ready's conditions can be judged, so the
       pull-down no longer has to bring vbp down from vdd.
     - ramp_start at every corner (pending list: ramp_start)
   * - R25
     - The stopped state is shown gone only at fast_cold. At slow_cold the
       decks start while the bias is still coming up.
     - moderate
     - The decks solve their operating point by source stepping from the
       reference's nodesets, and then run at slow_cold (tuning, cover800
       and phase met there). From a supply step the start is that of
       ramp_start.
     - tuning, cover800 and phase at slow_cold; dc_state_cold on the
       pending list
   * - R26
     - The rebuilt reference adds two feedback loops (MNN on MN2C, MRA on
       MSWC) whose stability is not shown, while the specification asks
       for every feedback amplifier's stability.
     - moderate
     - Not mended. A loop-break run of each loop at every corner is to be
       added as a row of the project's own.
     - pending list: bias_cascode_loops
   * - R27
     - replica_loop excited vbn, which also drives the amplifier's tail,
       and overstated the margin; by double injection fast_cold had 39.5
       degrees.
     - serious
     - The aid's comparators leave the replica output at ready; amplifier
       mirrors 0.5 um long.
     - replica_loop, every corner; crossing row

2. Checked and found sound
==========================

The replica loop's sign, band overlap for a uniform spread of 0.67 to 1.4
times typical, the count width, the prescaler at 1 GHz at the slow corner,
the pair and tail headroom at balance at slow_cold, and the power budget
were worked by hand in the first review and found sound.

The third review found the regulation loop untouched by the pull-down
(its trip lies 0.2 to 0.4 V from the regulated state), no false trip from
mismatch or supply steps, Vsw's supply sensitivity worth about 14 MHz/V of
pushing at 800 MHz, and the power of both changes near 0.15 mW.
