# GAIN bits were not binary ratios of the fixed tail

The fixed part of the plateau tail was drawn as 8 fingers of 9.2 um and the
GAIN bits as single fingers of 0.4 um to 3.2 um, all 8 um long. Narrow-width
effects gave bit 4 (16 units) 7.1% of the fixed 184 units instead of 8.7%.

Every device of the plateau tail now uses 0.4 um fingers (184 for the fixed
part, 1 to 16 for the bits), so the code steps are finger counts, and bit 4
measures 8.7%.
