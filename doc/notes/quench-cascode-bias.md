# Output cascode ran out of headroom at ss_hot

The output cascode and the mirror's own cascode took their gates from a
diode of W/L 0.25 fed by one NB unit. At ss_hot (1.08 V, 85 C) that bias sat
at 0.185 V, so the output cascode left saturation once the core's IQ node
passed about 0.6 V. The IQ node stalled at 0.59 V and the tail just short of
the crossing, so the quench bench found no negative conductance at GAIN 32
(build/h-quench/dev/qbv13_ss_hot, schematic). With the bias below, the IQ
node peaks at 0.68 V there.

Both cascode biases now use W/L 0.5, 0.33 V at ss_hot and 0.52 V at tt. The
output fingers keep about 0.15 V across them at tt, which is enough for their
weak inversion, and the IQ node can reach about 0.75 V at ss_hot.
