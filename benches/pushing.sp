Postar pushing: supply pushing at 800 MHz
* ============================================================================
* pushing.sp  supply pushing at the 800 MHz point
* ============================================================================
* Runs at 0.3 V and 0.8 V from band 1 on find the control voltage for 800
* MHz. The ring then runs there twice from a settled bias, with vdd 25 mV
* below and 25 mV above the corner's value, and eight periods after 10 ns
* give each frequency.

.include macro.inc
.param enable_start=1
.include ring_start.inc

.control
let target = 800e6
let band_now = 1
let f_supply = vector(2)
let side = 0
let offset = 0
.endc

.include band_search.inc

.control
echo "vctrl_v = $&vstar"
alterparam band = $&best_band
alterparam vctrl_start = $&vstar
alterparam vctrl_end = $&vstar

* supply 25 mV below, then 25 mV above
let side = 0
while side < 2
  let offset = -0.025 + 0.05 * side
  alterparam vdd_offset = $&offset
  reset
  tran 20p 23n
  rusage time
  let t_first = 0
  let t_last = 0
  meas tran t_first when v(xtop.ring0)=v(xtop.ring4) rise=1 from=10n
  meas tran t_last when v(xtop.ring0)=v(xtop.ring4) rise=9 from=10n
  let f_supply[side] = 0
  if t_last > t_first
    let f_supply[side] = 8 / (t_last - t_first)
  end
  let side = side + 1
end

let mhz_per_v = 9999
if f_supply[0] > 0
  if f_supply[1] > 0
    let mhz_per_v = abs(f_supply[1] - f_supply[0]) / 0.05 / 1e6
    let f_point_mhz = (f_supply[0] + f_supply[1]) / 2e6
    echo "freq_mhz = $&f_point_mhz"
  end
end
echo "mhz_per_v = $&mhz_per_v"
.endc
.end
