# Taps too far from the devices

With one substrate tap along the bottom of each cell and one well tap along
its top, the kit's deck found PMOS diffusion more than 20 um from a well tap
(LU.a) in the lower load rows, and the project's own LU.b check found the
replica's second NMOS row 20.4 to 21.9 um from the substrate tap.

Each cell now also has a well tap just inside the bottom edge of its N-well
and a substrate tap between every two NMOS rows, each joined to its supply
column. The worst N+ distance is now 9.2 um.
