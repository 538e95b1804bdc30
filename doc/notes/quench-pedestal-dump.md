# The pedestal held the tank between windows

With the pedestal always into IQ, the tank's net conductance between windows
was G0 less the pedestal's share, about 0.9 mS at tt, and the residue bench
(a -50 dBm carrier at GAIN 63 until 300 ns, then RF off) left 111 uV at the
next ramp start against at most 20 uV (signoff sim, tt, schematic of the
blocks with the extracted core). The tank decayed from its driven 19 mV at
300 ns with a time constant of about 21 ns, which 120 ns cannot bring below
20 uV.

RESET now passes the pedestal to VSS (XM39 into IQ with RESET low, XM40 to
VSS with RESET high), so from the strobe to the next QCLK edge the tank
decays on the core's whole G0 (2.29 mS at tt). The same run then left
0.00015 uV. The price is the start of each window: the core's mirror starts
from its rest state at every QCLK edge, and the tail at t1 differed by
0.47% between the first and the second period (quench bench, tt), against
0.02% with the pedestal always on. Test mode holds RESET low, so the test-mode
tail is unchanged.
