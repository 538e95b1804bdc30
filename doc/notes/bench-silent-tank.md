# A silent tank passed two bench figures

Run on the behavioural stand-in with its tank stopped, the residue bench
printed 0.0 uV, a pass, and the quench bench printed t1 = 8.8 ns with the
other quench figures, all from an envelope at round-off level. Neither bench
checked that it had measured a tank at all.

The residue bench now fails its figure when the build-up before the quench is
under 5 mV, and the quench bench fails its figures when the cycle-averaged
envelope at t1 is under 0.1 uV. Both cases are kept as unit tests.
