# Quench tail built from one finger, not taken into the receiver

Attempt 1 on the delivered tail rebuilt the quench around one 0.5 um by 1 um
PMOS finger. The reference is three bias units into 32 fingers, the steered
tail is 203 fingers plus GAIN bits of 2, 4 to 64 fingers, and the pedestal is
85 fingers plus bits rounded to whole fingers, each bit behind a drain switch.
The bias units and the reference diode got cascodes, TEST held the ramp at the
turnaround level, and one timer closed both windows.

The pedestal came within 1.2% of its coded value at every code, corner and
supply, and BASE and PEAK within 2.1% of each other at every corner (quench
bench, schematic), against 0.44 ns and 13.1 ns at ff_cold before. The test-mode
tail stayed 3.3 to 9.0% below the coded whole tail, because the pair still
sends 9 to 13% of it to the ramp side at the turnaround level, and tail_error
read 5.9, 9.0, 7.1 and 6.3% at tt, ss_hot, ss_cold and ff_cold (quench_dc,
schematic). G'(t1) read 26.2, 14.7, 13.3 and 57.8 kS/s, the block grew from 92
to 127 MOS devices against 45, and the IQ node still cost the pair and the
pedestal cascode 39 to 99 mV of margin in test mode at GAIN 63.

It was not taken into the receiver. Its windows are 7 to 10.5 ns long, and the
envdet bench with 8.2 ns windows read a held difference of 15.6% of the
threshold at tt and 28% at ss_cold, against 5.6% and 9.9% with 27 ns windows.
The quench and the detector must agree on one window length before either
change goes in. The receiver keeps the quench of the triangle landing.
