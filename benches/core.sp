postar core: drawn ring and replica at band 1, 0.55 V
* ============================================================================
* core.sp  drawn core on its own bias chain, band 1 at 0.55 V
* ============================================================================
* The core comes from the configuration, extracted or as its schematic. The
* reference, V-to-I and start-up aid are the macro's own schematics. Every
* ring output carries 20 fF for its two converters. The operating point holds
* stage 0 unbalanced, so the ring starts at once.

.include ../build/xschem/postar_bias.spice
.include ../build/xschem/postar_v2i.spice
.include ../build/xschem/postar_start_aid.spice

* ----------------------------------------------------------------------------
* Supply and pins
* ----------------------------------------------------------------------------

vsupply vdd_source 0     {vdd}
rsupply vdd_source vdd   0.5
ven     en_source  0     {vdd}
ren     en_source  en    1k
vband0  band0_source 0   {vdd}
rband0  band0_source band0 1k
vband1  band1_source 0   0
rband1  band1_source band1 1k
vctl    vctrl_source 0   0.55
rctl    vctrl_source vctrl 2k
cctl    vctrl 0 1p

* ----------------------------------------------------------------------------
* Bias chain, core and start-up aid
* ----------------------------------------------------------------------------

xbias en iref vref vdd 0 postar_bias
xv2i  vctrl band0 band1 iref en vbn vdd 0 postar_v2i
xcore ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 vbn vref band0 band1 en ready vbp replica vdd 0 postar_core
xaid  vbn iref vref band0 band1 en replica ready vbp vdd 0 postar_start_aid

* wiring between the blocks, as estimated in the macro
cwire_iref iref 0 20f
cwire_vref vref 0 20f

* converter inputs
cload0 ph0 0 20f
cload1 ph1 0 20f
cload2 ph2 0 20f
cload3 ph3 0 20f
cload4 ph4 0 20f
cload5 ph5 0 20f
cload6 ph6 0 20f
cload7 ph7 0 20f

* Stage 0 starts 0.1 V apart.
.ic v(ph0)={vdd-0.15} v(ph4)={vdd-0.25}

* The extracted core's operating point fails at slow_cold in gmin and source
* stepping, with NaN on every node. 1 Tohm from each node to ground (1 pA at
* 1 V) lets it converge.
.option rshunt=1e12

* settled bias, as a hint for the operating point
.nodeset v(vbn)=0.5 v(vbp)=0.3 v(ready)={vdd} v(vref)={vdd-0.45} v(replica)={vdd-0.45}

.control
set wr_singlescale
set wr_vecnames
save v(ph0) v(ph1) v(ph2) v(ph3) v(ph4) v(ph5) v(ph6) v(ph7) v(vbp) v(vbn) v(ready) v(vref) v(replica) v(iref)
tran 10p 30n
rusage time
wrdata core.txt v(ph0) v(ph1) v(ph2) v(ph3) v(ph4) v(ph5) v(ph6) v(ph7) v(vbp) v(vbn) v(ready) v(vref) v(replica) v(iref)
.endc
.end
