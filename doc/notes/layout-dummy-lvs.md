# Pair dummies kept by LVS

Dummy fingers drawn in the diffusion of the delay cell's pair share their
inner stripe with the pair's source (tail), with the gate and the outer
stripe on vss. LVS reported 46 NMOS in the layout against 40 in the
schematic, and the tail nets did not match. Only dummies whose four
terminals all lie on one net are dropped.

Where the end stripes of a row are not on vss, the dummies are now devices of
their own beside the row, with every terminal on vss. They first stood
0.2 um from the row, which failed the Activ spacing of 0.21 um (Act.b); they
now stand 0.3 um away. Dummies at row ends on vss (the tail) still share the
diffusion.
