# Turnaround came 20 ns after the level

Each ramp level is detected by a PB unit against sense fingers of the ramp
device. With the unit driving the level node directly, the node sat at VDD
while the ramp was below the level, and the unit was deep in triode. Its
channel charge had to be removed by the small excess of sense current before
the node could fall, so at tt the turnaround came about 20 ns after the ramp
passed the level (build/h-quench/dev/wave2_tt, schematic). A cascode between
the unit and the node did not help, because the unit still dropped into
triode behind it (wave3_tt).

The node is now fed through a PMOS cascode with its gate at VSS, and a spill
device with its gate at PCASC takes the unit's current while the ramp is
below the level. The unit then stays in saturation, the node rests near
0.9 V, and a high-threshold inverter trips on the first 0.15 V of its fall.
The turnaround level measured 0.643 V in DC, and the ramp turned at 0.655 V,
about 5 ns later (build/h-quench/dev/level_dc.sp and qb5c_tt). The spill also
gives the level-1 node, whose sense fingers carry 92% of the unit at the
pedestal, a clean high level.
