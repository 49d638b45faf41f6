# Converter too slow as first sized

## 1 Observation

The first sizing of postar_cml2cmos had a 2 um input pair, 4 um mirror
diodes, 8 um PMOS output devices, a 1:1 NMOS output mirror of 1 um at
L = 0.13 um and a bias diode and tail at L = 0.5 um. In the converter toggle
deck at typical (1.4 GHz, 0.2 V peak to peak, common mode vdd - 0.1 V) the
OTA output swung only from 0.27 V to 1.13 V and the duty cycle was 59.1 %.
A later variant with a 4 um pair and 1.5 / 0.5 um first inverter still gave
no output edges at all in the same deck at slow_cold, where the OTA output
stayed between 0.32 V and 0.98 V.

## 2 Cause

The OTA output node carried about 17 fF of output-mirror drains and inverter
gate against about 40 uA of available current. At slow_cold the mirror
diodes needed about 0.6 V of Vsg, so the pair drains (0.45 V) sat less than
0.1 V above the tail node and the pair worked in deep triode. The
second PMOS mirror, which feeds the NMOS mirror, had only 0.3 to 0.4 V of Vsd
at 1.08 V, so the pull-down path lost current to channel-length modulation.

## 3 Fix

The OTA output node was lightened. The PMOS output device is now 4 um
against 2 um diodes (gain 2), the PMOS mirror into the NMOS mirror is 1:1 and
the NMOS mirror is 0.5 um to 1 um at L = 0.2 um, so the pull-down gain is also
2 while the mirror branch carries half the current. The pair is 2 um and the
tail is 6:1 from a 1 um x 1 um bias diode, whose longer L narrows the current
spread over corners. With these sizes the deck toggles at every corner, and
the remaining skew between corners is described in the note on the slower
pull-down path.
