# PEAK and BASE lengths moved apart over the corners

BASE first opened at the QCLK edge and PEAK closed on a detector set below
the start level by the detectors' delay. With a capacitive start this matched
at tt (PEAK 0.4% short), but with the follower start PEAK read 13% long at tt,
22% short at ss_cold, 38% short at ss_hot and 3.6 times BASE at ff_cold
(quench bench, schematic). The detectors' delay and the start level do not
move together over the corners, so no one level could compensate both.

BASE now opens when the rising ramp passes the level at which PEAK closes on
the way down, so both windows are bounded by the same two detectors. PEAK
then matched BASE to -2.9% at ss_cold and +2.2% at ss_hot. At tt and ff_cold
that level still falls inside the follower's lift, which crosses it far
faster than the falling ramp does, and PEAK reads 65% and more long there.
This is open. BASE now also opens some 10 ns after the QCLK edge instead of
at it.
