Postar tuning: every band, control stepped from 0.3 to 0.8 V
* ============================================================================
* tuning.sp  tuning range, swing and load headroom in every band
* ============================================================================
* One run a band. The ring starts from stage 0 unbalanced with the bias
* settled, runs at 0.3 V until 30 ns and at 0.8 V from 31 ns. The reduction
* takes frequency and swing over 15 to 30 ns and 48 to 63 ns.

.include macro.inc
.param enable_start=1 vctrl_start=0.3 vctrl_end=0.8 t_vctrl=30n
.ic v(xtop.ring0)=0.7

.control
set wr_singlescale
set wr_vecnames
let vsw = 0

foreach band 0 1 2 3
  alterparam band=$band
  alterparam vctrl_start=0.3
  reset

  * load headroom at balance, band 0 at 0.3 V
  if $band = 0
    op
    let vsw = v(vdd) - v(xtop.vref)
    let vbp_low = v(xtop.xcore.vbp)
    let margin = abs(@n.xtop.xcore.xring.xstage0.xm4.nsg13_lv_pmos[vds]) - abs(@n.xtop.xcore.xring.xstage0.xm4.nsg13_lv_pmos[vdss])
    echo "vsw_v = $&vsw"
    echo "vbp_band0_low_v = $&vbp_low"
    echo "load_base_margin_band0_low_v = $&margin"
  end

  * load headroom at balance, band 3 at 0.8 V
  if $band = 3
    alterparam vctrl_start=0.8
    reset
    op
    let vbp_high = v(xtop.xcore.vbp)
    let margin = abs(@n.xtop.xcore.xring.xstage0.xm4.nsg13_lv_pmos[vds]) - abs(@n.xtop.xcore.xring.xstage0.xm4.nsg13_lv_pmos[vdss])
    let margin_a = abs(@n.xtop.xcore.xring.xstage0.xm6.nsg13_lv_pmos[vds]) - abs(@n.xtop.xcore.xring.xstage0.xm6.nsg13_lv_pmos[vdss])
    let margin_b = abs(@n.xtop.xcore.xring.xstage0.xm8.nsg13_lv_pmos[vds]) - abs(@n.xtop.xcore.xring.xstage0.xm8.nsg13_lv_pmos[vdss])
    echo "vbp_band3_high_v = $&vbp_high"
    echo "load_base_margin_band3_high_v = $&margin"
    echo "load_a_margin_band3_high_v = $&margin_a"
    echo "load_b_margin_band3_high_v = $&margin_b"
    alterparam vctrl_start=0.3
    reset
  end

  save v(xtop.ring0) v(xtop.ring1) v(xtop.ring2) v(xtop.ring3) v(xtop.ring4) v(xtop.ring5) v(xtop.ring6) v(xtop.ring7)
  tran 5p 63n 0 5p
  rusage time
  wrdata tuning_band{$band}.txt v(xtop.ring0) v(xtop.ring1) v(xtop.ring2) v(xtop.ring3) v(xtop.ring4) v(xtop.ring5) v(xtop.ring6) v(xtop.ring7)
end
.endc
.end
