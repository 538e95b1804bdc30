# envdet: RF stage current at ss_hot

The RF stage drew 0.234 mA at ss_hot against 0.2 mA (envdet bench), because both tails copy the PTAT NB line, which is 19% up at 85 C.

Attempt 1: the stage 2 tail was cut from 52 to 38 units. The current met the budget (0.193 mA at ss_hot), but the gain fell and the threshold rose to about 7.7 mV at tt and 8.4 mV at ff_cold (hand transients, slicer trip at each corner).

Attempt 2: stage 2 became a pseudo-differential pair with no tail, biased as a mirror of a diode. Gain and spread were good (about 5 mV at every corner), but with supply ripple the held difference read 31 mV at tt and 39 mV at ss_hot (envdet bench). Stage 1 carries the ripple at its common mode, and without a tail it reaches the stage 2 current directly.

Attempt 3, kept: a tail again, with its own reference at a quarter of the NB density, so it needs 0.16 V instead of 0.23 V at ss_hot, and narrower PMOS loads (5 um against 16 um), which lower the output capacitance. The stage 2 tail is 42 units of its reference (114 uA at tt). The envdet bench now reads 0.182, 0.197, 0.140 and 0.171 mA at tt, ss_hot, ss_cold and ff_cold, with thresholds of 5.38, 4.79, 4.47 and 5.79 mV.
