# Conductance fell fast for 15 ns after the pedestal step

The pedestal is switched in at the QCLK edge as a step from the 0.6 uA rest
current. The core's IQ node carries about 1 pF of mirror gate, and its
cascode bias dips by some 60 mV when the tail steps and recovers slowly, so
the tail settles with a slow tail of its own. Fed from an ideal current
source with the same pedestal and ramp, the core's G(t) still fell at 30 to
37 kS/s between 10 and 14 ns after the edge against 19 kS/s later
(build/h-quench/dev/idealiq_g.log, tt, schematic). With t1 at 35 ns the
slope at t1 - sigma read 1.8 to 2.2 times G'(t1) (qbv15_tt, q3_tt).

The block now pushes charge into IQ as DETON rises: 88 fC at once through
73 fF, and as much again over about 7 ns through 95 kohm and 73 fF. The
pedestal and ramp are also set so that t1 falls near 43 ns at tt, which puts
t1 - sigma past the rest of the settling. The slope at t1 - sigma is then
0.93 of G'(t1) (build/h-quench/final_quench_tt). The series resistor sets
that ratio: 50 kohm gave 0.82 and 120 kohm gave 1.08 (q8_tt, q9_tt).
