# Ramp slowed as it rose

The first ramp charged through an NMOS switch from a PB unit. Its gate was at
VDD and its source on the ramp, so the switch lost its drive as the ramp rose
and the PB unit was squeezed out of saturation. At tt the slope fell from
2.85 mV/ns at the start to 1.05 mV/ns near 0.66 V, while the discharge stayed
linear at 2.3 mV/ns, and the turnaround came 92 ns after the edge
(build/h-quench/dev/wave_tt, schematic).

The charge switch is now a PMOS device, whose source sits near VDD on the PB
unit's drain. The current is steered to VSS when the ramp is not charging, so
the unit stays in saturation and PB sees no step. The slope is now within 5%
from the pedestal to the turnaround, and the remaining bend comes from the
gate capacitance of the sense fingers on the ramp.
