# Counter never left reset in co-simulation

The first co-simulation read COUNT 0 and DONE 0. RST_N started low at time 0,
so the asynchronous reset saw no falling edge, and no QCLK edge came while it
was low. Every flop stayed unknown, which the bridge reads as 0.

The benches now pulse RST_N high, low and high again, so the reset has an
edge. The module itself is unchanged, because a reset from a real tester
always has one.
