# Quench steering pair left a third of the plateau behind

With the ramp at its top clamp, the oscillator tail carried only 68% of the
steering tail, and GAIN steps moved it by 5.5% instead of 8.7% for bit 4.
The steering pair (10 um / 1 um at 25 uA a side) ran in moderate inversion,
so the 170 mV clamp span did not steer it fully, and the PMOS output mirror
ran its output device at 0.36 V of drain-source voltage against 0.55 V on
the diode side.

The pair is now 40 um / 0.5 um, in weak inversion, and steers 98% of the tail
at the top clamp. Both sides of the output mirror have a wide-swing cascode,
so the two drains sit within 1 mV. The plateau is now the GAIN code's exact
share of the tail.
