# Bank inner nodes took a tenth of the switched capacitance

The first drawing gave each unit's inner nodes 12 fF (section 4) to 24 fF
(section 0) of wiring capacitance, against the 1 fF a unit that the schematic
estimates. With the switches off that capacitance stays in series with the
unit caps, so the extracted core switched 1.49 pF where the schematic switches
1.66 pF, and f_high fell below 925 MHz at ss_hot and ss_cold (920.2 MHz).

A one-unit extraction showed where it came from. The Metal5 plate alone has
1.8 fF to the substrate. Metal1 straps from the switch strips to 9.6 um via
bars at Metal1 to Metal4 added 4.1 fF, most of it the edge capacitance that
Magic counts at every level of the bars, and the full-width Metal1 bands of
the first drawing were no better. The tracks that join
the units of a section added 2 to 8 fF a unit, and each section's tracks ran
beside those of two others at 0.4 um.

The drawing now joins each strip to a square 5 x 5 via stack under its plate
with two 0.8 um straps, carries the inner-node tracks on Metal4 at 1.0 um
pitch, gives sections 3 and 4 rows of their own, and places each section's
bias cell beside the rows it serves. Section 4 now has 8.4 fF a unit and
section 0 about 20 fF, and f_high is 926.2 MHz at ss_hot on the extracted
core. The rest is the plate, the stack and the tracks, and it still costs
the extracted core about 10 MHz of f_high at tt against the schematic.
