# envdet: threshold referred through a fixed 20 mV

The envdet bench took 20 mV of held difference as the slicer threshold at every corner, while the slicer trips at 19.4, 23.1, 16.0 and 16.7 mV at tt, ss_hot, ss_cold and ff_cold. The printed threshold_tank_mv (6.39, 5.41, 4.91 and 7.73 mV) was therefore off by up to 10% in tank terms, low at ss_hot and high at the cold corners.

The bench now places the slicer itself on the four holds, strobed 2 ns after PEAK as the quench does, and finds the tank envelope at which DOUT rises by bisection. The held difference at that envelope is printed as threshold_hold_mv and serves as the reference for held_diff_pct and first_valid. With the first design it read 19.47 mV at tt and 22.99 mV at ss_hot (envdet bench), which matches the slicer bench, and the threshold at tt read 6.87 mV.
