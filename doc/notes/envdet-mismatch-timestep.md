# rx75 stopped at the QCLK falling edge in one mismatch sample

In the third mismatch sample of rx75 at the typical corner, the fifth GAIN
search step stopped with "Timestep too small" at 220 ns, the falling QCLK
edge, on the node loadr6 of envdet's replica load. The search then had no
DOUT to read, and the run gave no figure, so sensitivity_75 fails on that
sample. The nominal run and the other two samples passed that step.

The cause is not found yet. The replica load is eight rppd segments in series
whose inner nodes carry only wire capacitance, which leaves stiff, lightly
damped nodes under trapezoidal integration. Lumping the replica load into
fewer segments, or giving those nodes their real well capacitance, are the
first things to try.
