# Kick pull-down drained both outputs of stage 0

In the first whole-macro run from en (top deck, typical, band 1, 0.55 V) the
converter outputs toggled only from 65 ns on, and phase 3 counted one edge
too many: main_corners printed 7 phases at typical.

Cause: the kick pulled out0 to vss through a 4 um switch. With both inputs
of stage 0 high, the pair's common source follows out0 down, so the other
pair device drained out4 through the tail into the switch. Both outputs of
stage 0 sat near 0.15 V, stage 1 was cut off with both outputs at vdd, and
stages 2 and 3 sat balanced. The ring was held at the equilibrium that the
kick exists to avoid, and left it at release only through the small
difference between the two output nodes.

Two fixes were simulated at typical, band 0, 0.3 V:

1. Pull-ups only, on out4 and on out3 (stage 0's inverting input). No node
   is pulled below its stage's common source, but stage 3 pulls out3 down
   against the kick, and stage 0 was left only 28 mV out of balance.
2. The out0 pull-down kept, with an 8 um pull-up on out4 driven at the same
   time. Stage 1 then takes the imbalance, stages 1 to 3 saturate, stage 0's
   inverting input goes low and the pair path is weak. out0 and out4 sit
   0.26 V and 0.9 V while vbp settles, and the ring swings from the release.

postar_kick uses the second. Seven undriven copies of each device keep the
ring nodes alike.
