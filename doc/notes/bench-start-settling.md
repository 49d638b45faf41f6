# Decks read the ring before the replica loop had settled

The decks that start from the operating point (tuning, cover800, phase,
pushing, power) let the ring go from stage 0 alone, with ring0 held at
0.7 V during the operating point, and read it over 15 to 30 ns. A 120 ns
run of the tuning deck at typical in band 0 at 0.3 V showed that this was
too early. The start knocked vbp 10 mV high and the replica output 70 mV
low, and the replica loop (unity gain near 10 MHz) took about 50 ns to
bring them back. The frequency read over 15 to 30 ns was 478.7 MHz and
the swing 206.5 mV, against 486.4 MHz and 197.5 mV settled (from 70 ns
on).

Fix: the ring now starts on its running pattern (ring_start.inc, each
output k at vdd - 0.12 - 0.1 sin(k 45 deg)). The same point then read
485.3 MHz over 10 to 22 ns, within 0.3 % of the settled value, so the
tuning, band search, phase and power runs were shortened to 22 to 34 ns.

The pushing deck needs more than that. Its two runs at vdd 25 mV below
and above the corner's value read 135 MHz/V over eight periods from
10 ns, because the run below still drifted by 1 % over the next 40 ns,
while 100 ns runs at each supply settled at 797.6 and 812.2 MHz, which
is 292 MHz/V. The deck now runs once from the lower supply and steps vdd
by 50 mV at 62 ns, and reads eight periods from 48 ns and from 112 ns;
it gave 291 MHz/V at typical on the schematic core. The old deck's
281 MHz/V at typical was close only by chance. Runs by hand and through
the pushing and tuning decks at typical, on the schematic core.

## Tolerance and the drawn core's cost

The extracted core carries each finger as a device of its own (319
devices against about 90 in the schematic) and about 370 capacitors, so
the top deck at typical took 265 s of CPU against 145 s on the schematic
core. With ngspice's relative tolerance at 1e-3 in place of 1e-4 (the
time step stays at 20 ps) the core bench read 799.16 MHz at typical
either way, in 16.4 s against 21.1 s, and the top deck took 107 s. A
time step of 50 ps read 2 % low (784.3 MHz), so the 20 ps step stays.
