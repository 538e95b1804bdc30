# Divider divided by three with long tail mirrors

With PMOS latch tails and clock diodes at l = 0.26 um and 16 um latch pairs, the divider ran at a third of the input frequency at tt, 915 MHz and 60 mV (ratio 3.05 in a short transient).

Each clock line carried about 24 um of 0.26 um gate, some 100 fF, against a 10 uA diode. That put the clock line pole near 320 MHz, so the clock reaching the tails was weak, and the wide pairs slowed the latch loop so far that it settled on a third of the input.

The tails and diodes were cut to l = 0.13 um and the pairs to 8 um, with the tails at four diode widths. The ratio at tt, 915 MHz and 60 mV was then 2.0000.
