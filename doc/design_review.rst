=====================================
gunquench design review
=====================================

The plan was reviewed twice before the circuits were drawn up. Each finding below
was worked with numbers against the plan, and the circuits and benches now carry
its fix. The last column names the bench or run that covers the finding. A
finding marked *not run yet* has its fix in the design, but no run has shown it
on transistors so far.

1 First review
==============

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - With the negative conductance peaked at the QCLK falling edge, t1 followed the
       ramp slope, and a 10% slower ramp at wcs capacitance moved the envelope by tens
       of dB.
     - blocker
     - The negative window runs from the rising to the falling QCLK edge, with the ramp
       clamps symmetric about the steering pair, so a slope error moves both crossings
       alike.
     - quench bench prints t1, t2, G'(t1) and A- (typical corner). The corners are
       *not run yet*.
   * - R2
     - A 100 mV build-up at -82 dBm compresses the pair by 5.6 dB, and the on-channel
       tone compresses in the selectivity run.
     - blocker
     - The build-up ends near 20 mV at -75 dBm, and envdet adds RF gain ahead of its
       followers.
     - rx75 and rx82 print the peak tank envelope and its compression against a build-up
       20 dB smaller (typical corner).
   * - R3
     - A PTAT tail moves the envelope by +6 to -10 dB between ff_cold and ss_hot.
     - serious
     - GAIN[4:0] scales the plateau in 0.5% steps over plus or minus 8%, chosen at each
       corner by the DOUT-only search.
     - rx75 at every corner with 3 mismatch seeds, in sign-off.
   * - R4
     - A five-step search can end one LSB off, and with mode offset and divider loading
       the receive detuning costs the 20 MHz rejection.
     - blocker
     - A sixth step keeps the nearer code, the select bench's tone is 915.0 MHz, and the
       test-to-receive offset is printed.
     - trim and select in sign-off; select prints test_to_receive_pct.
   * - R5
     - A bank of 14% of C leaves 915 MHz out of reach at ff_cold, and the search returns
       code 31 silently.
     - blocker
     - The bank spans about 20% of C, and a search that ends on code 0 or 31 fails its
       figures.
     - trim at every corner. The search's failure path is tested on a stand-in
       (test_bench_scripts).
   * - R6
     - The plan's 6 dB noise figure was below what its own G0 and LNA allow.
     - serious
     - The budget is 7.3 dB, with a 4 sigma threshold.
     - noise bench prints the noise figure (8.3 dB on the schematic, typical corner, which
       misses the budget).
   * - R7
     - The first plan's CI needed 264 to 300 CPU minutes.
     - serious
     - Two-point trim search, short benches for faults. residue ran without a search
       at first, but at TRIM 16 the ss corners built up nothing, so it now runs the
       trim search.
     - CPU time of each bench in the README. The whole CI is still over its plan.
   * - R8
     - trnoise does not repeat, so the two rx75 runs saw different noise.
     - serious
     - All noise comes from seeded trrandom sequences, which repeat within a deck.
     - tests/cases/rx75_ripple_zero.sp, rx75 with the ripple set to zero, read 0.0 dB
       and 0 errors at tt, run by hand (make case-ripple-zero). It is not run in CI.
   * - R9
     - An uncascoded tail sees the full ripple and moves gm by 0.5%.
     - serious
     - Tail and steering mirrors are cascoded and referred to VSS.
     - rx75 ripple rows at every corner, in sign-off.

2 Second review
===============

These cases came from a second reading of the plan and the specification.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - The plateau is only about 0.15 mS, so the ramp reaches it about 5 ns after t1, far
       short of the sqrt(2C/G') = 20 ns that a Gaussian response needs. The selectivity
       is then not Whitehead's Gaussian, and a model built on it will misstate mu0 and
       the detuning loss.
     - serious
     - Still open. A shorter, higher negative window (about 70 ns and 0.8 mS) keeps A-
       and a linear ramp through t1. It changes the quench, and is planned with the
       model, which must also be compared 5 MHz off channel.
     - Listed in signoff/pending.
   * - C2
     - Capacitance-only extraction leaves out the tank current's routing resistance, which
       at 29 ohm of tank reactance adds r/29^2 of loss, comparable with the whole net
       plateau.
     - serious
     - Not built yet. The drawn core's extracted netlist must carry the tank and bank
       routing resistance from drawn squares and vias, and G0 and the GAIN range must
       include it.
     - Listed in signoff/pending with the drawn core.
   * - C3
     - GAIN was chosen from the held envelope, a node that the tester cannot see.
     - serious
     - GAIN is chosen from DOUT alone: a noise-free -87 dBm tone, DOUT starting low, and a
       five-step successive approximation for the lowest code whose first strobe returns
       DOUT high. Every receive bench uses it.
     - search_gain.spice in every receive bench; tested on a stand-in
       (test_bench_scripts).
   * - C4
     - At GAIN 16 a die with 7% low gm does not oscillate in test mode, and a nominal one
       starts too slowly for 400 ns.
     - serious
     - Test mode adds 15 uA to the plateau's 50 uA (about 30%), whatever the GAIN code.
       The trim bench starts the oscillator from port noise, with no tank kick.
     - trim bench prints startup_ns from its counted run at every corner; select prints
       the test-to-receive offset (-0.17% at tt).

3 Review of the first circuit
=============================

These cases came from running the first circuit's trim bench and its counter.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R17
     - The counter's Icarus image under d_cosim works only in the first analysis of an
       ngspice process, so a trim bench that searched first and counted last was voided,
       and its runs took up to 45 minutes.
     - blocker
     - The trim bench is a command bench. The search and the counted run are two ngspice
       processes, and a mismatch sample, which judges freq_error_pct alone, leaves out
       the counted run.
     - trim rows at every corner and sample, in sign-off; the command bench is tested on
       the stand-in (test_trim_bench).
   * - R22
     - With a band between in_low and in_high on the bridges into the counter, each
       QCLK edge counted twice: 40 counts against 100 at 50 MHz, DONE at 1.62 us.
     - blocker
     - in_low equals in_high (0.6 V) on every bridge into the counter.
     - counter-only deck, 100 counts at 50 MHz and 915 at 457.5 MHz (test_trim_bench);
       trim_count at every corner, in sign-off.
