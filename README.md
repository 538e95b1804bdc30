# gunquench

gunquench is a 915 MHz super-regenerative wake-up receiver for a wearable patch
monitor, in IHP SG13G2 at 1.2 V. It detects on-off keying at -75 dBm, runs in
linear mode with a sloped quench, and has a test mode for production trim. The
circuits are hand-written SPICE on the kit's sg13_lv MOS devices, cap_cmim and
rppd. The coil and the L-match are lumped application parts. The gunquench
datasheet, the gunquench design review and a short note on each design failure
met on the way are kept under `doc/`.

## 1 Block diagram

The blocks inside the box are the IP.

```
          +---------------------------------------------------------------------+
 50 ohm   |                                  coil 5 nH, Q 20 (centre tap VDD)   |
 port --L-match-- RFIN -> lna ==(balanced current)==> TANKP/TANKN <-- osc_core  |
  (Q 20, 50->200 ohm)  |                                 |    |       ^ IQ      |
          |            |   envdet (RF gain, main and replica holds) | quench <-- QCLK
          |            |            |                             |       ^  GAIN[5:0]
          |            |          slicer --> DOUT                 |       |         |
          |            |            ^ BASE, PEAK, CLEAR, STROBE, RESET from quench  |
          |            |          divider (test only) --> DIVOUT --> gq_counter     |
          |  IBIAS --> bias --> every block                      TRIM[4:0], TEST  |
          +---------------------------------------------------------------------+
```

The quench ramps a PMOS tail, IBIAS times the GAIN scale, into the
oscillator's tail diode, so the tank's net conductance falls through zero on a
triangle once a period. envdet holds main less replica in a baseline window
before the crossing and a peak window after it, both of equal length from
their own reset, and the slicer compares the two. The flattened device count
of each block is given below (`python3 tools/devices.py`), against the
receiver's budget of 190 MOS devices and 16 rppd.

| Block | MOS | rppd | Budget | Note |
|---|---|---|---|---|
| bias | 3 | 0 | as it stands | |
| lna | 11 | 2 | as it stands | common-source branch at 10 mS |
| osc_core | 33 | 0 | as it stands | simulated from its merged extraction |
| quench | 92 | 0 | 45 | over, listed in signoff/pending |
| envdet | 36 | 6 | 40 and 6 | |
| slicer | 27 | 0 | as it stands | two input pairs |
| divider | 29 | 4 | 30 and 4 | |
| receiver | 231 | 12 | 190 and 16 | over by the quench |

## 2 Results

The figures below come from the whole `.ci/run` of 2026-12-25 on a clean clone,
which ended SIGNOFF OPEN for gunquench and SIGNOFF PASS for osc_core. The
blocks are simulated from their schematics and osc_core from its merged
extraction. The worst value over the four corners (and over the three
mismatch samples at tt, where the row has them) is given for each row.

| Row | Limit | Worst | Where | Status |
|---|---|---|---|---|
| sensitivity_75 | 0 errors | 1 | tt sample 3 | open |
| sensitivity_75_corners | 0 errors | 0 | every corner | met |
| sensitivity_82 | 0 errors | 0 | tt | met |
| sensitivity_85 (stretch) | 0 errors | 0 in rx85's 12 periods | tt | passed with about 1 dB of margin over the -86 dBm search tone, fails in another noise draw |
| selectivity_20mhz | at least 12 dB | 15.7 dB | ff_cold | met |
| ripple_envelope | at most 1.5 dB | 0.49 dB | ss_cold | met |
| ripple_errors | 0 errors | 0 | every corner | met |
| quench_residue | at most 20 uV | 0.0013 uV | ss_hot | met |
| trim_frequency | at most 0.5% | 0.147%, read at a 25 ps step, which lowers the frequency by about 0.17%, not corrected | tt sample 3 | met |
| trim_count | at most 1 count | 0.86 | ss_cold | met |
| test_startup | at most 400 ns | 215 ns | ss_hot | met |
| port_leakage (stretch) | at most -60 dBm | -56.7 dBm | ss_hot | missed |
| supply_current | at most 1.5 mA | 1.42 mA | tt | met |
| quench_tail_error | at most 2% | 34.9% | ss_cold | open |
| quench_tail_supply | at most 0.1% per 10 mV | 0.33% | ss_cold | open |
| quench_headroom | at least 50 mV | -352 mV | ss_hot | open |
| quench_tail_periods | at most 0.1% | 0.44% | ff_cold | open |
| envdet_held_difference | at most 10% | 9.9% | ss_cold | met |
| envdet_first_valid | at least 0 ns | 35 ns | every corner | met |
| envdet_threshold | 4 to 6 mV | 4.5 to 5.8 mV | ss_cold, ff_cold | met |
| envdet_offset | at most 0.5 mV, 3 sigma | 0.13 mV | tt | met |
| test_exit | 0 errors | 0 | every corner | met |
| gain_code, gain_code_corners | 4 to 59 | 19 to 43 | ss_cold, tt sample 2 | met |
| model_envelope, logic and flow rows | | | | not built |

The GAIN search chose 37, 37, 19 and 37 at tt, ss_hot, ss_cold and ff_cold, and
the trim bench chose TRIM 13, 3, 3 and 26. The open items and their reasons are
listed in `signoff/pending`.

## 3 Sign-off

