Postar top: whole macro from enable
* ============================================================================
* top.sp  whole macro from enable, nominal and top of range
* ============================================================================
* Run a is the nominal point (band 1, 0.55 V). Run b tunes to the top of
* band 3 at 0.8 V, at or above 900 MHz at every corner, so that the
* converters are checked at the fast end of the range too. Every cell sits
* at equal outputs until en rises at 1 ns.

.include macro.inc

.control
set wr_singlescale
set wr_vecnames
save v(ph0) v(ph1) v(ph2) v(ph3) v(ph4) v(ph5) v(ph6) v(ph7)

* nominal point
alterparam band=1
alterparam vctrl_start=0.55
alterparam vctrl_end=0.55
reset
tran 20p 80n
rusage time
wrdata top_a.txt v(ph0) v(ph1) v(ph2) v(ph3) v(ph4) v(ph5) v(ph6) v(ph7)

* top of band 3
alterparam band=3
alterparam vctrl_start=0.8
alterparam vctrl_end=0.8
reset
tran 20p 80n
rusage time
wrdata top_b.txt v(ph0) v(ph1) v(ph2) v(ph3) v(ph4) v(ph5) v(ph6) v(ph7)
.endc
.end
