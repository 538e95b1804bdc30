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

The negative window is a triangle in G(t). From the rising QCLK edge a
cap_cmim ramp rises at a fixed slope and steers a PMOS tail, an exact PTAT
multiple of IBIAS scaled by GAIN, from VSS into the oscillator's tail diode,
so the net conductance falls linearly through zero at t1. A level detector on
the ramp turns it back a fixed voltage later, and G(t) rises through zero
again at t2, where the envelope peaks. envdet holds the detected tank in two
windows of equal length, one before t1 (BASE) and one after t2 (PEAK), each
as main less replica from its own reset, and the slicer compares the peak
with the baseline.

## 2 Ports

The top cell `gunquench` has the following ports.

| Port | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 1.08 to 1.32 V |
| RFIN | input | LNA input, 200 ohm after the external L-match |
| TANKP, TANKN | inout | tank nodes to the external coil, centre tap at VDD |
| QCLK | input | 2.5 MHz quench clock, CMOS, 50% duty, the rising edge starts the window |
| IBIAS | input | 10 uA at 27 C, PTAT, sunk into the IP |
| TRIM[4:0] | input | tuning code, near 13 at tt, 0.45% of frequency a step |
| GAIN[5:0] | input | tail scale, 76% at code 0 to 123% at code 63, 0.75% a step, 100% at code 32 |
| TEST | input | test mode: ramp held up, so the whole tail flows, divider and DIVOUT enabled; changes only at a QCLK falling edge |
| DOUT | output | slicer decision, updated once a quench period. The first update after TEST falls is not a decision. After power-up DOUT is not a decision until the bias has settled (after a fast supply ramp the second update can still be wrong) |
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

The phases of one quench period follow, with t = 0 at the rising QCLK edge.

| Phase | From | To |
|---|---|---|
| pedestal into IQ | QCLK rising edge | RESET rising edge |
| ramp up, G(t) falling | QCLK rising edge | turnaround level |
| BASE, baseline window | ramp at the start level | ramp at level LA, before t1 |
| CLEAR, peak hold reset | end of BASE | start of PEAK |
| ramp down, G(t) rising | turnaround level | ramp back at VSS |
| PEAK, peak window | falling ramp at LA, after t2 | ramp at the start level |
| STROBE | end of PEAK | about 12 ns later |
| RESET, holds and slicer cleared, pedestal to VSS | end of STROBE | next QCLK rising edge |

The RF gain of envdet is never switched, so the tank load and the detector
level are the same in every phase. Between windows the pedestal is passed to
VSS, so the tank decays on the core's whole G0. In test mode RESET and STROBE
stop, and the ramp is held up, so the oscillator runs on the full tail.

## 5 Production trim

The trim bank has 31 units of 55 fF differential (0.9% of the tank, so about
0.45% of frequency a code) in binary sections, 28% of the tank in all. TRIM is
chosen first, in test mode, where the ramp is held up and the oscillator runs
free on the whole tail. GAIN is held at 32 during the TRIM search, because at
low GAIN codes the oscillator does not start at high TRIM codes at slow process
and 85 C, and DIVOUT then carries the divider's own free-running output, which
counts as a plausible frequency. A tester measures the frequency at TRIM 8 and
24, interpolates the code in 1/f^2, measures it and its neighbour toward 915.0
MHz and keeps the nearer. Each code is counted from a fresh start of test mode,
because the bank's inner nodes settle slowly after a code change.

TEST then falls at a QCLK falling edge, which leaves the tank 200 ns to die out
before the next window. The first DOUT update after TEST falls reads holds that
were not refreshed in test mode and is not a decision. After power-up DOUT is
not a decision until the bias has settled, and after a fast supply ramp the
second update can still be wrong. GAIN is chosen next, in reception, from DOUT
alone, with a noise-free -86 dBm tone. A six-step successive approximation finds
the lowest code whose strobe returns DOUT high from DOUT low, reading one steady
period a code. After a high reading the tone is held off for one period, so the
next trial again starts from DOUT low. At the chosen code, a carrier-off period
must read low and the tone after it high.

A GAIN code holds reception only near the temperature and supply at which it
was searched. A code searched at 27 C and 1.2 V fails at 85 C and 1.08 V and at
-20 C and 1.32 V, so the search must be repeated at the operating temperature
and supply until a loop holds the gain.

The receive benches run the same two searches, each within one transient that
pauses after every period to set the next code. A search that ends on code 0
or 31 (TRIM) or 0 or 63 (GAIN) fails the figures of a receive bench, and the
frequency figure of the trim bench.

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
and TRIM 31 at a 10 ps step, from the schematic (signoff sim of that
configuration) and from the extracted layout (its signoff run in the whole
`.ci/run` of 2026-12-25).

| Corner | Schematic, MHz | Extracted, MHz |
|---|---|---|
| tt | 999.6 to 867.9 | 973.9 to 858.9 |
| ss_hot | 954.8 to 828.2 | 931.8 to 820.3 |
| ss_cold | 955.3 to 828.7 | 932.6 to 820.9 |
| ff_cold | 1051.0 to 913.5 | 1022.0 to 903.3 |

The extraction adds 1.07 pF of wiring capacitance in all, of which 50 fF lies
across the tank and 110 to 130 fF from each tank node to VSS, and about 8 to
20 fF on each unit's inner nodes against 1 fF in the schematic. The four fixed
quarters are 28.27 um square, sized with this capacitance in place, and the
receiver's rows simulate the extracted core. Magic extracts each finger as a
device (142 MOS with the dummies), and `tools/merge_fingers.py` merges them back
into the schematic's 33 for simulation, keeping every capacitor.

