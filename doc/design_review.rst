=====================================
gunquench design review
=====================================

The plan was reviewed twice before the circuits were drawn up, and again after
the first circuit ran. Each finding below was worked with numbers against the
plan. The last column names the bench or run that covers the finding. A finding
marked *not run yet* has its fix in the design, but no run has shown it on
transistors so far, and one marked *not built yet* has its fix in the plan only.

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
     - quench bench at every corner in the whole run of 2026-12-24 (schematic blocks, extracted core); the triangle of R10 replaced
       this window.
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
     - Partly built. The tank routing to the pads is a 0.13 ohm wire load on each
       tank node of the top cell. The core's own routing resistance, estimated from
       its drawn squares and vias, is not yet simulated, because the extraction holds
       capacitance only.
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

The first circuit was read device by device, one period of it was simulated at
tt with its waveforms plotted, and the whole sign-off run was repeated. The
cases below came from those runs and from the trim bench and its counter.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R10
     - The gain came from a 170 ns plateau only 0.16 mS above the tank loss, so 1% of
       gm moved the envelope by 3 dB. The GAIN search ran off the top at ss_hot and in
       one mismatch sample, and chose 6 at ff_cold against 23 at tt.
     - blocker
     - The window is a triangle in G(t): a linear ramp from a pedestal through the
       crossing, reversed by a comparator about 1.5 sigma after t1. GAIN[5:0] spans
       76% to 123% of the tail in 0.75% steps.
     - Built. In the whole run of 2026-12-24 (schematic blocks, extracted core) the GAIN search chose 37, 37, 19 and 37 at tt,
       ss_hot, ss_cold and ff_cold and 41 to 43 in the tt samples (rx75).
   * - R11
     - The ramp reached its plateau 5 ns after t1 (C1), so the 20 MHz rejection was
       15.4 dB at tt and 12.9 dB at ff_cold.
     - serious
     - G(t) is linear within 10% of G'(t1) from t1 - sigma to t1 + sigma.
     - select in the whole run of 2026-12-24 (schematic blocks, extracted core): 18.6, 27.9, 28.3 and 15.4 dB at tt, ss_hot, ss_cold
       and ff_cold. The linearity of G(t) is not printed, and G'(t1) is 39 kS/s at
       ff_cold (quench bench), listed in signoff/pending.
   * - R12
     - The detector compared its peak hold with a replica's hold, and the replica's
       mismatch moved the tank amplitude at threshold from 6 to over 16 mV across three
       samples.
     - blocker
     - A baseline hold is sampled before t1 through the same path as the peak, and the
       slicer compares the two.
     - Built. envdet bench in the whole run of 2026-12-24 (schematic blocks, extracted core): threshold 4.5 to 5.8 mV of tank,
       offset 0.13 mV at 3 sigma at tt.
   * - R13
     - The threshold equalled about 14 mV of tank, so -75 dBm built up to 55 mV, 1.45 dB
       compressed at tt.
     - serious
     - envdet's gain puts the threshold at 4 to 6 mV of tank.
     - Built. rx75 prints compression_db at every corner, 0.6 to 0.7 dB in the whole run of 2026-12-24 (schematic blocks, extracted core).
   * - R14
     - TRIM chose code 1 at the ss corners and 30 at ff_cold, and the drawn core's
       routing moves every code down by two or more.
     - blocker
     - The bank unit is 0.9% of C (0.45% of frequency) and 31 units are 28% of C, with
       the fixed part set so the chosen code lies between 3 and 28.
     - Built. The trim bench chose 13, 3, 3 and 26 at tt, ss_hot, ss_cold and
       ff_cold on the extracted core in the whole run of 2026-12-24 (schematic blocks, extracted core).
   * - R15
     - Capacitance-only extraction leaves out the tank routing (C2), about 0.15 ohm a
       side, some 20% of the coil's loss.
     - serious
     - The routing resistance is estimated from drawn squares and vias and carried as a
       wire load in the top cell.
     - Built as a 0.13 ohm wire load on each tank node in the top cell. The core's
       own routing resistance is not simulated, listed in signoff/pending.
   * - R16
     - Every receive bench sized its port noise from the tt noise figure.
     - serious
     - Each receive bench runs .noise at its own corner first and prints nf_db.
     - Built. Each receive bench prints nf_db, 7.18 dB at tt in the whole run of 2026-12-24 (schematic blocks, extracted core).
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
   * - R21
     - At ff_cold the GAIN search chose code 6 from the first strobe after power-up,
       and the receive run at that code missed every carrier-on period.
     - serious
     - RESET holds the detector from power-up until the first window, and every receive
       bench checks at its chosen code that a -86 dBm tone after a carrier-off period
       sets DOUT.
     - Built. Every receive bench in the whole run of 2026-12-24 (schematic blocks, extracted core) printed recovery_ok 1.
   * - R22
     - With a band between in_low and in_high on the bridges into the counter, each
       QCLK edge counted twice: 40 counts against 100 at 50 MHz, DONE at 1.62 us.
     - blocker
     - in_low equals in_high (0.6 V) on every bridge into the counter.
     - counter-only deck, 100 counts at 50 MHz and 915 at 457.5 MHz (test_trim_bench);
       trim_count at every corner, in sign-off.

