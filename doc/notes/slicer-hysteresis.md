# Slicer hysteresis of 45% from the switched tail

The first slicer switched its tail on with STROBE. The tail node and the pair's
sources were charged at every strobe, and the charge that reached the two
drains depended on the state of the hysteresis device, so the trip points with
DOUT low and high were 16 and 9 mV apart instead of the 10% set by the width
ratio (slicer bench, make crossings, 40 to 49% at the crossed corners, 45% at
tt).

The tail now runs all the time and the reset switches carry its current
between strobes. PMOS cascodes with their gates at VSS sit between the input
pair and the regeneration nodes, which keeps the regeneration swing off the
holds. The slicer bench gives a threshold of 19.9, 23.6, 16.5 and 17.1 mV and a
hysteresis of 10.3, 10.3, 10.1 and 10.9% at tt, ss_hot, ss_cold and ff_cold
(signoff sim, schematic).
