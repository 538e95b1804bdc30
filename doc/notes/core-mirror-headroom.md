# Core tail mirror left its input diode in triode

The cascode gate CASC came from a 1 um by 6 um NMOS diode at 2.5 uA, about
0.52 V at ss_cold and 0.59 V at ss_hot. That left MID1 at 30 to 60 mV once IQ
passed the crossing, so XM4 ran in triode and the IQ node climbed to 0.96 V in
test mode at GAIN 63. The quench bench measured XM4 at -166 to -460 mV in test
mode at ss_cold, and the quench's own steering device XM17 lost its headroom
(-128 mV) because of the high IQ node (quench_dc, ss_cold, extracted core).

The mirror devices were kept, and the headroom was worked in operating points
of the core alone with IQ stepped from the pedestal at GAIN 0 (2 IBIAS, 17 uA
at -20 C) to test mode at GAIN 63 (11 IBIAS, 131 uA at 85 C). The conditions
are that MID1 stays above the saturation voltage of XM4 and IQ stays above
MID1 by that of XM3. PSP gives a saturation voltage of about 4.5 UT at the
lowest currents (about 0.10 V at -20 C and 0.14 V at 85 C).

Attempt 1: XM8 as an NMOS diode from CASC to IQ, fed with 0.4 uA, so that CASC
follows IQ. At DC the worst margin rose to -26 mV at ss_hot. Over a quench
period it failed, because CASC can rise only at 0.4 uA into its gate load: the
IQ node reached 1.36 V at 85 C before CASC caught up. It was dropped.

Attempt 2: a fixed CASC from a 0.6 um by 1.5 um NMOS diode at 10 uA (XM7 four
PB units). The worst margins over the range were -87 mV at ss_cold and
-121 mV at ss_hot. The cold end wants a CASC near 0.72 V and the hot end near
0.75 V, but an NMOS diode at that level rises by about 110 mV over the span.

Attempt 3, kept: the same 10 uA into a 2.2 um by 1 um PMOS diode in its own
well, tied to CASC. It gives 0.69 V at -20 C and 0.75 V at 85 C, and the worst
margins became -33 mV at ss_cold and -123 mV at ss_hot. The IQ node now peaks
at 0.54 V (ss_cold) and 0.61 V (ss_hot), against 0.87 and 0.86 V before. In
the quench bench's test-mode cases XM4 reads 30, -17 and -59 mV at GAIN 0, 32
and 63 at ss_cold and -7, -66 and -123 mV at ss_hot, and XM17 keeps at least
63 mV (quench_dc, extracted core).

No fixed CASC meets 50 mV at 85 C over this current range. The sum of the two
conditions needs VGS4 at the pedestal to exceed both saturation voltages plus
100 mV plus the rise of VGS3 over the range, about 0.51 V, while XM4 gives
0.37 V there. A mirror that meets it needs a cascode gate that follows the
current fast, or a narrower current range at the core's input.
