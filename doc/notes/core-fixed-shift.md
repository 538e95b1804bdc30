# Trim search chose code 2 at ss on the extracted core

With the fixed quarters at 28.45 um the search on the extracted core chose
TRIM 12 at tt, 2 at ss and 25 at ff_cold, and code 2 lies outside the 3 to 28
that the plan keeps for mismatch. The tank carried about one LSB too much
fixed capacitance at every corner.

The quarters are now 28.27 um, 61 fF less across the tank (1.1 LSB). The
search chooses 13 at tt, 3 at ss_hot and ss_cold, and 26 at ff_cold, with the
test-mode frequency within 0.13% of 915.0 MHz (trim, extracted core, no
mismatch samples). The core alone then rings at 903.2 MHz at TRIM 31 at
ff_cold against at most 905 MHz, and at 931.7 MHz at TRIM 0 at ss_hot against
at least 925 MHz (core_tuning, extracted). A shift of 1.5 LSB would have
failed the first of these.
