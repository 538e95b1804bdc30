# gunquench

gunquench is a 915 MHz super-regenerative wake-up receiver for a wearable patch
monitor, in IHP SG13G2 at 1.2 V. It detects on-off keying at -75 dBm, runs in
linear mode with a sloped quench, and has a test mode for production trim. The
circuits are hand-written SPICE on the kit's sg13_lv MOS devices, cap_cmim and
rppd. The coil and the L-match are lumped application parts. The datasheet is in
`doc/datasheet.md`, the review of the plan in `doc/design_review.rst`, and each
design failure met on the way in `doc/notes/`.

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

RESULTS_TABLE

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
| `make test` | builds the counter's co-simulation image, runs the unit tests, prints the open items and runs `signoff run` |
| `make case-ripple-zero` | rx75 with its second run at zero ripple, which must read 0.0 dB |

`.ci/run` installs what it uses and calls `make test`.

## 5 Simulation cost

Each bench was run once at the typical corner on the schematic with
`signoff sim`, one ngspice thread each, while 8 to 16 ngspice runs shared the
machine's 8 cores, so the times below are somewhat high. They are user CPU
times of the whole bench, searches included.

| Bench | Simulated | CPU time |
|---|---|---|
| noise | .ac search and .noise | 19 s |
| quench | 0.44 us | 123 s |
| residue | 0.43 us | 120 s |
| select | trim and gain search, 3.9 us | 1310 s |
| rx85 | searches, 7.3 us | 1421 s |
| rx82 | searches, compression, 7.9 us | 1514 s |
| rx75 with zero ripple (case) | searches, 12.5 us | 2191 s |
| trim | searches and 2.9 us at 25 ps | TRIM_CPU |

A 12-period receive run (5.22 us at a 50 ps step) takes about 1000 s, against
the plan's 6 CPU minutes, so the plan is missed by a factor of about 3 and the
item is open. The receiver simulates about 240 MOS devices, each a PSP model,
at every step. The whole CI runs rx75 and trim at four corners and three
mismatch seeds, select and residue at four corners and rx82 and rx85 once,
about 600 CPU minutes, so it takes CI_WALL on 8 cores against the planned 45
minutes.

Receive benches use a 50 ps step. In two runs of the quench bench by hand at
the typical corner, with envdet and the divider replaced by capacitive loads,
A- at 50 ps was 24.50 pF against 24.76 pF at 25 ps, which is 0.18 dB of gain. The trim bench, whose
frequency is judged against 915.0 MHz, uses 25 ps, because the trapezoidal
method lowers the simulated frequency by (w h)^2 / 12, 0.17% at 25 ps.
