# V-to-I offset filter start-up

The offset mirror gate go carries the filter capacitor and the MO gate, about
1.2 pF in the final sizing and 2 to 4 pF in the first one. A plain switch
across RF would charge it from the iref diode node at 20 uA, which takes 25 to
45 ns to reach the diode voltage, against a 15 ns share for the whole bias
chain. The first start-up transients at typical showed the offset current
still at zero when the window closed.

go is now precharged from a replica of the iref diode. MX (2 x MI) and the
MPX:MPY mirror (1:5) drive about 200 uA into MC (about 10 x MI), so gc
settles at the iref diode voltage within a few ns and MBY and MBQ join it to
go. Four problems were met on the way, each in a start-up transient:

1. With MC switched at its drain, the switches that stopped MPY and MC opened
   at different gate levels, and go dropped by 22 mV in 0.2 ns at the end of
   the window. MPY and MC now work on their own node gc, and only the gc-go
   switch opens, carrying almost no current.
2. An NMOS pass switch at 0.5 V barely conducts at slow_cold (1.08 V, -40 C).
   The switches use L = 0.5 um, whose threshold is 0.1 V lower than at
   0.13 um.
3. At fast_hot the open switch leaked go toward the discharged gc and pulled
   go 45 mV below iref over 4 us. The switch is split (MBY, MBQ) and MTEE ties
   the middle node to iref once the window is over.
4. The charge of MBQ at turn-off pulled go down by 18 mV. MBQ now opens on a
   slow edge (sg) while the replica still holds gc, and MC is sized about 5 %
   short of 10 x MI to offset the remaining step. After the window go sits
   within -9 to +6 mV of the iref diode over the corners and relaxes through
   RF (about 2 us).

The vbn node (1.2 pF of tails) was the next limit at 0.3 V, where its
diode carries only 40 uA. MLX and MNC add a 2 x copy of the base leg and of
the vbn diode for the same window, joined to vbn by MBX, and MLX is released
on a slow edge (bg) so that the step does not couple into ps.
