Postar cover800: a mismatch sample covers 800 MHz in some band
* ============================================================================
* cover800.sp  800 MHz coverage of one mismatch sample
* ============================================================================
* Each run steps the control from 0.3 V to 0.8 V at 30 ns in one band, with
* the ring started from stage 0 unbalanced. The first band is band 2, which
* covers 800 MHz at slow_cold; a miss moves one band towards 800 MHz.
* Four rising crossings give each frequency, and a ring that does not
* oscillate gives 0 Hz.

.include macro.inc
.param enable_start=1 vctrl_start=0.3 vctrl_end=0.8 t_vctrl=30n
.ic v(xtop.ring0)=0.7

.control
let target = 800e6
let band_now = 2
let margin = -9999e6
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
let margin_mhz = margin / 1e6
echo "margin_mhz = $&margin_mhz"
.endc
.end