The trim search on the extracted core chooses the codes below (trim bench in
the whole `.ci/run` of 2026-12-25, corners without mismatch samples). Its
frequencies are read at a 25 ps step, which lowers them by about 0.17%, and
are not corrected for it.

| Corner | TRIM | freq_error_pct |
|---|---|---|
| tt | 13 | 0.14 |
| ss_hot | 3 | 0.05 |
| ss_cold | 3 | 0.05 |
| ff_cold | 26 | 0.03 |

The tail mirror copies IQ into the pair's tail at 1 to 9 through a cascode
whose gate CASC is a PMOS diode in its own well, fed with 10 uA from PB. IQ
spans 2 IBIAS (the pedestal at GAIN 0) to 11 IBIAS (test mode at GAIN 63),
17 to 131 uA over temperature. The table gives the least saturation margin
(Vds - Vdsat) of each mirror device over that span at each corner's supply,
from operating points of the schematic core alone with IQ forced, and the
highest IQ node voltage.

| Corner | XM3, mV | XM4, mV | XM5, mV | XM6, mV | XM7, mV | XM8, mV | CASC, V | IQ node, V |
|---|---|---|---|---|---|---|---|---|
| ss_cold | 15 | -33 | 199 | -33 | 196 | 456 | 0.69 | 0.54 |
| ss_hot | -123 | -109 | 116 | -111 | 60 | 418 | 0.75 | 0.61 |
| tt | -100 | -45 | 304 | -38 | 288 | 398 | 0.69 | 0.51 |
| ff_cold | -81 | -14 | 491 | 0 | 509 | 366 | 0.62 | 0.44 |

XM3 is least saturated at the pedestal and XM4 and XM6 at the top of test
mode. A fixed CASC cannot hold both with 50 mV at 85 C, because the IQ node at
the pedestal must then exceed both saturation voltages plus 100 mV plus the
rise of VGS3 over the span, about 0.51 V, where XM4 gives 0.37 V.

The series resistance of the drawn routing, estimated from its squares and vias
with the kit's typical sheet and via values, is about 0.05 ohm a side from the
port to the pair and the bank, about 1 ohm in each drain of the pair, and about
4.1 ohm for each bank unit's inner nodes (0.26 ohm for the 16-unit section).
The extraction holds capacitance only, so these values are not yet in any
simulation.

## 7 Results

The table gives the main figures at each corner from the whole `.ci/run` of
2026-12-25, with every block simulated from its schematic and osc_core from
its merged extraction. The GAIN and TRIM codes are those that the benches'
own searches chose.

| Figure | tt | ss_hot | ss_cold | ff_cold | Bench |
|---|---|---|---|---|---|
| errors at -75 dBm, 12 periods | 0 | 0 | 0 | 0 | rx75 |
| GAIN code | 37 | 37 | 19 | 37 | rx75 |
| noise figure, dB | 7.18 | 8.03 | 6.97 | 6.42 | rx75 |
| compression at -75 dBm, dB | 0.62 | 0.75 | 0.63 | 0.65 | rx75 |
| ripple shift, dB | 0.38 | 0.30 | 0.49 | 0.20 | rx75 |
| 20 MHz rejection, dB | 19.0 | 28.2 | 28.5 | 15.7 | select |
| test-to-receive offset, % | -0.19 | -0.09 | -0.13 | -0.28 | select |
| residue, uV | 0.00045 | 0.0013 | 0.0011 | 0.0003 | residue |
| TRIM code | 13 | 3 | 3 | 26 | trim |
| free-running error, %, read at a 25 ps step (about 0.17% low), not corrected | 0.14 | 0.05 | 0.05 | 0.03 | trim |
| test-mode start-up, ns | 205 | 215 | 194 | 189 | trim |
| count error, counts | 0.03 | 0.35 | 0.86 | 0.65 | trim |
| port leakage, dBm | -56.9 | -56.7 | -57.9 | -57.3 | trim |
| threshold, mV of tank | 5.38 | 4.79 | 4.47 | 5.79 | envdet |
| held difference, % of threshold | 5.6 | 2.7 | 9.9 | 4.6 | envdet |
| G'(t1) at GAIN 32, kS/s | 23.5 | 21.1 | 18.7 | 39.4 | quench |
| t1 at GAIN 32, ns | 56.6 | 89.7 | 70.8 | 34.0 | quench |
| delivered tail error, % | 19.4 | 15.6 | 34.9 | 25.0 | quench_dc |

At tt the receiver draws 1.42 mA and makes no error at -82 dBm (rx82). At -85
dBm it passed the 12 periods of the rx85 run with about 1 dB of margin over the
-86 dBm search tone, and it fails in another noise draw. In the three mismatch
samples at tt the GAIN search chose 41, 43 and 41, and sample 3 made one error
in 12 periods at -75 dBm.

## 8 Open items

The delivered quench tail misses its accuracy, supply and headroom budgets,
the quench has 92 MOS devices against 45, G'(t1) is 39 kS/s at ff_cold, the
core's mirror lacks 50 mV of margin at 85 C, and one mismatch sample errs once
at -75 dBm. The model, the counter's bench and its flow are not built yet.
Every open item and its reason is listed in `signoff/pending`.
