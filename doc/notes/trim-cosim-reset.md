# Counter read zero after the trim search

The trim bench printed count 0 and DONE low at the typical corner, although
the tank ran at 914.3 MHz and DIVOUT toggled from 37 ns, and ngspice warned
"mismatched XSPICE/co-simulator input counts: 4/0", which voids the run. The
search runs several transients before the counted one. The counter's Icarus
image under d_cosim works only in the first analysis of an ngspice process, so
in the last run the co-simulator saw no ports and its outputs stayed at their
power-on value. A deck with the counter alone shows the same: 915 counts in
its first transient and 0 in a second one, whether or not reset comes between.

The trim bench is now a command bench. The search runs in one ngspice
process, and the counted run, whose transient is the only analysis of its
process, in a second one, with the chosen code written into its deck. The
search also printed its test-mode frequency in hertz under a name in MHz,
which is mended.
