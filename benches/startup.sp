Postar startup: enable edge with every cell at equal outputs
* ============================================================================
* startup.sp  start-up from enable, band 0 at 0.3 V and band 3 at 0.8 V
* ============================================================================
* en is low at the operating point, so every ring node sits at vdd and the
* offset filter is discharged. en rises at 2 ns. A reference run at each
* point starts with the bias settled and gives the period that the start-up
* must reach. The reduction takes the final swing from 60 to 70 ns.
* The kick's latch is probed by its name in the extracted core
* (xring_xkick_released), since the core is simulated as extracted.

.include macro.inc
.param t_enable=2n

* Stage 0 is unbalanced by a bench current that is zero in the en runs, so
* that those start with every cell at exactly equal outputs.
.param unbalance=0
iunbalance xtop.ring0 0 PWL(0 0 100p {100u*unbalance} 1n {100u*unbalance} 1.1n 0)

.control
set wr_singlescale
set wr_vecnames
save v(xtop.ring0) v(xtop.ring1) v(xtop.ring2) v(xtop.ring3) v(xtop.ring4) v(xtop.ring5) v(xtop.ring6) v(xtop.ring7) v(xtop.ready) v(xtop.xcore.xring_xkick_released) v(xtop.vbn) v(xtop.vbp) v(xtop.vref) v(vdd) v(en)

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
wrdata startup_low_reference.txt v(xtop.ring0) v(xtop.ring1) v(xtop.ring2) v(xtop.ring3) v(xtop.ring4) v(xtop.ring5) v(xtop.ring6) v(xtop.ring7)
alterparam enable_start=0
alterparam unbalance=0
reset
tran 20p 70n
rusage time
wrdata startup_low.txt v(xtop.ring0) v(xtop.ring1) v(xtop.ring2) v(xtop.ring3) v(xtop.ring4) v(xtop.ring5) v(xtop.ring6) v(xtop.ring7) v(xtop.ready) v(xtop.xcore.xring_xkick_released) v(xtop.vbn) v(xtop.vbp) v(xtop.vref) v(vdd) v(en)

* band 3 at 0.8 V
alterparam band=3
alterparam vctrl_start=0.8
alterparam vctrl_end=0.8

* reference, bias settled
alterparam enable_start=1
alterparam unbalance=1
reset
tran 20p 30n
rusage time
wrdata startup_high_reference.txt v(xtop.ring0) v(xtop.ring1) v(xtop.ring2) v(xtop.ring3) v(xtop.ring4) v(xtop.ring5) v(xtop.ring6) v(xtop.ring7)
alterparam enable_start=0
alterparam unbalance=0
reset
tran 20p 70n
rusage time
wrdata startup_high.txt v(xtop.ring0) v(xtop.ring1) v(xtop.ring2) v(xtop.ring3) v(xtop.ring4) v(xtop.ring5) v(xtop.ring6) v(xtop.ring7) v(xtop.ready) v(xtop.xcore.xring_xkick_released) v(xtop.vbn) v(xtop.vbp) v(xtop.vref) v(vdd) v(en)
.endc
.end
