# V-to-I mirror with one wide finger

In the first sizing the divider mirror MPK was a single 23.7 um finger. The
vctrl part of the vbn current came out at 40 % of the planned value in the DC
sweep at typical. A separate check gave 24 uA from a 23.7 um single finger
against 60 uA from the same width in four fingers, next to a 240 um,
32-finger diode at 580 uA. The model is not valid for such a finger.

Every device now uses fingers of 8 um or less, as the project rules ask, and
the band legs were re-trimmed for the finger-width error that remains (band0
leg 3.96 um in one finger, band1 leg 8.75 um in two).
