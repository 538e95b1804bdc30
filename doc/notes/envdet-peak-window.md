# envdet: detected peak decays inside PEAK

The Gaussian build-up peaks at the start of PEAK and falls to half by its end. With a fast detector output (2 ns) the follower lifted the main hold during the first 10 ns only, while the replica hold kept creeping for the whole window, and the held difference fell from 12 mV to 6.6 mV by the end of PEAK at a 4 mV build-up (hand transient at tt in build/work/envdet).

A slower detector output moves the detected bump into the window. A 17 ns node raised the held difference at 4 mV to 9.8 mV, and the block now has 0.22 pF on its 99 kohm load (21 ns). The node recovers well within the 270 ns from the end of PEAK to the next BASE.
