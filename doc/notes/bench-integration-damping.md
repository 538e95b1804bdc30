# Gear integration and dense breakpoints damped the tank

The first receive runs used gear integration, and the noise came from a
trrandom source with a 25 ps step. Against trapezoidal integration the gear
run's build-up was 12.7 dB smaller, and even with trapezoidal integration the
quench figures showed about 50 uS of extra tank loss. Gear's numerical damping
acts like a conductance across the tank. Each trrandom step is a breakpoint,
and ngspice takes the step after a breakpoint as backward Euler, which damps
the tank again, while its short first steps tripled the run time.

The benches now use trapezoidal integration. The port noise is two seeded
trrandom sequences with a 5 ns step, in quadrature on 915 MHz, which gives
the same density around the carrier with one breakpoint every 5 ns.
