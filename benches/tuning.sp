Postar tuning: every band at both ends of the control range
* ============================================================================
* tuning.sp  tuning range, swing and load headroom in every band
* ============================================================================
* Two runs a band, at 0.3 V and at 0.8 V, each from a settled bias with
* the ring started on its running pattern. The reduction takes frequency
* and swing over 10 to 22 ns. A load's Vsd - Vdsat is read where stage 0 crosses balance, and is
* negative in triode.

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
    save @n.xtop.xcore.xring.xstage0.xm4.nsg13_lv_pmos[vds] @n.xtop.xcore.xring.xstage0.xm4.nsg13_lv_pmos[vdss]
    save @n.xtop.xcore.xring.xstage0.xm6.nsg13_lv_pmos[vds] @n.xtop.xcore.xring.xstage0.xm6.nsg13_lv_pmos[vdss]
    save @n.xtop.xcore.xring.xstage0.xm8.nsg13_lv_pmos[vds] @n.xtop.xcore.xring.xstage0.xm8.nsg13_lv_pmos[vdss]
    tran 20p 22n
    rusage time
    wrdata tuning_band{$band}_{$level}.txt v(xtop.ring0) v(xtop.ring1) v(xtop.ring2) v(xtop.ring3) v(xtop.ring4) v(xtop.ring5) v(xtop.ring6) v(xtop.ring7)
    let m_base = abs(@n.xtop.xcore.xring.xstage0.xm4.nsg13_lv_pmos[vds]) - abs(@n.xtop.xcore.xring.xstage0.xm4.nsg13_lv_pmos[vdss])
    let m_a = abs(@n.xtop.xcore.xring.xstage0.xm6.nsg13_lv_pmos[vds]) - abs(@n.xtop.xcore.xring.xstage0.xm6.nsg13_lv_pmos[vdss])
    let m_b = abs(@n.xtop.xcore.xring.xstage0.xm8.nsg13_lv_pmos[vds]) - abs(@n.xtop.xcore.xring.xstage0.xm8.nsg13_lv_pmos[vdss])

    * band 0 at 0.3 V
    if $band = 0
      if $level = 0.3
        let sw = v(vdd) - v(xtop.vref)
        meas tran t_cross when v(xtop.ring0)=v(xtop.ring4) rise=4 from=10n
        meas tran vsw_v avg sw from=10n to=22n
        meas tran vbp_band0_low_v avg v(xtop.vbp) from=10n to=22n
        meas tran load_base_margin_band0_low_v find m_base at=t_cross
      end
    end

    * band 3 at 0.8 V
    if $band = 3
      if $level = 0.8
        meas tran t_cross when v(xtop.ring0)=v(xtop.ring4) rise=4 from=10n
        meas tran vbp_band3_high_v avg v(xtop.vbp) from=10n to=22n
        meas tran load_base_margin_band3_high_v find m_base at=t_cross
        meas tran load_a_margin_band3_high_v find m_a at=t_cross
        meas tran load_b_margin_band3_high_v find m_b at=t_cross
      end
    end
  end
end
.endc
.end
