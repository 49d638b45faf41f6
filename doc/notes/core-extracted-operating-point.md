# Extracted core without an operating point at slow_cold

The core bench on the extracted core stopped at slow_cold with NaN on every
node, after gmin stepping, source stepping and the transient operating point
had failed. The schematic core ran at the same corner.

Magic puts the whole diffusion of a supply net on the first device it lists
on that net. In the first layout that was a PMOS dummy with all four
terminals on vdd, which got 205 um2 of source area and 1.57 mm of perimeter.
With that perimeter cut to 4 um by hand the run converged; with the same
figures moved to a working PMOS it converged too. The PMOS rows now have no
dummies, since no PMOS pair needs them.

The run still failed with stage 0 held 0.2 V apart at the start. With 0.1 V
(ph0 at vdd - 0.15 V, ph4 at vdd - 0.25 V) the operating point is found and
the ring starts as before.
