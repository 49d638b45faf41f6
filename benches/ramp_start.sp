Postar ramp_start: supply ramp with en tied high
* ============================================================================
* ramp_start.sp  start-up from a 10 ns supply ramp, en tied to vdd
* ============================================================================
* vdd ramps from 0 V over 10 ns with en tied to vdd through 10 kohm, so the
* macro never sees an en edge after the supply is up. A reference run at
* each point starts with the bias settled and gives the period that the
* start-up must reach. The reduction takes the final swing from 70 to 80 ns.

.include macro.inc

* Stage 0 is unbalanced in the reference runs only.
.param unbalance=0
iunbalance xtop.ring0 0 PWL(0 0 100p {100u*unbalance} 1n {100u*unbalance} 1.1n 0)

.control
set wr_singlescale
set wr_vecnames
save v(xtop.ring0) v(xtop.ring1) v(xtop.ring2) v(xtop.ring3) v(xtop.ring4) v(xtop.ring5) v(xtop.ring6) v(xtop.ring7) v(xtop.ready) v(xtop.xcore.xring_xkick_released) v(xtop.vbp) v(xtop.vbn) v(xtop.vref) v(vdd) v(vdd_source) v(en)

* band 0 at 0.3 V
alterparam band=0
alterparam vctrl_start=0.3
alterparam vctrl_end=0.3

* reference, bias settled
alterparam enable_start=1
alterparam unbalance=1
reset
tran 20p 30n
rusage time
wrdata ramp_low_reference.txt v(xtop.ring0) v(xtop.ring1) v(xtop.ring2) v(xtop.ring3) v(xtop.ring4) v(xtop.ring5) v(xtop.ring6) v(xtop.ring7)

* supply ramp
alterparam unbalance=0
alterparam vdd_ramp=1
alterparam t_ramp=10n
alterparam r_enable=1e12
alterparam r_enable_tie=10k
reset
tran 20p 80n
rusage time
wrdata ramp_low.txt v(xtop.ring0) v(xtop.ring1) v(xtop.ring2) v(xtop.ring3) v(xtop.ring4) v(xtop.ring5) v(xtop.ring6) v(xtop.ring7) v(xtop.ready) v(xtop.xcore.xring_xkick_released) v(xtop.vbp) v(xtop.vbn) v(xtop.vref) v(vdd) v(vdd_source) v(en)

* band 3 at 0.8 V
alterparam band=3
alterparam vctrl_start=0.8
alterparam vctrl_end=0.8

* reference, bias settled
alterparam vdd_ramp=0
alterparam r_enable=1k
alterparam r_enable_tie=1e12
alterparam unbalance=1
reset
tran 20p 30n
rusage time
wrdata ramp_high_reference.txt v(xtop.ring0) v(xtop.ring1) v(xtop.ring2) v(xtop.ring3) v(xtop.ring4) v(xtop.ring5) v(xtop.ring6) v(xtop.ring7)

* supply ramp
alterparam unbalance=0
alterparam vdd_ramp=1
alterparam r_enable=1e12
alterparam r_enable_tie=10k
reset
tran 20p 80n
rusage time
wrdata ramp_high.txt v(xtop.ring0) v(xtop.ring1) v(xtop.ring2) v(xtop.ring3) v(xtop.ring4) v(xtop.ring5) v(xtop.ring6) v(xtop.ring7) v(xtop.ready) v(xtop.xcore.xring_xkick_released) v(xtop.vbp) v(xtop.vbn) v(xtop.vref) v(vdd) v(vdd_source) v(en)
.endc
.end