The project needs `signoff`, the sign-off tool installed on the design machines
(`signoff help`). `make test` runs `signoff run` whole on every configuration in
`signoff/`, and only a run whose last line is SIGNOFF PASS is signed off.
SIGNOFF OPEN means that everything that failed is on the list of open items,
`signoff/pending`, which CI prints. The locked limits are copied unchanged into
`signoff/gunquench.limits.toml`, and `signoff/gunquench.toml` includes them and
names the cells and benches.

## 4 Use

Two commands do all the set-up on a machine of this kind (ngspice, Icarus
Verilog, the ihp-sg13g2 kit under `$PDK_ROOT` and `signoff`).

| Command | What it does |
|---|---|
| `make demo` | runs the receiver at the typical corner on an OOK pattern at -75 dBm and prints the sent and received bits |
| `make layout` | draws osc_core into build/layout/ with `$PYTHON_EXE` (which has the klayout module) and renders doc/osc_core_layout.png |
| `make extracted` | extracts the drawn core and merges its fingers into build/extracted/ |
| `make test` | builds the counter's co-simulation image, draws and extracts the core, runs the unit tests, prints the open items and runs `signoff run` on every configuration |
| `make case-ripple-zero` | rx75 with its second run at zero ripple, which must read 0.0 dB |
| `make crossings` | each block's shortest bench at the crossed corners of `signoff/crossings/crossings.toml`, outside CI, into `doc/crossings.md` |

`.ci/run` installs what it uses and calls `make test`.

`make demo` was last run on 2026-12-23, on the first circuit, and has not been
run on the revised one.

The unit tests check the project's own measuring scripts on inputs with known
answers, on behavioural stand-ins in `tests/cases/` that have the ports of the
real cells.

| Script | Known answers | Failing inputs |
|---|---|---|
| TRIM and GAIN searches, reception | TRIM 15, GAIN 20 within one transient, a carrier-off period after test mode reading low, GAIN raised to 21 after a failed recovery check, no errors, a 0.83 dB ripple shift, 2.0 dB of compression | DOUT inverted (failed recovery check and test exit), a recovery check failing after two raises, a silent tank |
| rx75 command bench | every figure at a corner, and no ripple or compression figure in a mismatch sample | a missing netlist |
| select | 12.04 dB from the worse side, in both orders, and a 0.2% test-to-receive offset | a silent tank |
| residue | a -50 dBm build-up and the 0.1% left after it | a silent tank |
| quench | t1, t2, G'(t1), A-, rest conductance, window lengths and equal tails of a stand-in quench whose conductance window is a known triangle | a window that never regenerates |
| noise | the crossing current and the noise figure computed from the stand-in's resistors | a tank resonating out of band |
| trim command bench | TRIM 15, 915 counts, start-up 180 ns, the leakage computed through the L-match, no counted run in a mismatch sample | a silent tank, a search ending on code 31, a missing header |
| counter under d_cosim | 100 counts at 50 MHz and 915 at 457.5 MHz | |
| command bench runner | a requested pause, also where ngspice reports it as non-convergence | non-convergence without a pause, a time-step fault after a pause |
| device count | 5 MOS and 1 rppd of a nested netlist | a missing block |
| reception log reader (`make demo`) | a written log | a missing period, a garbled bit, an empty log |

## 5 Simulation cost

The whole `.ci/run` of 2026-12-24 took 41 minutes on 8 cores and 282 CPU
minutes (user time of the run, the unit tests and osc_core's configuration
included). The report gives the spec check's time only (2073 s), so the time
of each run below is the span from its deck to the last line of its log in the
run's folder. With one ngspice thread a run and at most eight runs at a time
this is its CPU time, except where a run waited for a core (select at tt).

| Bench | Runs | Time of one run | Sum |
|---|---|---|---|
| rx75 | four corners, three samples | 1173 to 1212 s at the corners, 789 to 1198 s in the samples | 7556 s |
| select | four corners | 712 to 734 s (1349 s at tt, with waiting) | 3516 s |
| trim | four corners, search and counted run | 420 to 508 s | 1823 s |
| trim | three samples, search only | 118 to 119 s | 356 s |
| rx82 | tt | 816 s | 816 s |
| rx85 | tt | 770 s | 770 s |
| envdet | four corners, three samples | 101 to 103 s | 713 s |
| residue | four corners | 114 to 129 s | 484 s |
| quench | four corners | 25 to 27 s | 105 s |
| quench_dc | four corners | 4 to 5 s | 18 s |
| sum | | | 16157 s (269 CPU minutes) |

The planted envdet fault reran envdet_held_difference at every corner in
103 s. The receiver has 231 MOS devices against 190, most of the excess in the
quench's phase logic, so every receive run is about 3 CPU minutes dearer than
planned.

Receive benches use a 50 ps step. In two runs of the quench bench by hand at
the typical corner, with envdet and the divider replaced by capacitive loads,
A- at 50 ps was 24.50 pF against 24.76 pF at 25 ps, which is 0.18 dB of gain. The trim bench's search, whose
frequency is judged against 915.0 MHz, uses 25 ps, because the trapezoidal
method lowers the simulated frequency by (w h)^2 / 12, 0.17% at 25 ps. Its
counted run compares the count with the frequency simulated in the same run,
so it uses 50 ps and reltol 1e-3, because the counter's DIVOUT events double
its time points.
