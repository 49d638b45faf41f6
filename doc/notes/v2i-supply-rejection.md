# V-to-I supply rejection

The vbn current at 0.55 V in band 0 moves by 33 %/V with vdd at typical,
47 %/V at slow_cold and 24 %/V at fast_hot (DC sweep of vdd by 50 mV with a
fixed iref). This is far above the 4 %/V share that the architecture
(section 4) gives to tail and mirror output resistance. It is open.

The vctrl branch alone moves by 18 %/V: the drain of MV is the MPV diode node,
which follows vdd, and the output conductance of the sg13_lv NMOS stays near
30 %/V even at L = 1 um, so the degeneration by RV only divides it by about
2.5. The band legs and MPK add the rest, because their drains sit at ground
referenced nodes while MPS and MPV are diodes. A trial with PMOS cascodes on
the legs and on MPK, biased from the MPB diode, brought the typical figure to
25 %/V. The next steps are an NMOS cascode on MV, which needs the headroom at
vctrl = 0.8 V and 1.08 V to be found again, a cascode bias that follows vdd
fully, and longer legs.
