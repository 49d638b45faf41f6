* ============================================================================
* macro.inc  Postar macro with its bench sources and loads
* ============================================================================

.include ../spice/postar_top.spice

* defaults for a run by hand; the corner's values come after these
.param vddd=1.2
.param vctrl_start=0.55 vctrl_end=0.55 t_vctrl=1u
.param band=1 enable_start=0 t_enable=1n
.param band0_level={band-2*floor(band/2)} band1_level={floor(band/2)}
.param band_next={band} t_band=1u t_band_edge=200p
.param band0_next={band_next-2*floor(band_next/2)} band1_next={floor(band_next/2)}
.param vdd_offset=0 vdd_step=0 t_vdd=1u
.param vdd_ramp=0 t_ramp=10n
.param r_enable=1k r_enable_tie=1e12

* supplies through the package and grid resistance
* vdd_ramp=1 ramps the supply up from 0 V over t_ramp
vsupply  vdd_source  0 PWL(0 {(1-vdd_ramp)*(vdd+vdd_offset)} {t_ramp} {vdd+vdd_offset} {t_vdd} {vdd+vdd_offset} {t_vdd+1n} {vdd+vdd_offset+vdd_step})
rsupply  vdd_source  vdd  0.5
vlogic   vddd_source 0 {vddd}
rlogic   vddd_source vddd 0.5

* loop filter output, noiseless so that .noise sees the macro alone
vcontrol vctrl_source 0 ac 1 PWL(0 {vctrl_start} {t_vctrl} {vctrl_start} {t_vctrl+1n} {vctrl_end})
rcontrol vctrl_source vctrl 2k noisy=0
ccontrol vctrl 0 1p

* CMOS pin drivers
* band_next takes effect at t_band, for a band change while running
vband0   band0_source 0 PWL(0 {band0_level*vdd} {t_band} {band0_level*vdd} {t_band+t_band_edge} {band0_next*vdd})
rband0   band0_source band0 1k
vband1   band1_source 0 PWL(0 {band1_level*vdd} {t_band} {band1_level*vdd} {t_band+t_band_edge} {band1_next*vdd})
rband1   band1_source band1 1k
venable  enable_source 0 PWL(0 {enable_start*vdd} {t_enable} {enable_start*vdd} {t_enable+100p} {vdd})
renable  enable_source en {r_enable}
* en tied to the supply for the ramp runs, open otherwise
rtie     vdd en {r_enable_tie}
vrefclk  refclk_source 0 0
rrefclk  refclk_source ref_clk 1k
vtesten  testen_source 0 0
rtesten  testen_source test_en 1k

xtop vdd vddd 0 vctrl band1 band0 en ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ref_clk test_en test_out postar_top

* PLL phase inputs
cload0 ph0 0 10f
cload1 ph1 0 10f
cload2 ph2 0 10f
cload3 ph3 0 10f
cload4 ph4 0 10f
cload5 ph5 0 10f
cload6 ph6 0 10f
cload7 ph7 0 10f
ctest  test_out 0 10f

* Operating point: Newton, then gmin and then source stepping, and a 20 ns
* transient only if all three fail (the decks that include ring_start.inc
* leave gmin stepping out; the reason is there). The reference's nodesets and a 200 Gohm
* shunt on every node let source stepping reach the running bias at
* slow_cold, where a transient of 20 or 60 ns from the supply step still
* leaves the reference and the V-to-I coming up.
.option rshunt=2e11
.nodeset v(xtop.xbias.n1)=0.39 v(xtop.xbias.pg)=0.75 v(xtop.xbias.pc)=0.73 v(xtop.xbias.pcas)=0.52
.nodeset v(xtop.xbias.vcn)=0.70 v(xtop.xbias.c)=0.69 v(xtop.xbias.n3)=0.33 v(xtop.xbias.ns)=0.39
.nodeset v(xtop.xbias.vcs)=0.64 v(xtop.xbias.stn)=0 v(xtop.xbias.st)=0
* The start-up aid's sense node follows ready, so the solver is also pointed
* at the latched state; without it the operating point at fast_hot fell back
* to the transient op, which left the replica stopped at vss.
.nodeset v(xtop.ready)={vdd} v(xtop.xaid.sense)=0
.control
optran 1 1 1 100p 20n 0
.endc
