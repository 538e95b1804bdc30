# Divider input pair had no headroom on the tank

The first cut of the smaller divider put an NMOS pair straight on the tank, whose nodes sit at VDD, and fed its drain currents into PMOS diodes that the latch tails mirrored. With 40 mV differential peak it divided by 1.69 to 2.40 instead of 2 at tt 850 MHz, both ss corners and ff_cold 850 MHz (build/work/divider/run_s1_*).

The pair's source sits one Vgs below VDD and its drains one PMOS diode drop below VDD, and the two are nearly equal. At tt the sources were at 0.600 V and the drains at 0.621 V, so the pair worked in triode, and an AC analysis gave a gain of 0.24 from the tank to the clock lines from DC to 1 GHz.

The pair was removed. The tank now drives the PMOS tail gates through 100 fF caps, and each clock line is biased by its own diode fed from two NB units through a TEST switch. The clock line swing at 40 mV rose from about 5 mV to 17 mV peak, and every corner divides by 2 at 850 and 1000 MHz down to 30 mV (build/work/divider/run_m3_* and run_m6_*).
