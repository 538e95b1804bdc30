# Bank of 0.45% steps loads the tank more at its chosen code

With the bank of 31 units of 55 fF (0.45% of frequency a code) the trim search
chose code 16 at tt, and the GAIN search 30 where the first bank gave 14 and 23.
The noise bench's crossing current (the tail that cancels the tank's loss) was
45.1 uA at code 14 with the first bank and 46.7 uA at code 16 with the new one
at tt, and 51.6 against 53.5 uA at ss_hot (codes 1 and 6), so the tank's loss
rose by 3.5 to 3.8% (signoff sim of the noise bench with fe_trim set, schematic).

The switched capacitance loses about (w C)^2 R in its switches, which grows as
the number of units on times the unit's capacitance squared times a unit's
on-resistance. The new unit has 31% more capacitance and 20% less switch
resistance, and the typical code has two more units on, so the bank's loss at
the chosen code is about 1.6 times the first bank's (about 38 against 24 uS).

On the first-cut quench, whose gain rests on a plateau only 6% above the loss,
that 3.5% costs 7 GAIN codes at tt, and at ss_hot it leaves the test-mode tail
(the plateau plus 15 uA) so close to the crossing that the oscillator is up only
after 2566 ns (1036 ns with the first bank), so trim_count reads 22 counts
there (whole sign-off run of 79d29ab). The fix is in the revised quench, whose
test mode holds the tail at 1.35 times the crossing current; wider switches
would also lower the loss, at the cost of off-state capacitance and so of range.
