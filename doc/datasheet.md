# gunquench datasheet

## 1 Design

gunquench is a 915 MHz super-regenerative wake-up receiver for a wearable patch
monitor, in IHP SG13G2 at 1.2 V. It detects on-off keying at -75 dBm and runs in
linear mode with a sloped quench. An LNA drives a cross-coupled NMOS LC
oscillator whose negative conductance is ramped through zero once per 2.5 MHz
quench period. The build-up therefore starts from the input with the Gaussian
selectivity of Whitehead's sloped-quench analysis, and it dies out again before
the next period. envdet amplifies and holds the peak of each build-up, and a
strobed slicer with hysteresis turns it into one data decision a period. A test
mode holds the oscillator on and brings it out divided by two, so that a tester
can choose the tuning code with the gq_counter logic.

The negative window is set by the QCLK edges. The quench block integrates a
switched ramp current on a cap_cmim between two clamps placed symmetrically
about a current-steering pair. The pair steers a tail of IBIAS times the GAIN
code into the oscillator's tail mirror, so the plateau is an exact multiple of
the PTAT bias, and a ramp slope error moves both crossings alike.

## 2 Ports

The top cell `gunquench` has the following ports.

| Port | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 1.08 to 1.32 V |
| RFIN | input | LNA input, 200 ohm after the external L-match |
| TANKP, TANKN | inout | tank nodes to the external coil, centre tap at VDD |
| QCLK | input | 2.5 MHz quench clock, CMOS, 50% duty |
| IBIAS | input | 10 uA at 27 C, PTAT, sunk into the IP |
| TRIM[4:0] | input | tuning code, 16 nominal |
| GAIN[4:0] | input | plateau code, 16 nominal, 0.5% of the plateau a step |
| TEST | input | test mode: quench held on, divider and DIVOUT enabled |
| DOUT | output | slicer decision, updated once a quench period |
| DIVOUT | output | tank frequency divided by two, CMOS, low outside test mode |

The counter `gq_counter` is separate logic with the ports DIVOUT, QCLK, RST_N,
START, COUNT[10:0] and DONE. It counts DIVOUT's rising edges over five QCLK
periods (2.000 us), so 915 counts are 915.0 MHz and one count is 0.11%.

## 3 Application

The coil is two uncoupled 2.5 nH halves of Q 20 at 915 MHz with the centre tap
at VDD. The 50 to 200 ohm L-match is a series 2.0 pF capacitor from the port and
an 18 nH shunt inductor at RFIN, both of Q 20. The shunt inductor also returns
the common-gate device's 0.25 mA of bias to ground, so RFIN sits at 0 V.

## 4 Operation

With t = 0 at the rising QCLK edge, the ramp leaves its bottom clamp, the tail
current rises, and the tank's net conductance G crosses zero at t1. It holds a
small negative plateau until QCLK falls at 200 ns, returns positive at t2, and
the envelope peaks there. STROBE follows when the falling ramp reaches 30 mV above
its bottom clamp, near 260 ns, and latches the slicer. RESET follows STROBE by
about 40 ns and clears the hold capacitor until the next rising edge. The RF
stage of envdet is biased from the rising edge until STROBE.

The quench figures below come from the quench bench on the schematic at the
typical corner.

| Figure | Value | Plan |
|---|---|---|
| G0, tail at its bottom clamp | 1.93 mS | at most 2.1 mS |
| plateau, net negative | 0.156 mS | 0.13 mS |
| t1 | 38.6 ns | 10 to 30 ns |
| t2 | 210.6 ns | 210 to 230 ns |
| G'(t1) | 31.6 kS/s | 15 to 35 kS/s |
| A- | 26.8 pF | about 27 pF |
| tank capacitance, differential | 6.17 pF | 6.05 pF |

## 5 Production trim

The trim bank has 31 units of 55 fF differential (0.9% of the tank, so about
0.45% of frequency a code) in binary sections, 28% of the tank in all. TRIM is
chosen first, in test mode. Test mode adds 15 uA to the plateau's 50 uA
whatever the GAIN code, so the oscillator starts at every GAIN code. A tester
measures the frequency at TRIM 8 and 24, interpolates the code in 1/f^2,
measures it and its neighbour toward 915.0 MHz and keeps the nearer. GAIN is
chosen next, in reception, from DOUT alone. A noise-free tone at -87 dBm is
applied, DOUT starts low, and a five-step successive approximation finds the
lowest code whose first strobe returns DOUT high. The receive benches run the
same two searches. A search that ends on code 0 or 31 fails the figures of a
receive bench, and the frequency figure of the trim bench.

The counter needs a reset edge on RST_N before START. START is raised before a
QCLK rising edge, the gate then opens on that edge and stays open for five QCLK
periods, and DONE rises one period after the gate closes, when COUNT is read.
The trim bench raises START at 301 ns, so the gate runs from 420 ns to 2.42 us
and DONE rises at 2.82 us.

## 6 Drawn core

The oscillator core (the pair, the trim bank and the tail mirror) is drawn by
`layout/osc_core.py` with klayout.db. The pair is a common-centroid quad with
dummies, the 31 bank units and the four fixed quarters sit in a common-centroid
array with a dummy ring, the tail mirror is interdigitated, and ptap rings guard
the NMOS devices. The core measures 191.0 by 235.4 um. `make layout` writes the
GDS under build/ and the plot below.

![osc_core layout](osc_core_layout.png)

The core has its own sign-off configuration, `signoff/osc_core.toml`, of kind
analog. DRC has no violation, LVS matches, and the tuning range of the core with
its coil (bench core_tuning, 90 uA into IQ, 0.1 pF a side) is checked at every
corner on the extracted netlist. One planted layout fault (the TRIM3 and TRIM4
labels swapped) is caught by LVS. The table gives the ring frequency at TRIM 0
and TRIM 31 at a 10 ps step, from the schematic and from the extracted layout
(signoff sim and signoff run of that configuration, 2026-12-23).

| Corner | Schematic, MHz | Extracted, MHz |
|---|---|---|
| tt | 992.1 to 863.9 | 968.1 to 855.0 |
| ss_hot | 947.6 to 824.4 | 926.2 to 816.5 |
| ss_cold | 948.1 to 824.8 | 926.8 to 817.0 |
| ff_cold | 1043.2 to 909.3 | 1015.9 to 899.1 |

The extraction adds 1.07 pF of wiring capacitance in all, of which 51 fF lies
across the tank and 110 to 130 fF from each tank node to VSS, and about 8 to
20 fF on each unit's inner nodes against 1 fF in the schematic. The receiver's
rows still simulate the schematic core, because the fixed quarters must first
be resized for this capacitance, which is an open item. Magic extracts each finger as
a device (139 MOS), and `tools/merge_fingers.py` merges them back into the
schematic's 33 for simulation, keeping every capacitor.

The series resistance of the drawn routing, estimated from its squares and vias
with the kit's typical sheet and via values, is about 0.05 ohm a side from the
port to the pair and the bank, about 1 ohm in each drain of the pair, and about
4.1 ohm for each bank unit's inner nodes (0.26 ohm for the 16-unit section).
The extraction holds capacitance only, so these values are not yet in any
simulation.
