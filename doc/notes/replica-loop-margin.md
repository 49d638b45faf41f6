# Replica loop margin: the bench overstated it, and the aid loaded the replica

The replica_loop deck took the amplifier as v(vbp)/v(replica) with the vbn
node excited and multiplied it by the replica stage. vbn also feeds the
amplifier's own tail, the replica tail and the ring tails, so that product
carried paths that are not the amplifier's and overstated the margin by
10 to 13 degrees. It printed 63.2 degrees at typical and 54.1 at
fast_cold, where the loop had about 40.

## Measurement

The bench now gives the amplifier's replica-side input gate (M7) a net of
its own and closes it onto the replica output through a 0 V source, which
carries a voltage injection, with a current injection beside it. The loop
gain follows from the two runs as T = (Tv Ti - 1) / (Tv + Ti + 2)
(Middlebrook's double injection, the form Tian's method uses), so both
sides keep their loading. On the extracted core of commit 050582f it gave
the margins below (runs of the deck at band 0 and 0.3 V alone, the
low-current end, outside sign-off), with the voltage injection alone
beside them.

| Corner | Double injection | Voltage injection alone |
|---|---|---|
| typical | 52.0 deg | 53.6 deg |
| slow_cold | 48.2 deg | 49.7 deg |
| fast_cold | 39.5 deg | 41.2 deg |
| ss, 1.32 V, -40 C | 32.0 deg | 33.6 deg |

## Cause

At the low-current end the replica stage has about 20 dB of gain and its
output pole sits near 30 MHz, while the loop crosses unity at 10 to 16
MHz. About 125 fF load the replica output, and 65 fF of them were the
start-up aid's comparator gates (the lower window pair's 4 um device alone
32 fF, in triode). The amplifier runs on about 0.6 uA there, so its 1 um
mirrors put a further pole near 65 MHz at amp_p.

## Attempts

Each line below is one run of the replica_loop and startup decks, outside
sign-off, on the extracted core with the change edited into the netlist:
the margin by double injection at the crossing and at fast_cold (band 0,
0.3 V), and the startup deck's figure at typical and fast_hot (worst of
band 0 and band 3), against 54.2 and 49.7 ns before.

| Change | Crossing | fast_cold | Startup, typical and fast_hot |
|---|---|---|---|
| aid's comparators cut off the replica output (test only) | 47.8 deg | 55.1 deg | |
| comparator tails off after ready | 37.0 deg | 46.4 deg | |
| C1 doubled | 43.6 deg | 49.0 deg | loop a fifth slower |
| 10 kohm in series with C1, 0.5 um mirrors, 2 um pair | 52.3 deg | 58.4 deg | not run |
| sense switch (1 um, 2 um), 2 um pair | 51.5 deg | 60.0 deg | 55.2 ns at typical |
| sense switch (3 um, 6 um), 3 um pair | 47.4 deg | 55.6 deg | 54.2 and 50.0 ns |
| sense switch (3 um, 6 um) alone | 45.3 deg | 53.0 deg | 54.2 and 49.9 ns |
| comparators at half W and L, PMOS mirrors 0.5 um, no switch | 47.0 deg | 53.2 deg | band 0 at typical not settled in the run |
| sense switch (3 um, 6 um), all mirrors 0.5 um | 54.1 deg | 59.8 deg | 54.1 and 49.0 ns |

A narrower pair cuts the amplifier's gm at the top of band 3, where the
replica output creeps into the ready window on the loop alone, so ready
came up to 1 ns later there, and it took the tail's headroom at slow_cold
in band 3 at 0.8 V from 55 to 13 mV. The resistor in series with C1 was
not taken: while the coarse pull-up slews vbp at 30 mV/ns, about 18 uA
flow into C1, which then lags vbp by about 0.18 V and pulls it back once
the pull-up stops. Comparators shrunk in place change the aid's timing
before ready, and band 0 at typical then came out of the window too early
for the pull-down to take vbp back, so the ring missed its period at 70
ns.

## Fix

The start-up aid's boost pair and its window, level and fine comparators
now see the replica output on a net of their own (sense), joined to it by
a transmission gate (M179, M180, 3 um and 6 um) while ready is low. At
ready the gate is switched off and M181 holds sense at vss, so the comparators leave
the replica output once the macro runs; ready is latched, so they are no
longer needed. The pull-down comparator stays on the replica output. All
six mirror devices of the amplifier are 0.5 um long at half their width,
which keeps their ratios and current densities and puts their poles about
four times higher, and the loop crosses unity at the same frequency as
before, so it is no slower at the top of band 3. Both changes are in the
schematics, and the mirrors in the drawn core's size table.

The shorter mirrors quarter the mirror area, so the amplifier's offset
grows, and its output conductance doubles. The replica error at the top of
band 3 moved from -53 to -60 mV at fast_hot and from -12 to -15 mV at
slow_cold (replica_loop bench, both designs).

## Result

With both changes the replica_loop deck gives, as the worst of band 0 at
0.3 V, band 1 at 0.55 V and band 3 at 0.8 V, 66.9 degrees at typical, 65.4
at slow_cold, 74.2 at slow_hot, 59.8 at fast_cold and 74.3 at fast_hot,
and 54.2 degrees at ss, 1.32 V and -40 C in the crossing configuration
(CI run named in the README).

The changes moved other figures, and the losses among them are open:

- ramp_start at fast_hot went from 58.2 to 59.7 ns (the kick's latch
  powers up released there, so the ring starts on its own; pending list,
  kick_power_up), and band 3 at slow_cold and slow_hot starts 0.5 to 0.6
  ns later (41.9 and 42.2 ns, startup deck). startup at fast_hot went from
  49.7 to 49.0 ns, and band 0 at fast_cold now reaches its settled period
  within the run (59.2 ns).
- The replica error's standard deviation under mismatch at typical rose
  from 6.3 to 9.9 mV in band 0 at 0.3 V and from 6.2 to 8.4 mV in band 3
  at 0.8 V (9.0 mV in band 1 at 0.55 V, which the earlier deck did not
  run), because the shorter mirrors quarter their area (runs of the
  replica_loop deck over 30 mismatch samples at typical, outside
  sign-off). The margin over those samples lay between 60.5 and
  73.1 degrees.
- With the sense switch the macro's operating point no longer solved by
  gmin stepping at most points, and the macro decks took 356 minutes of
  CPU in CI (design notes, operating point cost).