4 Review of the revised plan
============================

The triangle window, the detector and the budgets were worked through again with
numbers from the specification and the revised plan alone.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R18
     - A carrier-off period is all noise. At 8.3 dB noise figure, 25 kS/s and a -87 dBm
       search tone the threshold sits at 3.4 sigma at tt and near 2.1 to 2.6 sigma at
       ss_hot, so 17 to 77% of seed sets err somewhere.
     - blocker
     - Noise figure back within 7.3 dB, G'(t1) 20 kS/s, a -86 dBm search tone, 0.75%
       GAIN steps, the receive frequency within 0.15% of 915.0 MHz after trim, and
       hysteresis at most 15% of the threshold.
     - Built. In the whole run of 2026-12-24 (schematic blocks, extracted core) rx75 made no error at any corner and one in tt
       sample 3, listed in signoff/pending.
   * - R19
     - With a 0.4% LSB the cap_cmim corners alone spend 25.4 codes, and ff_cold lands
       one code from 31 before any wire load.
     - serious
     - The LSB is near 0.45% of frequency and the bank at least 28% of C.
     - Built with R14. The trim bench chose 13, 3, 3 and 26 at tt, ss_hot, ss_cold
       and ff_cold on the extracted core in the whole run of 2026-12-24 (schematic blocks, extracted core); the receive benches' own
       search chose 2 at ss, listed in signoff/pending.
   * - R20
     - A 25 ps noise step puts a breakpoint every 25 ps, and a 0.84 us deck took 42.6 s
       against 5.6 s with a 2 ns step.
     - serious
     - The noise sequences have a 5 ns step, and mismatch samples of the trim bench
       leave out the counted run.
     - CPU time of each bench in the README.

5 Review of the first landing with the drawn core
=================================================

