# The detector's switching moved IBIAS

Once DETON went low between windows, as the detector's RF stage now
requires, the first envdet of this build kicked the IBIAS node by +27 mV
and PB by -20 mV at each rising edge of DETON, and by about -36 mV at its
falling edge. Both recovered over some 100 ns. Every ramp current and level
of the quench is a copy of IBIAS, so the start of the ramp ran 8% fast and
the slope at t1 - sigma read 1.13 of G'(t1), against 0.98 with envdet held
on (build/h-quench/dev/qb3_tt and qb3c_tt, tt, schematic).

A filter of 250 kohm and 4 pF was placed on PB and on IBIAS inside the
quench while envdet was being reworked. With the reworked envdet and no
filter, PB stays within 4 mV and IBIAS within 2.5 mV through a whole period,
the largest steps coming at the window's end after STROBE
(build/h-quench/final_quench_tt rerun with waveforms). The filtered PB sat
1.3 mV off in DC, so the filters were taken out again.
