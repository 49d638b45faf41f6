# Converter duty cycle skewed at slow_cold

## 1 Observation

With the lighter OTA output (NMOS output mirror 1 um to 2 um at L = 0.3 um,
first inverter 0.8 / 0.4 um) the converter toggle deck at 1.4 GHz,
0.2 V peak to peak and common mode vdd - 0.1 V gave a duty cycle of 57.1 % at
slow_cold, 50.9 % at typical and 48.2 % at fast_hot. The falling output was
51 ps later than the rising one at slow_cold and 12 ps earlier at fast_hot.

## 2 Cause

The pull-down path of the current-mirror OTA has one more mirror pole than
the pull-up path, and at 1.08 V and -40 C its PMOS mirror output runs with
little Vsd. Because the OTA output is an integrating node that does not
reach the rails at 1.4 GHz, a small loss of pull-down current shifts its mean
level against the first inverter threshold, so the duty cycle follows the
corner. Making the pull-down 10 % stronger moved slow_cold to 50.6 % but
fast_hot to 43.8 %, so a ratio change alone cannot fix it.

## 3 Fix

The NMOS output mirror was reduced to 0.5 um and 1 um at L = 0.2 um, which
shortens the extra pole, and the first inverter was set to 1.0 / 0.3 um so
that its threshold sits above mid-rail (0.645 V at typical). The same deck
now gives 47.5 % to 50.0 % at every corner, at 500 MHz and 1.4 GHz and at
both ends of the common-mode range.
