# Reference units followed VDD

The tail's reference is NMOS units on NB into a local PMOS diode, with the
GAIN bits switched in series. The diode puts the units' drains at VDD less a
PMOS gate voltage, some 0.2 V above the bias diode's own drain at 1.2 V and
more at 1.32 V. In this kit a 2 um unit gains about 10% over that step, so the
fixed part delivered 10% to 17% above its count at tt, and the tail moved
0.28% per 10 mV of VDD (quench_dc bench at tt). Code units of 1 um by 50 um
did not track the 2 um bias unit either: the ratio of the fixed part to one
code step ran from 47 at ss_cold to 68 at ff_cold against 101.

The code units are now 80 um long, which sets the step near 1% of the fixed
part at tt. The supply response and the offset are not fixed. A cascode on
the units with its gate at a replica of NB plus a gate voltage would hold
their drains at the bias diode's level, but at ss_cold and 1.08 V the
diode's node is about 0.59 V, which leaves no room for it.
