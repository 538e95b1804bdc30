# Second period started from a different ramp

The two-period run with no input read the tail at t1 4.5% lower in the
second period than in the first at tt (iq_change_pct -4.51, quench bench,
schematic). The first period starts from the operating point, where the
ramp sits at 0 V. Between windows the 10 uA sink alone pulled the ramp down,
and in triode near VSS it left about 26 mV on the 5 pF ramp by the next QCLK
edge. The follower that lifts the ramp at the edge then started from a
different level, and the difference carried through to t1.

The ramp is now shorted to VSS by two series switches while QCLK is low and
DISCHARGE is high, so test mode is not touched. Both periods start from
0 V and the tail at t1 agrees to -0.012% at tt.
