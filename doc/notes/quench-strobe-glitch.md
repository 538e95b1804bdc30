# STROBE pulsed when QCLK fell

STROBE was formed from DOWN, the level-2 detector and DONE. When QCLK fell,
DONE and DOWN were reset together, and DONE fell about one gate delay before
DOWNB rose. For that moment all three inputs were low, and STROBE rose to
0.40 V at 201 ns after the edge, a partial pulse that a fast slicer could
take as a second decision (build/h-quench/dev/wf_tt.raw, the quench bench
at tt rerun with waveforms before this change, schematic).

STROBE and the discharge switch are now gated by DETONB instead of DONE.
DETONB is high from the end of the window until the next rising edge of QCLK,
and it holds through the reset, because QCLKB rises before DONE falls.
