# Pair reference moved with COMMON

The IQ side of the steering pair was first 240 um by 1 um. Its gate
capacitance, about 2 pF, tied LEVEL to COMMON, while LEVEL was held only by
a 5 uA diode and 0.15 pF. When the window opened, COMMON rose by some
0.28 V and LEVEL followed from 0.60 V to 0.75 V at tt, which took COMMON to
1.06 V and the tail device out of saturation at the top of the window
(waveforms of the quench bench at tt, schematic).

The IQ side is now 120 um by 0.5 um, a quarter of the gate area, its diode
runs at 10 uA, and LEVEL carries 1.4 pF to VDD. LEVEL now moves by about
35 mV at the window's start and is back within 10 mV by t1.
