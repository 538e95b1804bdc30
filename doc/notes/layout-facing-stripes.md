# Facing tank stripes added 26 fF across the tank

Every tile row had its N caps below and its P caps above, so across each row
boundary a TANKP stripe faced a TANKN stripe 2.25 um away on TopMetal2 for
110 um. Extraction gave 78 fF between TANKP and TANKN, which lowered f_high by
7 MHz at tt.

Odd tile rows are now drawn upside down. The caps that face each other across
a row boundary are then on the same tank node and share one stripe, and the
opposite nodes face each other only across a switch gap. TANKP to TANKN fell
to 51 fF. The units keep their places, so each section stays symmetric about
the array centre.
