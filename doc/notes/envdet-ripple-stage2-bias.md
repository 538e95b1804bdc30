# envdet: supply ripple through the stage 2 gate bias

With the low-density tail and 6 um loads, the held difference with ripple read 1.9 mV at tt and 3.7 mV at ss_cold after the first period (hand runs of the bench's ripple case). The main detector gates follow the stage 2 output common mode, and the replica gate follows VDD. Stage 1 carries the ripple at its common mode, the slow gate bias devices (0.15 um by 2 um) let it reach the tail, and the tail current moved by 8% at tt, so the outputs drifted 20 mV from VDD at ss_cold.

The gate bias devices are now 0.3 um by 0.3 um, a few nanoseconds against the coupling caps, and the gate level has 1.35 pF. The tail node then barely moves, and the held difference fell to 0.76 mV at tt and 1.27 mV at ss_cold after the first period (hand runs). With the final block the envdet bench reads 1.09 mV (5.6%) at tt and 1.64 mV (9.9%) at ss_cold. Wider loads (16 um) also track VDD better, because their drain capacitance is to the well, but they cost 1.5 mV of threshold.

The first period after power-up still reads -6.7 mV at ss_cold, as the ripple switches on at t = 0 and the slow bias nodes settle. Its strobe makes no decision, so the bench now judges periods 1 to 11, which visit the same five ripple phases.
