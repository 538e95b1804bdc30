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

TRIM is chosen first, in test mode. Test mode adds 15 uA to the plateau's 50 uA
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

The oscillator core (the pair, the trim bank and the tail mirror) will be drawn
by a klayout.db script and simulated again after extraction. That layout is not
built yet. Its extracted netlist must carry, besides capacitance, the series
resistance of the tank and bank routing, computed from the drawn squares and
vias. The tank reactance is about 29 ohm at 915 MHz, so a series resistance r
adds r/29^2 of loss, and 0.1 ohm a side is already more than the whole net
plateau. G0, the plateau current and the GAIN range must then be sized with it
included.
