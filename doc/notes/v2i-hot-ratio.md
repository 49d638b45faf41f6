# V-to-I tuning ratio at the hot corners

With the offset mirror MO at the same channel length as the iref diode, the
band 0 ratio I(0.8 V)/I(0.3 V) was 2.84 at typical but 2.30 at slow_hot and
fast_hot (DC sweeps of vctrl with the corner iref). At 125 C iref is higher
(it follows Vsw), the vctrl span is lower (rppd wcs and lower mobility), and
at fast_hot MV already conducts a quarter of the span at 0.3 V.

MO is now L = 3 um against L = 0.5 um for MI. Its ratio to MI falls by about
10 % from 27 to 125 C and rises at -40 C, so the offset no longer follows the
temperature rise of iref. With the endpoints set to 42.5 and 126 uA at
typical (ratio 2.96), every corner is at 2.54 or above. A typical ratio of
2.8 would leave the hot corners near 2.45, so the typical ratio is above the
planned 2.8.
