# GAIN bits switched at the gate were slow

The first GAIN bits selected each output finger group by its gate, through an
NMOS pass device from the mirror node and a PMOS pull-up to VDD. The mirror
node sits about 0.42 V below VDD at tt, so the pass device had barely 0.4 V of
drive and a resistance of the order of 1 Mohm into the 70 fF of bit 5. The output
current's pole was 27 MHz against 85 MHz at the mirror node
(build/h-quench/dev/mirror_ac.sp on quench_v2s.spice, schematic).

The bit groups now share the mirror gate and are switched in their drains by
PMOS devices driven from inverted GAIN inputs, with widths in proportion to
the bit weight so every switch drops the same voltage. Together with 0.3 um
by 0.3 um output fingers, the output pole is now 132 MHz, equal to that of
the mirror node (mirror_acf.sp on the final circuit). Code 32 gives 5.65
times the ramp device's current for 133/24 fingers.
