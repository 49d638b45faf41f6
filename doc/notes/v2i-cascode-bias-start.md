# V-to-I cascode bias too slow at start

The cascode gate vcb of MOC, MNMC and MXC first came from a weak NMOS diode
fed with 2.5 uA, and the replica cascode MXC was 40 um wide. In the start-up
transient at typical vcb needed about 20 ns to rise, the cascodes starved the
offset path, and go had not moved when the window closed.

MXC is now 4 um wide, the vcb branch runs at 10 uA (MB, MPB, MPB2 and a
0.3 um x 1.2 um MNW), and MVCA lifts vcb toward vdd - Vth while the window is
open. MNW was also shortened so that vcb stays low enough for MOC to keep some
drain voltage at slow_hot at the top of band 3 (MOC still has only 75 mV
there).
