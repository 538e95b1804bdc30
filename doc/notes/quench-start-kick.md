# Start level kicked past the turnaround at ff_cold

At ff_cold the quench bench measured G'(t1) at 150 kS/s, t1 at 13.8 ns and a
baseline window of 0.44 ns against a peak window of 13.1 ns, and in the whole
run the GAIN search there ran to code 63 (rx75 and select, ff_cold). The
waveforms of one period showed the cause. When the lift switch raises the
follower's drain at the QCLK edge, its gate-drain capacitance and the ramp's
own rise through its gate-source capacitance carry CLAMP up by 0.35 V, and
BOTTOM with it through the clamp diode, because BOTTOM held only a 0.15 pF
cap against a 6.8 uA sink. The ramp followed to 0.82 V in 6 ns, past the
turnaround level, so the triangle collapsed into its first few nanoseconds.
At tt the same kick was 0.14 V and delayed t1 less visibly.

The fix is a 1.35 pF cap on BOTTOM (30 um square) in place of 0.15 pF. The
quench bench (GAIN 32, extracted core) then reads G'(t1) 23.5, 20.4, 18.7 and
39.4 kS/s at tt, ss_hot, ss_cold and ff_cold (27.1, 14.4, 19.9 and 150
before), t1 56.7, 89.8, 70.8 and 34.0 ns, baseline windows of 12.8, 15.3,
14.6 and 9.9 ns against peak windows of 14.3, 15.7, 13.2 and 13.3 ns, and a
change of the tail at t1 between the first two periods of 0.025, 0.031, 0.083
and 0.44% (0.40, 0.008, 0.45 and 1.25% before). ff_cold still ramps faster
than the plan's 15 to 25 kS/s.

The cap was first taken to VSS. In the whole run the trim search at ss_cold
then stopped at the first QCLK edge in test mode on 'timestep too small' (at
20 ns, code 8), and the search chose code 23. Taken to VDD, as the level
itself is, the same search chose code 3 (search deck of the trim bench rerun
by hand at ss_cold), and the quench bench's figures above were unchanged.
