Postar cover800: a mismatch sample covers 800 MHz in some band
* ============================================================================
* cover800.sp  800 MHz coverage of one mismatch sample
* ============================================================================
* Band 2 covers 800 MHz at slow_cold and is tried first. Every run starts
* with the bias settled and the ring on its running pattern, and a ring
* that does not oscillate gives 0 Hz.

.include macro.inc
.param enable_start=1
.include ring_start.inc

.control
let target = 800e6
let band_now = 2
.endc

.include band_search.inc

.control
let margin_mhz = margin / 1e6
echo "margin_mhz = $&margin_mhz"
.endc
.end
