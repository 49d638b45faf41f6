# Bias start-up detector left on at -40 C

In the first cut the start-up node was pulled low by an "always-on" NMOS of
w = 0.5 um, l = 8 um and pulled high by a PMOS copy of the PTAT mirror. A
temperature sweep of the reference at typical showed the start-up node at
0.55 V at -40 C, so the injector stayed on and the PTAT current came out
higher at -40 C (6.1 uA) than at 125 C (5.6 uA).

The long NMOS was not weak: at a gate voltage of vdd it carried about 10 uA,
more than the detector copy. The detector now sits on the NMOS side (MDET, a
copy of MN1 at n1) against a 0.15 um x 20 um PMOS that gives 0.1 to 0.5 uA
over the corners, two inverters square the result, and en low precharges the
node high so that injection starts on the first edge of en. Injection goes
into pg (long MSU, to limit the overshoot), pcas, vcn and c.
