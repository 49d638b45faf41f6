Postar pnoise: phase noise at 1 MHz from 800 MHz, an estimate from .noise
* ============================================================================
* pnoise.sp  phase-noise estimate at 800 MHz from .noise
* ============================================================================
* This is an estimate, as ngspice has no periodic noise analysis. The bias
* chain's part is its noise referred to vctrl by .noise at vbn, times the
* average tuning slope of the band, as narrowband FM. The ring's own part
* comes from the pair's gm and the tail current at balance, by the
* differential-ring expression of Hajimiri, Limotyrakis and Lee (Jitter and
* phase noise in ring oscillators, 1999), with gamma taken as 1. The
* reduction adds the two. The replica amplifier's noise on vbp is not in it.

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


let kvco_hz_per_v = (best_high - best_low) / 0.5
echo "kvco_hz_per_v = $&kvco_hz_per_v"

* balanced operating point at the 800 MHz control
alterparam band = $&best_band
alterparam vctrl_start = $&vstar
alterparam vctrl_end = $&vstar
reset
op
let pair_gm_s = @n.xtop.xcore.xring.xstage0.xm1.nsg13_lv_nmos[gm]
let tail_current_a = @n.xtop.xcore.xring.xstage0.xm3.nsg13_lv_nmos[ids]
echo "pair_gm_s = $&pair_gm_s"
echo "tail_current_a = $&tail_current_a"

* bias chain noise at vbn, referred to vctrl, at 1 MHz
noise v(xtop.vbn) vcontrol lin 1 1e6 1e6 1
setplot noise1
let input_noise_v = inoise_spectrum
let vbn_gain = onoise_spectrum / inoise_spectrum
echo "input_noise_v = $&input_noise_v"
echo "vbn_gain = $&vbn_gain"
print all > pnoise_devices.txt
rusage time
.endc
.end
