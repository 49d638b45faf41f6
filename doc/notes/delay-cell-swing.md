# Ring swing below 300 mV

The swing row asks for 300 mV peak to peak at every ring output. The first
ring at typical swung about 210 mV in band 0 at 0.3 V (tuning deck), with
the replica holding Vsw near 0.47 V.

Cause: the replica sets the low level of a half cell that carries the whole
tail current, as a fully switched output does. In the running ring no
output is fully switched. The loads are in triode, so their resistance
falls as the output falls, and at the bottom of band 0 vbp is high and the
loads are close to saturation. The outputs therefore swing only 0.45 to
0.65 of Vsw.

Three attempts were simulated on a four-cell ring at typical, each with the
replica loop closed:

1. A narrow pair (24 um x 0.25 um, small-signal gain about 2.4) reached
   0.28 V at 0.44 mA of tail current.
2. A wide pair (96 to 192 um, gain about 3.3) reached about 0.30 V at the
   same current. A narrower base load (8 um) gave 0.27 V at 0.175 mA
   against 0.21 V, and a Vsw of 0.6 V gave 0.23 V at the bottom of band 0.
3. A cross-coupled NMOS pair on each cell's outputs, at 0.25 to 0.4 of the
   main pair, gave 0.28 to 0.39 V. This changes the delay cell of the
   plan, its tuning ratio and its start-up, and needs the plan reviewed
   first.

The cell keeps the wide pair (96 um x 0.3 um) of attempt 2, and the swing
row stays on the pending list with its best figure.
