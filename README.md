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
          |            |   envdet (RF gain, followers, hold) <    |     quench <-- QCLK
          |            |            |                             |       ^  GAIN[4:0]
          |            |          slicer --> DOUT                 |       |         |
          |            |            ^ STROBE, RESET from quench   |       |         |
          |            |          divider (test only) --> DIVOUT --> gq_counter     |
          |  IBIAS --> bias --> every block                      TRIM[4:0], TEST  |
          +---------------------------------------------------------------------+
```

## 2 Results

The oscillator core is drawn (`make layout`) and signed off on its own by
`signoff/osc_core.toml`, as the datasheet's section 6 describes. The receiver's
rows still simulate the schematic core.

The figures below are from the schematic. Each
comes from the whole `signoff run` that `.ci/run` made on a clean clone of the
commit that brought the drawn core and the bank of 0.45% steps, on 2026-12-23. Nothing here comes from the model, which is
not built yet. A row marked open is listed, with its reason, in
`signoff/pending`.

| Row | Limit | tt | ss_hot | ss_cold | ff_cold | State |
|---|---|---|---|---|---|---|
| sensitivity_75 | 0 errors in 12 periods | 0 | GAIN search ends on 31 | 0 | 7 | open: judged on three mismatch samples, which fail (7 and 5 errors, a timestep fault) |
| sensitivity_82 | 0 errors in 12 periods | 0 | | | | met |
| sensitivity_85 (stretch) | 0 errors in 12 periods | 3 | | | | unmet, gates nothing |
| selectivity_20mhz | at least 12 dB | 14.7 dB | GAIN search ends on 31 | 19.7 dB | 14.0 dB | open |
| ripple_envelope | at most 1.5 dB | 0.16 dB | GAIN search ends on 31 | 0.16 dB | 0.22 dB | open |
| ripple_errors | 0 errors in 12 periods | 0 | GAIN search ends on 31 | 0 | 7 | open |
| quench_residue | at most 20 uV | 0.05 uV (117 mV build-up) | 0.06 uV (52 mV) | 0.06 uV (113 mV) | 1.45 uV (135 mV) | met |
| trim_frequency | at most 0.5% | 0.153%, and 0.153 to 0.161% in three mismatch samples | 0.181% | 0.214% | 0.126% | met, as judged on the samples |
| trim_count | at most 1 count | 0.0006 | 22.0 | 0.49 | 0.38 | open |
| test_startup | at most 400 ns | 255 ns | 2566 ns | 275 ns | 172 ns | open |
| port_leakage (stretch) | at most -60 dBm | -72.4 dBm | -91.9 dBm | -74.6 dBm | -71.3 dBm | met, gates nothing |
| supply_current | at most 1.5 mA | 1.106 mA | | | | met |
| model_envelope | at most 2 dB | none | | | | open: not built |

The review figures at the typical corner follow. The -75 dBm envelope and its
compression are from rx75, the -82 dBm ones from rx82, both against a build-up
20 dB smaller, noise off, and the codes and the offset from rx75, trim and
select, all in the same whole run. The noise, quench and ripple-zero figures
come from runs on 2026-12-22 with the first bank, which have not been repeated.

| Figure | Value | Bench |
|---|---|---|
| peak tank envelope, -75 dBm | 52.8 mV, 1.38 dB compressed | rx75 |
| peak tank envelope, -82 dBm | 26.7 mV, 0.29 dB compressed | rx82 |
| TRIM and GAIN codes chosen | 16 and 30 (16 in trim, at 25 ps) | rx75, rx82, trim |
| test-mode frequency at that TRIM | 916.40 MHz (25 ps) | trim |
| test-to-receive frequency offset | -0.16% | select |
| noise figure, pair at its crossing | 8.3 dB (2.15 nV/rtHz at the port) | noise |
| t1, t2 | 38.6 ns, 210.6 ns | quench |
| G'(t1), A- | 31.6 kS/s, 26.8 pF | quench |
| rx75 second run at 0 mV ripple | 0.0 dB, 0 errors | rx75_ripple_zero (case) |

The noise in the receive benches is an estimate. ngspice's devices make no
noise in a transient, so the bench adds the source's noise at 290 K times the
noise figure from the noise bench (8.3 dB) at the 50 ohm port, as two seeded
quadrature sequences around 915 MHz.

Over the corners, the searches chose TRIM 6 at ss_hot and ss_cold and 28 or 29
at ff_cold, and GAIN 13 at ss_cold and 9 at ff_cold. At ss_hot the GAIN search
ends on code 31, so the plateau's plus 8% range is too small there, and every
rx75 and select figure at that corner reads as failed. The new bank loads the
tank about 3.5% more at its chosen code than the first one, which moved GAIN at
tt from 23 to 30. Corners and mismatch are the next stage of the design.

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
| `make test` | builds the counter's co-simulation image and the drawn core, runs the unit tests, prints the open items and runs `signoff run` on every configuration |
| `make case-ripple-zero` | rx75 with its second run at zero ripple, which must read 0.0 dB |
| `make crossings` | each block's shortest bench at the crossed corners of `signoff/crossings/crossings.toml`, outside CI, into `doc/crossings.md` |

`.ci/run` installs what it uses and calls `make test`.

`make demo` was run on 2026-12-23 (schematic, typical corner). It chose TRIM 14
and GAIN 23, sent 111110000011, received the same bits with 0 errors, and took
1240 CPU seconds.

The unit tests check the project's own measuring scripts on inputs with known
answers, on behavioural stand-ins in `tests/cases/` that have the ports of the
real cells.

| Script | Known answers | Failing inputs |
|---|---|---|
| TRIM and GAIN searches, reception | TRIM 15, GAIN 20, no errors, a 0.83 dB ripple shift, 2.0 dB of compression | 12 errors with DOUT inverted, failing figures with a silent tank |
| select | 12.04 dB from the worse side, in both orders, and a 0.2% test-to-receive offset | a silent tank |
| residue | a -50 dBm build-up and the 0.1% left after it | a silent tank |
| quench | t1, t2, G'(t1) and A- of a window with known G(t) | a silent tank |
| noise | the crossing current and the noise figure computed from the stand-in's resistors | a tank resonating out of band |
| trim command bench | TRIM 15, 915 counts, start-up 180 ns, the leakage computed through the L-match, no counted run in a mismatch sample | a silent tank, a search ending on code 31, a missing header |
| counter under d_cosim | 100 counts at 50 MHz and 915 at 457.5 MHz | |
| reception log reader (`make demo`) | a written log | a missing period, a garbled bit, an empty log |

## 5 Simulation cost

The last `.ci/run` (the drawn core and the new bank) took 2290 s for the
receiver's spec check and about 2 minutes for osc_core's own configuration, on
8 cores with other simulations running beside it, and its run times were not
taken. The run before it, on 2026-12-23, took 4555 s on 8 cores, with 8 ngspice runs of one thread each at a time. The report gives the
spec check's time only, so the time of each run below is the span from its
deck to the last line of its log in the run's folder, which is its CPU time to
within the sharing of the cores. The searches are included.

| Bench | Runs | Time of one run |
|---|---|---|
| rx75 | tt, ss_hot, ss_cold, ff_cold, three samples | 2307 to 2777 s (2504 s at tt) |
| rx82 | tt | 1589 s |
| rx85 | tt | 1485 s |
| select | four corners | 1269 to 1480 s (1412 s at tt) |
| trim | four corners, search and counted run | 1040 to 1192 s (1158 s at tt) |
| trim | three samples, search only | 340 to 351 s |
| residue | four corners, trim search included | 351 to 453 s (435 s at tt) |
| demo, run alone | tt | 1240 s |

The sum is about 560 CPU minutes against the 300 planned, and the run took
76 minutes against 45, so the item is open. A 12-period receive run (5.22 us
at a 50 ps step) takes about 1000 s, against the plan's 6 CPU minutes. The
receiver simulates about 240 MOS devices, each a PSP model, at every step, and
device load is about 90% of the time. Three attempts on the step and the
tolerances are recorded in the design notes.

Receive benches use a 50 ps step. In two runs of the quench bench by hand at
the typical corner, with envdet and the divider replaced by capacitive loads,
A- at 50 ps was 24.50 pF against 24.76 pF at 25 ps, which is 0.18 dB of gain. The trim bench's search, whose
frequency is judged against 915.0 MHz, uses 25 ps, because the trapezoidal
method lowers the simulated frequency by (w h)^2 / 12, 0.17% at 25 ps. Its
counted run compares the count with the frequency simulated in the same run,
so it uses 50 ps and reltol 1e-3, because the counter's DIVOUT events double
its time points.
