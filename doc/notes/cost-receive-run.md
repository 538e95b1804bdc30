# Receive run over its CPU budget

A 12-period receive run takes about 1000 CPU seconds on the schematic, against
the 6 CPU minutes planned. Three attempts were made on the residue deck
(425 ns, typical corner, one thread, 50 ps step, reltol 1e-4), whose baseline
took 70 CPU seconds for 11198 time points and 34419 Newton iterations, 88% of
it in device load, with a -50 dBm build-up of 113.9 mV.

| Attempt | Time points | Iterations | Build-up | Result |
|---|---|---|---|---|
| largest step 70 ps instead of 50 ps | 10798 | 33603 | 100.4 mV | 4% fewer points, because the step is already near its bound (median 50 ps); the build-up moves by 1 dB |
| abstol 1e-10 and vntol 1e-5 | 11206 | 32371 | 113.9 mV | 6% fewer iterations, no gain worth a looser tolerance |
| reltol 1e-3 | 9089 | 26724 | 110.2 mV | 20% less CPU, but the build-up moves by 0.3 dB, a fifth of the ripple row's margin |

None reaches the budget, and none is used in the receive benches. The cost
follows the device load, about 1.8 ms per Newton iteration for some 240 PSP
and 30 rppd instances at about three iterations a time point, so the fix is a
receiver with fewer devices. The runs with trtol 1 (21706 points, 100.9 mV)
and a 35 ps step (116.8 mV) also show that the build-up at GAIN 31 moves by
about 1 dB with the step control, so a large build-up is not known to better
than that.

The counted run of the trim bench is the one place where reltol 1e-3 is used.
It compares the count with the frequency simulated in the same run, and the
counter's DIVOUT events doubled its time points: 600 ns of it took 361 CPU
seconds at reltol 1e-4 and 175 at 1e-3.
