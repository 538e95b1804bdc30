# envdet: saturation margins at ss_hot

A DC operating point at ss_hot (1.08 V, 85 C) gave the stage 1 pair 39 mV of margin, the detector devices 42 mV and the stage 2 pair 24 mV (the last with 8 um loads), and the PMOS that fed the stage 2 gate level (XM6, a PB unit) was in triode at -96 mV. Its Vdsat is 0.27 V, the same as the PB reference, and the level it fed had to sit a pair Vgs plus a tail Vdsat above VSS, so the stack did not fit in 1.08 V.

Attempt 1: XM6 with a shorter PTAT resistor under the level diode. The low-density tail gave the stack 79 mV in all, which could not give both XM6 and the tail 50 mV.

Attempt 2, kept: the level is fed from VDD through 200 um of rppd and filtered by 1.35 pF, so it has no device to saturate, and the tail has its own low-density reference. The stage 1 loads were shortened to 15.2 um and the detector loads to 180 um. The smallest margins are now 50 to 61 mV at ss_hot (tail, stage 1 pair, detector) and above 100 mV at ss_cold.

With a 6 mV build-up, just above the threshold, the worst margins over one period at ss_hot fall to 9 mV for the stage 2 pair at the RF crests, 21 mV for the main detector at the detected peak (after the foot diodes were widened to 40 um, from 2 mV) and 43 mV for the stage 1 pair. At ss_cold every device keeps at least 63 mV under the same signal.
