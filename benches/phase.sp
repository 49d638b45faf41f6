Postar phase: adjacent-phase error of one mismatch sample at 800 MHz
* ============================================================================
* phase.sp  adjacent-phase error at the 800 MHz point
* ============================================================================
* Runs at 0.3 V and 0.8 V in the band that covers 800 MHz (band 2 first at
* slow_cold) give the control voltage for 800 MHz by linear interpolation.
* The ring then runs there for 34 ns, and the reduction averages the eight
* phase errors over 12 to 34 ns (17 periods at 800 MHz).

.include macro.inc
.param enable_start=1
.include ring_start.inc

.control
set wr_singlescale
set wr_vecnames
let target = 800e6
let band_now = 2
.endc

.include band_search.inc

.control
echo "vctrl_v = $&vstar"

* run at the 800 MHz point
alterparam band = $&best_band
alterparam vctrl_start = $&vstar
alterparam vctrl_end = $&vstar
reset
save v(xtop.ring0) v(xtop.ring1) v(xtop.ring2) v(xtop.ring3) v(xtop.ring4) v(xtop.ring5) v(xtop.ring6) v(xtop.ring7)
tran 20p 34n
rusage time
wrdata phase.txt v(xtop.ring0) v(xtop.ring1) v(xtop.ring2) v(xtop.ring3) v(xtop.ring4) v(xtop.ring5) v(xtop.ring6) v(xtop.ring7)
.endc
.end
