Postar curves: tuning curves of every band for the datasheet
* ============================================================================
* curves.sp  frequency against control in every band
* ============================================================================
* Six runs a band, at 0.3 to 0.8 V in 0.1 V steps, each from a settled bias
* with stage 0 unbalanced. The replica loop follows a control step only at
* about 1 mV/ns, so each point has a run of its own. The reduction takes
* frequency and swing over 10 to 22 ns.

.include macro.inc
.param enable_start=1
.include ring_start.inc

.control
set wr_singlescale
set wr_vecnames
foreach band 0 1 2 3
  alterparam band=$band
  foreach level 0.3 0.4 0.5 0.6 0.7 0.8
    alterparam vctrl_start=$level
    alterparam vctrl_end=$level
    reset
    save v(xtop.ring0) v(xtop.ring1) v(xtop.ring2) v(xtop.ring3) v(xtop.ring4) v(xtop.ring5) v(xtop.ring6) v(xtop.ring7)
    tran 20p 22n
    rusage time
    wrdata curves_band{$band}_{$level}.txt v(xtop.ring0) v(xtop.ring1) v(xtop.ring2) v(xtop.ring3) v(xtop.ring4) v(xtop.ring5) v(xtop.ring6) v(xtop.ring7)
  end
end
.endc
.end
