* ============================================================================
* postar_top.spice  Postar macro, analog blocks as transistors
* ============================================================================
* The test logic is not built yet. Its clock gate is placed on ph0, so that
* the ring sees its real load, and test_out is tied low on vddd.

.subckt postar_top vdd vddd vss vctrl band1 band0 en ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ref_clk test_en test_out

* bias chain
xbias en iref vref vdd vss postar_bias
xv2i vctrl band0 band1 iref en vbn vdd vss postar_v2i

* ring and replica
xcore ring0 ring1 ring2 ring3 ring4 ring5 ring6 ring7 vbn vref band0 band1 en ready vbp replica vdd vss postar_core

* replica start-up aid, outside the drawn core
xaid vbn iref vref band0 band1 en replica ready vbp vdd vss postar_start_aid

* converters
xconv0 ring0 ring4 en ph0 vdd vss postar_cml2cmos
xconv1 ring1 ring5 en ph1 vdd vss postar_cml2cmos
xconv2 ring2 ring6 en ph2 vdd vss postar_cml2cmos
xconv3 ring3 ring7 en ph3 vdd vss postar_cml2cmos
xconv4 ring4 ring0 en ph4 vdd vss postar_cml2cmos
xconv5 ring5 ring1 en ph5 vdd vss postar_cml2cmos
xconv6 ring6 ring2 en ph6 vdd vss postar_cml2cmos
xconv7 ring7 ring3 en ph7 vdd vss postar_cml2cmos

* test logic clock and tie-off
xclkgate clk_vco ph0 vddd vss sg13g2_buf_1
xtie test_out vddd vss sg13g2_tielo

* estimated wire loads
* Each ring net leaves the drawn core for two converters beside it, about
* 40 um of Metal2; the wiring inside the core is extracted.
cwire_iref  iref  vss 20f
cwire_vref  vref  vss 20f
cwire_ring0 ring0 vss 5f
cwire_ring1 ring1 vss 5f
cwire_ring2 ring2 vss 5f
cwire_ring3 ring3 vss 5f
cwire_ring4 ring4 vss 5f
cwire_ring5 ring5 vss 5f
cwire_ring6 ring6 vss 5f
cwire_ring7 ring7 vss 5f

.ends postar_top