The landed receiver was read block by block against the revised plan, its quench
was simulated at DC at ss with wcs passives and 1.08 V, one period was plotted at
tt, and the device costs were measured on small decks. The covering runs named
below are the benches of this section's fixes.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R23
     - The quench output stack runs out of headroom at 1.08 V. At ss, wcs, 85 C the
       steering device has 29 mV across it, IQ is 78 to 83% of the coded current and
       moves 1.4 to 1.6% per 10 mV of VDD, and the test-mode current arrives at 42%.
     - blocker
     - A GAIN-coded PMOS tail feeds a PMOS steering pair straight into the
       oscillator's input diode, with at least 50 mV of saturation margin on every
       device at 1.08 V.
     - quench_dc at every corner (rows quench_tail_error, quench_tail_supply,
       quench_headroom).
       In the whole run of 2026-12-24 (schematic blocks, extracted core): missed,
       tail_error 15.6 to 34.9%, 0.23 to 0.33% per 10 mV, margin -352 mV. Listed in
       signoff/pending.
   * - R24
     - A source follower charging a hold with no sink creeps as nUT ln(t), so a
       baseline held at 30 ns and a peak read at 130 ns differ by 42 to 59 mV with no
       input, against a threshold near 16 mV.
     - blocker
     - The baseline and the peak are each held in a window of equal length from its
       own reset, through the same devices, as main less replica.
     - envdet bench with no RF over 12 periods at every corner (row
       envdet_held_difference).
       In the whole run of 2026-12-24 (schematic blocks, extracted core): held
       difference 2.7 to 9.9% of the threshold, met.
   * - R25
     - The stage 2 loads carry the supply ripple one to one, so a baseline and a peak
       taken at different ripple phases differ by 21 to 50 mV.
     - blocker
     - As R24, and the held quantity is main less replica, which rejects the supply.
     - envdet bench with the ripple on and the baseline instant stepped over one
       ripple period; ripple_errors at every corner.
       In the whole run of 2026-12-24 (schematic blocks, extracted core): met, and
       ripple_errors 0 at every corner.
   * - R26
     - envdet's switched stage 1 tail kicked NB, which the quench tail shared, so the
       first period ran 0.7 to 1.5% hot at ss_hot.
     - serious
     - The quench tail has a reference of its own, and envdet's RF stage is never
       switched.
     - quench bench, tail at t1 in two periods (row quench_tail_periods).
       In the whole run of 2026-12-24 (schematic blocks, extracted core): 0.44% at
       ff_cold, met at the other corners. Listed in signoff/pending.
   * - R27
     - 230 MOS devices and 32 rppd cost about 190 CPU s a simulated microsecond, the
       unmerged extraction would add 46% to every row, and the rx75 samples ran the
       unjudged ripple and compression runs.
     - blocker
     - At most 190 MOS devices and 16 rppd, the extraction merged, and rx75 a
       command bench whose samples run the searches and the clean periods only.
     - device counts in the README; CPU time of each bench from the whole run.
       In the whole run of 2026-12-24 (schematic blocks, extracted core): the core
       is merged to 33 devices, but the receiver has 231 MOS devices against 190.
       Listed in signoff/pending.
   * - R28
     - GAIN codes of the samples within 3 codes of the nominal run is a 1.5 sigma test
       of the tail's own mismatch.
     - serious
     - The detector's offset is measured on the detector in mismatch samples, and the
       samples' GAIN codes need only lie inside 4 to 59.
     - envdet bench in three samples (row envdet_offset); row gain_code.
       In the whole run of 2026-12-24 (schematic blocks, extracted core): offset
       0.13 mV at 3 sigma at tt; GAIN codes 19 to 43.
   * - R29
     - The holds are stale after test mode, so the first strobe after TEST falls
       reads a one.
     - serious
     - TEST changes only at a QCLK falling edge, and the first DOUT update after TEST
       falls is not a decision.
     - every GAIN search leaves test mode at a QCLK falling edge and reads a
       carrier-off period after the first update (row test_exit).
       In the whole run of 2026-12-24 (schematic blocks, extracted core): test_exit
       0 at every corner.
   * - R30
     - The current table left out the steering current and the common-source
       fallback.
     - minor
     - The table is corrected, and the 1.5 mA row still holds.
     - supply_current at tt.
       In the whole run of 2026-12-24 (schematic blocks, extracted core): 1.42 mA
       at tt.
   * - R31
     - The detector path was first valid 62 to 92 ns after DETON, after t1, and two
       samples from one start had unequal elapsed times.
     - blocker
     - Each quantity has its own window of equal length from its own reset, and the
       RF stage is always on.
     - envdet bench, first valid instant against t1 (row envdet_first_valid).
       In the whole run of 2026-12-24 (schematic blocks, extracted core): valid 35
       ns before t1 at every corner.
   * - R32
     - After TEST falls the tank needs about 150 ns to die out, so a fall 50 ns before
       a window leaves 53 mV at t1.
     - blocker
     - TEST changes only at a QCLK falling edge, which leaves 200 ns.
     - as R29.
       In the whole run of 2026-12-24 (schematic blocks, extracted core): test_exit
       0 at every corner.
   * - R33
     - 50 mV of margin on the steering device and under 0.1% per 10 mV need about
       320 mV more than the landed stack had, and a widened tail put 40 pF of gate on
       a reference that the COMMON swing kicks.
     - blocker
     - As R23, with the tail's reference kept from the COMMON swing.
     - as R23 and R26.
       In the whole run of 2026-12-24 (schematic blocks, extracted core): missed,
       as R23.
   * - R34
     - The block caps did not add up to the receiver's device budget.
     - serious
     - 190 MOS devices and 16 rppd: quench 45, envdet 40 with 6 rppd, divider 30 with
       4 rppd, the other blocks as they stand.
     - flattened device count per block in the README.
       In the whole run of 2026-12-24 (schematic blocks, extracted core): quench 92
       MOS devices against 45, receiver 231 against 190. Listed in signoff/pending.
