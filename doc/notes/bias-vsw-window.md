# Vsw window at the corners

Vsw must be 0.45 V at typical, 0.40 to 0.45 V at slow_cold and 0.40 to
0.50 V at the other corners. Vsw = RSW (a iP + b iC), where iP is the PTAT
current of the beta multiplier and iC = Vgs(MN3) / R3, so the shares are
voltage ratios and the resistor corner cancels. The refit misses each of
three edges by about 5 mV. This is open.

## 1 Figures

The figures below are from the supply_sense testbench at each corner.

| Corner | Vsw (V) | Window (V) | Miss (mV) |
|---|---|---|---|
| typical | 0.441 | 0.45 | 9 below the centre |
| slow_cold | 0.455 | 0.40 to 0.45 | 5 |
| slow_hot | 0.505 | 0.40 to 0.50 | 5 |
| fast_cold | 0.395 | 0.40 to 0.50 | 5 |
| fast_hot | 0.461 | 0.40 to 0.50 | none |

The first cut gave 0.545 V at slow_hot and 0.539 V at fast_hot.

## 2 Cause

The three binding edges are slow_cold and slow_hot from above and fast_cold
from below. The CTAT share is a threshold voltage, so it is 40 to 60 mV
higher at the slow process than at the fast one, at both temperatures. The
PTAT share needed to flatten the temperature slope to about 0.3 mV/K then
leaves about 20 mV of room for the process spread, and a long NMOS in weak
inversion gives about twice that. The PTAT share of a 0.3 um to 0.5 um pair
in moderate inversion falls by 10 % at the slow process (the rppd corner
moves with it), which helps, but not enough.

## 3 Attempts

Each attempt is a least-squares fit of a and b to the iP, iC and RSW that a
DC run printed at the five corners. The margin is the smallest distance
inside the window (negative where missed), with typical held within 10 mV
of 0.45 V.

| Shares | Fit margin (mV) |
|---|---|
| first-cut core and CTAT (0.3 um pair, MN3 2 um x 0.3 um) | -10 |
| final core, MN3 2 um x 0.3 um | -5.5 |
| final core, MN3 1 um x 0.2 um | -4.0 |
| final core, MN3 2 um x 0.2 um at twice the current (kept) | -4.4 |
| final core, MN3 1 um x 0.15 um | +3.2 |
| final core, MN3 0.6 um x 0.15 um | +10.6 |
| earlier core, R1 30 um or 60 um instead of 42 um | -6.0, -5.5 |
| earlier core, R1 21 um or pair width halved (MN2 leaves saturation) | -83 to -547 |

The short MN3 has a higher threshold whose process spread is smaller
against its temperature slope, and it is the only change that closed the
window. Its Vgs of about 0.55 V at slow_cold leaves the follower MN5 126 mV
into triode and MP3 74 mV, and the reference then moved by 107 %/V there.
The CTAT cell needs Vsg(MP4) + Vgs(MN3) + Vds(MN5) below vdd, which the
short device breaks at 1.08 V and -40 C. A CTAT cell whose feedback device
does not stack on the PMOS diode (a three-stage loop driving a PMOS source
into R3, compensated at the MN3 drain) would allow it. A rough count gave
about 0.7 pF of compensation for that loop, so it was not drawn.

The kept sizing splits the miss evenly over the three edges. If the
amplifier headroom at slow_cold and slow_hot is worth more than the swing
floor at fast_cold, MS1 and MS1C of 4.13 um with MS2 and MS2C of 4.84 um
put slow_cold at 0.449 V and slow_hot at 0.499 V, with fast_cold at 0.390 V
and typical at 0.435 V (fit to the measured shares, not run).

