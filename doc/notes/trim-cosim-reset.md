# Counter read zero after the trim search

The trim bench printed count 0 and DONE low at the typical corner, so its
frequency, count and start-up figures read as failures (99, 99 and 9999 ns),
although the tank ran at 914.3 MHz and DIVOUT toggled from 37 ns. The search
reruns the deck with reset between its transients. The counter's Icarus
image under d_cosim does not start again after a reset, so in the last run
its outputs stayed at their power-on value. A two-run deck with the counter
alone shows the same, 915 counts in the first run and 0 after the reset.

The fix is to run the search and the counted run as two ngspice runs, with
the chosen code passed from one to the other, which makes trim a command
bench. It is not built yet, so the trim rows stay open.
