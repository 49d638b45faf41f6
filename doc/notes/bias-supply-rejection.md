# Bias supply rejection

The first uncascoded core moved Vsw by 22 %/V and iref by 20 %/V with the
supply at typical (DC sweep of vdd from 1.05 to 1.35 V). The drain of MP1
sits at a ground-referenced node while MP2 is a diode, the sum sink saw vref
move with vdd, and the drain-induced threshold shift of the short MN2 turned
every change of its drain voltage into a change of the PTAT voltage.

The reference now has wide-swing PMOS cascodes on the core, the CTAT branch
and the outputs (gate pcas from the MB diode), an NMOS cascode on MN2 and on
the sum mirror (gate vcn), and a cascoded sum diode. The same sweep gives the
figures below, which are still above the 2 %/V share of the reference in the
pushing budget of the architecture (section 4). The remaining parts come from
the partial (about 0.9) tracking of pcas, the short PMOS mirrors and MN2C. This is open.

The supply sensitivity measured at 25 mV around the corner supply is listed
in the table below.

| Corner | iref (%/V) | Vsw (%/V) |
|---|---|---|
| typical | 4.9 | 6.8 |
| slow_cold | 11.3 | 12.5 |
| fast_hot | 5.2 | 12.5 |
