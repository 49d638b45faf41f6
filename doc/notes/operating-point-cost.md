# Operating point cost after the sense switch

With the start-up aid's sense switch (design notes, replica loop margin)
ngspice's gmin stepping no longer solved the macro's operating point at
most points. Each operating point then ran up to 3000 Newton iterations of
failing gmin stepping before source stepping found it, about half of a
tuning point's time, and `.ci/run` on commit 1195aeb took 356 minutes of
CPU and 54 minutes on 8 cores, against the 200 minutes the project allows
itself.

The decks that start from the running bias (tuning, cover800, phase,
pushing, power and curves, all through ring_start.inc) now leave gmin
stepping out and solve by source stepping alone. Over the tuning deck's
eight points at each of the five corners this gave the same state as the
default order, every node within 0.7 mV (runs of the deck's operating
points, outside sign-off), in a third to a half of the time.

The same option on every macro deck was tried first (CI run of commit
5924c0c, 305 minutes of CPU). It was not kept for the decks that start
with en low: source stepping alone missed their all-off state at some
corners, ngspice fell back to its transient operating point, and startup
at fast_hot moved from 49.0 to 50.1 ns. Those decks keep the default
order.

With that split `.ci/run` on commit 2de5dfa took 330 minutes of CPU and 53
minutes on 8 cores, still over its budget (README, section 5; pending list,
ci_cpu). In it the decks that did not change took 5 to 15 % more CPU than
in the run of commit 5924c0c, while `make crossings` shared the machine
for its first 7 minutes, so these sums move by about that much between
runs.
