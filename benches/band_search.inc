* ============================================================================
* band_search.inc  band and control search for a target frequency
* ============================================================================
* Needs target (Hz) and band_now (first band). Each try runs the band at
* 0.3 V and at 0.8 V from a settled bias, 24 ns each, and takes four periods
* after 10 ns, which leaves room for 380 MHz. A miss moves one band towards the target. Leaves margin,
* best_band, best_low, best_high and vstar, the control for the target by
* linear interpolation, held inside 0.3 to 0.8 V.

.control
let margin = -9999e6
let best_band = band_now
let best_low = 0
let best_high = 0
let tries = 0
let f_level = vector(2)
save v(xtop.ring0) v(xtop.ring4)
while tries < 2
  alterparam band = $&band_now

  * both ends of the control range
  let level = 0
  while level < 2
    let vlevel = 0.3 + 0.5 * level
    alterparam vctrl_start = $&vlevel
    alterparam vctrl_end = $&vlevel
    reset
    tran 20p 24n
    rusage time
    let t_first = 0
    let t_last = 0
    meas tran t_first when v(xtop.ring0)=v(xtop.ring4) rise=1 from=10n
    meas tran t_last when v(xtop.ring0)=v(xtop.ring4) rise=5 from=10n
    let f_level[level] = 0
    if t_last > t_first
      let f_level[level] = 4 / (t_last - t_first)
    end
    let level = level + 1
  end
  let f_low = f_level[0]
  let f_high = f_level[1]
  echo "band = $&band_now"
  let f_low_mhz = f_low / 1e6
  echo "f_low_mhz = $&f_low_mhz"
  let f_high_mhz = f_high / 1e6
  echo "f_high_mhz = $&f_high_mhz"

  * margin of this band, and the next band to try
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

* control for the target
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
.endc
