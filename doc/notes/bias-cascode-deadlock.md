# Bias cascode bias that could not start

After the PMOS mirrors were given cascodes, their gate bias pcas was taken
from a weak PMOS diode fed by a copy of the sum current. The first start-up
transient at slow_cold never came on: the injector pulled pg low, but pcas
stayed at vdd, every cascode stayed off and the detector never saw current.

The cascode bias depended on the current that the cascodes themselves had to
let through, which is a second zero-current state. The start-up now also
pulls pcas low (MSU2) and lifts vcn (MSU3) and c (MSU4) while st is high. The
vcn and c nodes were also slow at their microamp currents, so the MN2C and
sink cascodes were made small and the vcn branch is fed from the CTAT mirror,
which is largest when cold.
