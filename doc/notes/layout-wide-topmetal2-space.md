# Wide TopMetal2 strips of the two tank nodes keep 5 um apart

The kit's recommended rule TM2.bR asks 5.0 um between TopMetal2 lines where
one is wider than 5 um and the two run side by side for more than 50 um. Above
the fixed caps, the TANKP strip to the pair's BR stack (10.7 um wide) and the
TANKN strip to its TR stack (11.5 um wide) run side by side for 70.5 um, and
the pair's own stacks are only 2.1 um apart. The TANKN strip's lower edge
therefore lies 5.1 um above the TANKP strip, and only a 7 um tab over the TR
stack comes down to the 2.1 um gap.

signoff's drc check does not flag a 2.1 um gap over such a run: it passed one
here. The spacing is held by the drawing, and was measured with a KLayout
space query of TopMetal2 (under 5 um, projection over 50 um), which finds
none. The wider gap leaves 49.8 fF across the tank in the extraction.
