# Quench DC bench reads the core mirror with no current

In the pedestal cases of bench/quench_dc.sp, QCLK is held low, so RESET passes
the pedestal to VSS and the steered tail goes to the ramp side. The current
into IQ is then about 50 pA, the IQ node sits at 10 to 30 mV, and XM3 and XM4
read -60 to -350 mV of margin whatever the sizes (quench_dc, ss_cold and
ss_hot, extracted core). These two entries set margin_mv in every run.

The core's margins at the pedestal must come from a case that passes the
pedestal current into IQ, as happens in a window. They were taken from
operating points of the core alone and from one quench period at GAIN 32.
The bench names the extracted devices by number, and the redrawn core moved
XM4 from X80 to X79, so the deck was updated to match.
