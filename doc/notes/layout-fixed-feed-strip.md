# Smaller fixed quarters parted their TopMetal1 feed strip

The two N quarters share one TopMetal1 feed strip, drawn as two rectangles of
the cap's width plus 0.7 um each side. With the quarters reduced from 28.45 um
to 28.27 um, the rectangles stopped 0.13 um apart, which DRC flagged as
TM1.b (1.64 um). Each rectangle now reaches half the pitch gap plus 0.05 um,
so they overlap for any quarter size.
