# Residue bench built up nothing at the ss corners

Once the residue bench failed a build-up under 5 mV, the whole sign-off run
read a failing residue at ss_hot and ss_cold, where the -50 dBm tone had built
up only 2.0 and 2.1 mV against 114 mV at tt. The bench held TRIM at 16, on the
view that the residue hardly depends on tuning. The ss corners need TRIM 1, so
at code 16 the tank sat some 5% below 915 MHz, and the Gaussian window took
the tone out before it could build up. The residue figures at those corners
had been met without a build-up to leave a residue.

The bench now runs the test-mode TRIM search first. At ss_hot it chose TRIM 1,
built up 57 mV and left 0.06 uV, in 239 CPU seconds against 78 without the
search.
