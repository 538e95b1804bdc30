# Block benches fixed the supply

The divider and envdet benches each set `.param vdd=1.2` of their own. A
deck parameter defined after the corner header replaces it, so every corner
of those benches ran at 1.2 V, and their figures at ss_hot, ss_cold and
ff_cold were taken at the wrong supply.

The line was removed, and both benches take vdd from the corner.
