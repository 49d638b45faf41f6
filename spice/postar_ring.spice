* ============================================================================
* postar_ring.spice  four-stage differential ring with start kick
* ============================================================================
* Ring phase k is outp of stage k and phase k+4 is outn of stage k. Stage 3
* drives stage 0 crossed, which gives the ring its one inversion.

.subckt postar_ring ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 vbn vbp vbpa vbpb en ready vdd vss

* stages
xstage0 ph7 ph3 ph0 ph4 vbn vbp vbpa vbpb vdd vss postar_delay_cell
xstage1 ph0 ph4 ph1 ph5 vbn vbp vbpa vbpb vdd vss postar_delay_cell
xstage2 ph1 ph5 ph2 ph6 vbn vbp vbpa vbpb vdd vss postar_delay_cell
xstage3 ph2 ph6 ph3 ph7 vbn vbp vbpa vbpb vdd vss postar_delay_cell

* start kick
xkick en ready ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 vdd vss postar_kick

.ends postar_ring
