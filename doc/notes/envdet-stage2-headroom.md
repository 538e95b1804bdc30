# envdet: stage 2 tail out of saturation at 1.08 V

With stage 2 DC-coupled to stage 1, its gates sat at VDD less the stage 1 drop, and at ss_hot its tail had 141 mV across it against a Vdsat of 234 mV (margin -92 mV, hand operating point in build/work/envdet). The stage 1 drop that gives useful gain and the tail headroom do not both fit in 1.08 V.

Stage 2 is now AC-coupled through 150 fF and biased from its own level, one NMOS diode over a PTAT drop on 156 kohm, so the tail voltage follows the PTAT current that raises its Vdsat. The tail margin is now 55 mV at ss_hot and 75 mV at ss_cold. The AC coupling also keeps the stage 1 offset off the stage 2 pair.
