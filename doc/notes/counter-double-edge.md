# Counter counted each QCLK edge twice

With the bridges into the counter set to in_low 0.5 V and in_high 0.6 V, the
counter-only deck read 40 counts with DIVOUT at 50 MHz against 100, and 367
at 457.5 MHz against 915, and DONE rose at 1.62 us instead of 2.82 us. The
adc_bridge gives an unknown level between in_low and in_high, and Icarus
under d_cosim takes 0 to x and x to 1 as two rising edges. Every QCLK edge
therefore advanced the gate's period count twice, and the gate closed after
two periods and a half instead of five.

The bridges now have in_low equal to in_high (0.6 V), and the same deck reads
exactly 100 and 915 with DONE at 2.82 us. It is kept as a unit test.
