Postar loads: load headroom of one cell at balance, both ends of the range
* ============================================================================
* loads.sp  load depth in triode at balance, band 0 low and band 3 high
* ============================================================================
* The drawn core is simulated as extracted, where the devices lose their
* schematic names, so the loads' headroom is read here on the schematic
* cell with its inputs and outputs joined (the ring's balance point), fed
* by the macro's reference, V-to-I, replica and start-up aid. The depth in
* triode is Vdsat - Vsd of a load, positive in triode.

.include ../build/xschem/postar_bias.spice
.include ../build/xschem/postar_v2i.spice
.include ../build/xschem/postar_replica.spice
.include ../build/xschem/postar_start_aid.spice
.include ../build/xschem/postar_delay_cell.spice

.param vctrl = 0.3
.param band  = 0

* ----------------------------------------------------------------------------
* Supply, controls and blocks
* ----------------------------------------------------------------------------

vdd      vdd   0     {vdd}
ven      ven   0     {vdd}
ren      ven   en    1k
vband0   vb0   0     {band > 0 ? vdd : 0}
rband0   vb0   band0 1k
vband1   vb1   0     {band > 0 ? vdd : 0}
rband1   vb1   band1 1k
vcontrol vcs   0     {vctrl}
rcontrol vcs   vctrl 2k

xbias    en iref vref vdd 0 postar_bias
xv2i     vctrl band0 band1 iref en vbn vdd 0 postar_v2i
xrep     vbn vref band0 band1 en vbp vbpa vbpb replica vdd 0 postar_replica
xaid     vbn iref vref band0 band1 en replica ready vbp vdd 0 postar_start_aid
xcell    balance balance balance balance vbn vbp vbpa vbpb vdd 0 postar_delay_cell

* as in replica_loop: Newton at slow_cold, from the settled state
.option rshunt=2e11
.nodeset v(vbp)={band > 0 ? 0.15 : 0.4} v(ready)={vdd} v(xaid.boost)=0

.control
foreach end 0 1
  if $end = 0
    alterparam vctrl = 0.3
    alterparam band = 0
  else
    alterparam vctrl = 0.8
    alterparam band = 3
  end
  reset
  op
  let vbp_v = v(vbp)
  let base = abs(@n.xcell.xm4.nsg13_lv_pmos[vdss]) - abs(@n.xcell.xm4.nsg13_lv_pmos[vds])
  let seg_a = abs(@n.xcell.xm6.nsg13_lv_pmos[vdss]) - abs(@n.xcell.xm6.nsg13_lv_pmos[vds])
  let seg_b = abs(@n.xcell.xm8.nsg13_lv_pmos[vdss]) - abs(@n.xcell.xm8.nsg13_lv_pmos[vds])
  if $end = 0
    echo "vbp_band0_low_v = $&vbp_v"
    echo "triode_base_band0_low_v = $&base"
  else
    echo "vbp_band3_high_v = $&vbp_v"
    echo "triode_base_band3_high_v = $&base"
    echo "triode_a_band3_high_v = $&seg_a"
    echo "triode_b_band3_high_v = $&seg_b"
  end
end
rusage time
.endc
.end
