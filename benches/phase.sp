Postar phase: adjacent-phase error of one mismatch sample at 800 MHz
* ============================================================================
* phase.sp  adjacent-phase error at the 800 MHz point
* ============================================================================
* A two-point run in the band that covers 800 MHz (band 2 first at
* slow_cold) gives the control voltage for 800 MHz by linear interpolation.
* The ring then runs there from stage 0 unbalanced for 45 ns, and the
* reduction averages the eight phase errors over 20 to 45 ns.

.include macro.inc
.param enable_start=1 vctrl_start=0.3 vctrl_end=0.8 t_vctrl=30n
.ic v(xtop.ring0)=0.7

.control
set wr_singlescale
set wr_vecnames
let target = 800e6
let band_now = 2
let margin = -9999e6
let best_band = band_now
let best_low = 0
let best_high = 0
let tries = 0
while tries < 2
  alterparam band = $&band_now
  reset
  tran 5p 63n 0 5p
  rusage time

  let t_low_first = 0
  let t_low_last = 0
  let t_high_first = 0
  let t_high_last = 0
  meas tran t_low_first when v(xtop.ring0)=v(xtop.ring4) rise=1 from=15n
  meas tran t_low_last when v(xtop.ring0)=v(xtop.ring4) rise=5 from=15n
  meas tran t_high_first when v(xtop.ring0)=v(xtop.ring4) rise=1 from=48n
  meas tran t_high_last when v(xtop.ring0)=v(xtop.ring4) rise=5 from=48n
  let f_low = 0
  let f_high = 0
  if t_low_last > t_low_first
    if t_low_last < 30n
      let f_low = 4 / (t_low_last - t_low_first)
    end
  end
  if t_high_last > t_high_first
    let f_high = 4 / (t_high_last - t_high_first)
  end
  echo "band = $&band_now"
  let f_low_mhz = f_low / 1e6
  echo "f_low_mhz = $&f_low_mhz"
  let f_high_mhz = f_high / 1e6
  echo "f_high_mhz = $&f_high_mhz"

  let band_margin = target - f_low
  if f_high - target < band_margin
    let band_margin = f_high - target
  end
  if f_low = 0
    let band_margin = -9999e6
  end
  if band_margin > margin
    let margin = band_margin
    let best_band = band_now
    let best_low = f_low
    let best_high = f_high
  end
  if band_margin >= 0
    break
  end
  if f_high < target
    let band_now = band_now + 1
  else
    let band_now = band_now - 1
  end
  if band_now > 3
    break
  end
  if band_now < 0
    break
  end
  let tries = tries + 1
end

* control for 800 MHz, held inside the range
let vstar = 0.55
if best_high > best_low
  let vstar = 0.3 + 0.5 * (target - best_low) / (best_high - best_low)
end
if vstar < 0.3
  let vstar = 0.3
end
if vstar > 0.8
  let vstar = 0.8
end
echo "vctrl_v = $&vstar"

alterparam band = $&best_band
alterparam vctrl_start = $&vstar
alterparam vctrl_end = $&vstar
reset
save v(xtop.ring0) v(xtop.ring1) v(xtop.ring2) v(xtop.ring3) v(xtop.ring4) v(xtop.ring5) v(xtop.ring6) v(xtop.ring7)
tran 5p 45n 0 5p
rusage time
wrdata phase.txt v(xtop.ring0) v(xtop.ring1) v(xtop.ring2) v(xtop.ring3) v(xtop.ring4) v(xtop.ring5) v(xtop.ring6) v(xtop.ring7)
.endc
.end
