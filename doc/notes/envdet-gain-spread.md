# envdet: RF gain spread between ss and ff

With rppd loads on both stages the RF gain to the detector gates was 7.0 at ff_cold and 11.8 at ss_cold (hand AC runs in build/work/envdet), because both stage gains follow the rppd corner (+10% at wcs, -10% at bcs). The detector is square-law, so the threshold goes as the inverse gain, and a close relative of that version read 4.7 mV at ss_cold and 7.5 mV at ff_cold (two-point estimates from hand transients).

Stage 2 now has PMOS loads whose gates sit at the output common mode through two 1 um averaging devices. Its gain is gm over the output capacitance, with no rppd in it, and stage 2 alone varies by 10% between ss_hot and ff_cold instead of 22%. The detector bias was also tried as (VDD - Vsg)/R, which takes the rppd out of the detector's scale, but at ff_cold and 1.32 V it pushed the detector into moderate inversion and widened the spread (4.5 to 9.5 mV against 5.6 to 9.6 mV), so the bias stays one NB unit.

The spread is not closed. The full bench reads 4.9 mV at ss_cold and 7.7 mV at ff_cold (signoff sim with build/work/envdet/envdetw.toml), and stage 1 with its rppd load still varies by about 28% between ss_hot and ff_cold.
