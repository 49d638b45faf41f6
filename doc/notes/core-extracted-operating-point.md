# Extracted core without an operating point at slow_cold

The core bench on the extracted core stopped at slow_cold with NaN on every
node, after gmin stepping, source stepping and the transient operating point
had failed. The schematic core ran at the same corner.

Magic puts the whole diffusion of a supply net on the first device it lists
on that net. In the first layout that was a PMOS dummy with all four
terminals on vdd, which got 205 um2 of source area and 1.57 mm of perimeter.
With that perimeter cut to 4 um by hand the run converged, and with the same
figures moved to a working PMOS it converged too. The PMOS rows now have no
dummies, since no PMOS pair needs them.

The failure then came back with stage 0 held 0.2 V apart at the start, went
away with 0.1 V, and came back once more when the tracks were narrowed. A
larger gmin (1e-10) did not help. A shunt of 1 Tohm from every node to
ground (`.option rshunt=1e12` in the deck, 1 pA at 1 V) makes the operating
point converge, so the bench now carries it with the 0.1 V start.
