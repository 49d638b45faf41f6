Postar pushing: supply pushing at 800 MHz
* ============================================================================
* pushing.sp  supply pushing at the 800 MHz point
* ============================================================================
* A two-point run from band 1 finds the control voltage for 800 MHz. The
* ring then runs there with vdd 25 mV low until 25 ns and 25 mV high from
* 26 ns, and eight periods in each half give the two frequencies.

.include macro.inc
.param enable_start=1 vctrl_start=0.3 vctrl_end=0.8 t_vctrl=30n
.ic v(xtop.ring0)=0.7

.control
let target = 800e6
let band_now = 1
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

* supply stepped by 50 mV about the corner's vdd
alterparam band = $&best_band
alterparam vctrl_start = $&vstar
alterparam vctrl_end = $&vstar
alterparam vdd_offset = -0.025
alterparam vdd_step = 0.05
alterparam t_vdd = 25n
reset
tran 5p 55n 0 5p
rusage time

let t_below_first = 0
let t_below_last = 0
let t_above_first = 0
let t_above_last = 0
meas tran t_below_first when v(xtop.ring0)=v(xtop.ring4) rise=1 from=13n
meas tran t_below_last when v(xtop.ring0)=v(xtop.ring4) rise=9 from=13n
meas tran t_above_first when v(xtop.ring0)=v(xtop.ring4) rise=1 from=42n
meas tran t_above_last when v(xtop.ring0)=v(xtop.ring4) rise=9 from=42n
let mhz_per_v = 9999
if t_below_last > t_below_first
  if t_above_last > t_above_first
    if t_below_last < 25n
      let f_below = 8 / (t_below_last - t_below_first)
      let f_above = 8 / (t_above_last - t_above_first)
      let mhz_per_v = abs(f_above - f_below) / 0.05 / 1e6
      let f_point_mhz = (f_above + f_below) / 2e6
      echo "freq_mhz = $&f_point_mhz"
    end
  end
end
echo "mhz_per_v = $&mhz_per_v"
.endc
.end
