postar replica_loop: phase margin of the replica-bias loop
* ============================================================================
* replica_loop.sp  Replica-bias loop gain at both ends of the load
* ============================================================================
*
* The loop closes inside the block (amplifier output and replica load gate
* share vbp), so it cannot be cut at a pin. It is measured closed instead:
* with vref excited, the replica stage is H = v(replica)/v(vbp); with the
* vbn diode current excited, the amplifier with everything on vbp is
* A = v(vbp)/v(replica). Both nodes carry their real loads in both runs,
* so T = -A H is the loop gain cut at vbp with its loading kept.

.include ../build/xschem/postar_bias.spice
.include ../build/xschem/postar_v2i.spice
.include ../build/xschem/postar_start_aid.spice

.param vctrl = 0.3
.param band  = 0

* ----------------------------------------------------------------------------
* Supply, bias chain and controls
* ----------------------------------------------------------------------------
* The vbn diode current comes from the macro's own reference and V-to-I, so
* the two ends are the real ones at each corner: band 0 at 0.3 V and band 3
* at 0.8 V. iac excites the vbn node; vrefac sits in series with vref.

vdd     vdd   0     {vdd}
ven     ven   0     {vdd}
ren     ven   en    1k
vband0  vb0   0     {band > 0 ? vdd : 0}
rband0  vb0   band0 1k
vband1  vb1   0     {band > 0 ? vdd : 0}
rband1  vb1   band1 1k
vctl    vcs   0     {vctrl}
rctl    vcs   vctrl 2k

xbias   en iref vrefb vdd 0 postar_bias
xv2i    vctrl band0 band1 iref en vbn vdd 0 postar_v2i
cwiren  vbn   0     30f
iac     vdd   vbn   dc 0 ac 0
vrefac  vrefb vref  dc 0 ac 0
cwirer  vref  0     20f

* ----------------------------------------------------------------------------
* Drawn core and start-up aid
* ----------------------------------------------------------------------------
* The core is simulated as extracted, so vbp, vbpa and vbpb carry every
* ring load gate and their drawn wiring. At the operating point the ring
* sits at balance, and each output carries its converters' inputs.

xcore   ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 vbn vref band0 band1 en ready vbp replica vdd 0 postar_core
xaid    vbn iref vref band0 band1 en replica ready vbp vdd 0 postar_start_aid
cready  ready 0     10f
cph0    ph0   0     20f
cph1    ph1   0     20f
cph2    ph2   0     20f
cph3    ph3   0     20f
cph4    ph4   0     20f
cph5    ph5   0     20f
cph6    ph6   0     20f
cph7    ph7   0     20f

* Copy of the amplifier tail (M6) at the same gate voltage, for its Vdsat.
* Its drain follows vbn through the VCVS, so it takes no diode current.
evbn    tcopy 0  vbn 0 1
xtail   tcopy vbn 0 0 sg13_lv_nmos w=0.7u l=0.2u ng=1

* The shunts (5 pA at 1 V) let the operating point solve by Newton at
* slow_cold, where it otherwise fell back to ngspice's transient op; the
* phase margin is taken at that point, so it must be the settled one.
.option rshunt=2e11

* Start from the settled state (ready high, start-up aids off), with vbp
* near its value at each end; a start far from it finds no solution at
* slow_cold.
.nodeset v(vbp)={band > 0 ? 0.15 : 0.4} v(ready)={vdd} v(xaid.boost)=0

.control

* ----------------------------------------------------------------------------
* Both ends of the load current
* ----------------------------------------------------------------------------


foreach end 0 1
  if $end = 0
    alterparam vctrl = 0.3
    alterparam band = 0
  else
    alterparam vctrl = 0.8
    alterparam band = 3
  end
  reset

  * operating point
  op
  let vbp_v      = v(vbp)
  let error_v    = v(replica) - v(vref)
  let headroom_v = v(xcore.xreplica.amp_tail) - @n.xtail.nsg13_lv_nmos[vdss]
  let ready_v    = v(ready)
  let vdd_v      = v(vdd)
  set vbp_s      = "$&vbp_v"
  set error_s    = "$&error_v"
  set headroom_s = "$&headroom_v"
  set settled    = 0
  if ready_v > vdd_v/2
    set settled = 1
  end

  * replica stage, vref excited
  alter vrefac acmag = 1
  ac dec 20 10 10g
  let h = v(replica)/v(vbp)
  set stage_plot = $curplot
  alter vrefac acmag = 0

  * amplifier and vbp node, diode current excited
  alter iac acmag = 1u
  ac dec 20 10 10g
  let a = v(vbp)/v(replica)
  alter iac acmag = 0

  let t     = -{$stage_plot}.h*a
  let mag   = db(t)
  let phase = 180/pi*cph(t)
  let dc_db = mag[0]
  let fu = -999
  let pm = -999
  if ($settled = 1) & (dc_db > 0) & (vecmin(mag) < 0)
    meas ac fu when mag=0 fall=1
    meas ac phase_fu find phase when mag=0 fall=1
    let pm = 180 + phase_fu
  end
  if fu < 0
    let pm = -999
  end
  set pm_s = "$&pm"
  set fu_s = "$&fu"
  set dc_s = "$&dc_db"

  if $end = 0
    echo "vbp_low_v = $vbp_s"
    echo "error_low_v = $error_s"
    echo "tail_headroom_low_v = $headroom_s"
    echo "dc_gain_low_db = $dc_s"
    echo "fu_low_hz = $fu_s"
    echo "pm_low_deg = $pm_s"
    set pm_low = "$pm_s"
  else
    echo "vbp_high_v = $vbp_s"
    echo "error_high_v = $error_s"
    echo "tail_headroom_high_v = $headroom_s"
    echo "dc_gain_high_db = $dc_s"
    echo "fu_high_hz = $fu_s"
    echo "pm_high_deg = $pm_s"
    set pm_high = "$pm_s"
  end
end

* ----------------------------------------------------------------------------
* Figure
* ----------------------------------------------------------------------------

let pm_low_v  = $pm_low
let pm_high_v = $pm_high
let pm_deg = pm_low_v
if pm_high_v < pm_low_v
  let pm_deg = pm_high_v
end
echo "pm_deg = $&pm_deg"

rusage time

.endc

.end
