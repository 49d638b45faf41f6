Postar tuning: every band at both ends of the control range
* ============================================================================
* tuning.sp  tuning range, swing and vbp in every band
* ============================================================================
* Two runs a band, at 0.3 V and at 0.8 V, each from a settled bias with
* the ring started on its running pattern. The reduction takes frequency
* and swing over 10 to 22 ns.

.include macro.inc
.param enable_start=1
.include ring_start.inc

.control
set wr_singlescale
set wr_vecnames

foreach band 0 1 2 3
  alterparam band=$band
  foreach level 0.3 0.8
    alterparam vctrl_start=$level
    alterparam vctrl_end=$level
    reset
    save v(xtop.ring0) v(xtop.ring1) v(xtop.ring2) v(xtop.ring3) v(xtop.ring4) v(xtop.ring5) v(xtop.ring6) v(xtop.ring7) v(vdd) v(xtop.vref) v(xtop.vbp)
    tran 20p 22n
    rusage time
    wrdata tuning_band{$band}_{$level}.txt v(xtop.ring0) v(xtop.ring1) v(xtop.ring2) v(xtop.ring3) v(xtop.ring4) v(xtop.ring5) v(xtop.ring6) v(xtop.ring7)

    * band 0 at 0.3 V
    if $band = 0
      if $level = 0.3
        let sw = v(vdd) - v(xtop.vref)
        meas tran vsw_v avg sw from=10n to=22n
        meas tran vbp_band0_low_v avg v(xtop.vbp) from=10n to=22n
      end
    end

    * band 3 at 0.8 V
    if $band = 3
      if $level = 0.8
        meas tran vbp_band3_high_v avg v(xtop.vbp) from=10n to=22n
      end
    end
  end
end
.endc
.end
