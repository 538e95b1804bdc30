# TRIM steps within one transient read low

The TRIM search was first run within one free-running transient, with the code
stepped at a pause and each 80-cycle count started 20 ns after the change. On
the receiver with the extracted core at tt (rx82, signoff sim) it measured
926.9 MHz at code 8, 889.8 MHz at 24, and then 908.4 MHz at 13 and 912.3 MHz at
12, although the slope of the first two puts code 13 near 915 MHz. It chose
code 12 at -0.30%, outside half an LSB.

The likely cause, estimated from the sizes and not simulated on its own: a
bank section that switches off releases its inner nodes to VDD through the
0.3 um by 2 um pull-ups, which need hundreds of ns to charge the section's
plates and junctions, so for that time the section is neither off nor on and
the frequency reads low. A settle long enough for them would
cost more simulated time than a start from power-up per code. The TRIM search
is therefore back to one short transient per code, each from power-up with the
kick. The GAIN search, which only changes tail currents, stays within one
transient.
