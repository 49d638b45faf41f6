Postar pushing: supply pushing at 800 MHz
* ============================================================================
* pushing.sp  supply pushing at the 800 MHz point
* ============================================================================
* Runs at 0.3 V and 0.8 V from band 1 on find the control voltage for 800
* MHz. The ring then runs there from a settled bias with vdd 25 mV below
* the corner's value, and vdd steps up by 50 mV at 62 ns. Eight periods
* from 48 ns and from 112 ns give the two frequencies. The replica loop
* takes about 40 ns to settle after the ring starts or the supply steps,
* and eight periods after 10 ns read 135 MHz/V against 292 MHz/V settled
* at typical.

.include macro.inc
.param enable_start=1
.include ring_start.inc

.control
let target = 800e6
let band_now = 1
let f_supply = vector(2)
let side = 0
.endc

.include band_search.inc

.control
echo "vctrl_v = $&vstar"
alterparam band = $&best_band
alterparam vctrl_start = $&vstar
alterparam vctrl_end = $&vstar

* supply 25 mV below, then 25 mV above from 62 ns
alterparam vdd_offset = -0.025
alterparam vdd_step = 0.05
alterparam t_vdd = 62n
reset
tran 20p 124n
rusage time
let side = 0
while side < 2
  let t_from = 48e-9 + 64e-9 * side
  let t_first = 0
  let t_last = 0
  meas tran t_first when v(xtop.ring0)=v(xtop.ring4) rise=1 from=$&t_from
  meas tran t_last when v(xtop.ring0)=v(xtop.ring4) rise=9 from=$&t_from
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
