# envdet: gate bias devices near off at ss_cold

The detector gates were first biased through PMOS devices with their gates at VSS. At ss_cold the gate nodes sit near 0.5 V, so these PMOS devices are below threshold, and the main detector output ran 35 mV above the replica with no input (hand transient in build/work/envdet). The replica gate has two bias devices against one on each main gate, and the offset followed that count, which points at the 1 Gohm rshunt that signoff adds on every node pulling against a very high bias resistance.

These devices are now NMOS with their gates at VDD, near 200 kohm at every corner, and the two detector outputs agree within 0.7 mV at tt. The devices that bias the stage 2 gates near 0.9 V stay PMOS, which is well on there.
