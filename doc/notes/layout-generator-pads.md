# Generated devices with Metal2 pads too close and too small

The first trial placed the kit's Magic MOS generator with its default vias on
source, drain and gate. For fingers narrower than 0.58 um (the 0.5 um NMOS of
the kick and the replica's switches) the gate pad and the drain stripe came
out 0.105 um apart on Metal2, against 0.21 um (M2.b). Each gate pad and each
short stripe was also below the Metal2 area of 0.144 um2 (M2.d), and the
separate Metal1 gate pads of a multi-finger 0.13 um device were 0.08 um apart
(M1.b).

The devices are now generated with source and drain vias off. Each stripe is
carried beyond the diffusion on Metal1 and reaches Metal2 through a via of
the script's own. Every Metal2 drop runs at least 0.78 um, so that it meets
the area rule with a 0.2 um width, and devices whose fingers share one gate
get the generator's joined gate bar.
