# Front-end noise figure of 8.3 dB

The first front end had equal transconductance, 5 mS, in the common-gate and
common-source branches, and the noise bench gave 8.3 dB at tt against the
7.3 dB budget. The common-source device and its cascode added about 0.8 dB.

The common-source branch now runs at 0.5 mA and 10 mS (200 um), which halves
its own noise referred to the port. The noise bench gives 7.17 dB at tt with
the tank routing's 0.13 ohm a side in the top cell (signoff sim, schematic).
The unequal branch currents leave about 0.2 mV across the tank at the
operating point, which the benches must not disturb (see "The bench's tank .ic kicked every run").
