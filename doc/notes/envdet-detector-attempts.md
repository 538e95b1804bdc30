# envdet: detector changes that were dropped

Attempt 1: wider detector devices (8 um against 4 um) to bring them deeper into weak inversion. The detector gain rose by about 20%, but the larger gate capacitance lowered the coupling and the stage 2 gain, and the held difference at a 5 mV build-up fell from 7.1 to 6.7 mV at tt (hand transient). The same with 16 um by 0.26 um lost more than half.

Attempt 2: a second detector current from BIASP to VSS through 900 um of rppd, which grows with VDD over R and was meant to raise the gain at ff_cold against ss_cold. At ff_cold the detector moved into moderate inversion, and its gain per gate amplitude squared fell from 6.3 to 5.3 per volt (hand transient). Both changes were reverted.
