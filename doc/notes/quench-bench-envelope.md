# Quench bench read nothing at the weak corners

With the triangle window the build-up differs by some 60 dB between the
corners at GAIN 32 and TRIM 16. The first version of the bench took the ring
frequency from 60 cycles after 120 ns and the envelope from the tank's
differential voltage less its offset at 400 ns. At ss_hot the tank had
decayed to some 15 uV by 120 ns, below the drift of the tank's DC offset when
the blocks switch, so the crossings were missed and every figure read -1
(build/h-quench/dev/qbv14_ss_hot, schematic). At ff_cold the build-up reached
180 mV and the pair compressed, and glitches at the window's end were taken
for the turnaround.

The bench now takes the frequency from the first 12 cycles after the kick,
and the envelope from <vd^2 + (vd'/w)^2> - <vd>^2 over each cycle, which
leaves out the offset and its drift. A run whose tank swings above 10 mV
after 40 ns is repeated with the kick scaled to 8 mV. t1 and t2 bound the
first stretch of negative G that lasts over 10 ns and grows ln E by more
than 0.1, so a switching dip is passed over, and a slope fit that would
start before the edge fails only its own figure. The known-answer tests on
the stand-in (tests/test_measuring_benches.py, Quench) still pass.
