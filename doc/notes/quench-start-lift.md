# Window opened in the pair's foot

The steering pair moves from 0.3% to 5% of the steered tail over some 0.1 V
of ramp, and a ramp that starts there spends its first 15 to 20 ns before
any conductance moves. With the ramp resting at that level and lifted by a
capacitive kick from QCLK, the kick either landed below the foot (slope at
t1 - sigma 0.39 of G'(t1) at tt) or put the ramp past LA at once (BASE 1.3 ns
long), because a kick scales with VDD while the levels follow LEVEL.

The ramp now rests at VSS, so the ramp side takes the whole steered tail and
the pedestal is exact. From the QCLK edge a source follower lifts it to a
start level that tracks LEVEL. A follower switched at its gate took over
100 ns to recover, so its drain is switched instead. A follower sized for
10 uA at the start level kept pushing the ramp for 25 ns (21 mV/ns falling to
5 mV/ns); sized for 1 uA there, the ramp is linear from 10 ns after the edge.

The slope at t1 - sigma still reads 1.42 of G'(t1) at tt and at t1 + sigma
0.58. The core's conductance falls less per uA of tail as
the tail rises, and the pair's steering bends the same way, so the ramp of
G is concave. This is open.
