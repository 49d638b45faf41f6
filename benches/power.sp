Postar power: supply power at 900 MHz
* ============================================================================
* power.sp  analog supply power at the 900 MHz point
* ============================================================================
* Runs at 0.3 V and 0.8 V from band 1 on find the control voltage for 900
* MHz. The macro then runs there, and the power drawn from vdd (converters
* included, the test logic on vddd excluded) is averaged over 10 to 23 ns.

.include macro.inc
.param enable_start=1
.include ring_start.inc

.control
let target = 900e6
let band_now = 1
.endc

.include band_search.inc

.control
echo "vctrl_v = $&vstar"

* run at the 900 MHz point
alterparam band = $&best_band
alterparam vctrl_start = $&vstar
alterparam vctrl_end = $&vstar
reset
save v(xtop.ring0) v(xtop.ring4) v(vdd_source) i(vsupply)
tran 20p 23n
rusage time
let t_first = 0
let t_last = 0
meas tran t_first when v(xtop.ring0)=v(xtop.ring4) rise=1 from=10n
meas tran t_last when v(xtop.ring0)=v(xtop.ring4) rise=9 from=10n
let mw = 9999
if t_last > t_first
  let f_point_mhz = 8 / (t_last - t_first) / 1e6
  echo "freq_mhz = $&f_point_mhz"
  let supply_power = -v(vdd_source) * i(vsupply)
  meas tran average_power avg supply_power from=10n to=23n
  let mw = average_power * 1e3
end
echo "mw = $&mw"
.endc
.end
