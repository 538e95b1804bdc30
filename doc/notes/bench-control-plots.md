# Bench scripts lost their values between analyses

The quench and search scripts printed empty figures. A vector made with let
after an analysis belongs to that analysis's plot, and the next analysis makes
a new current plot, so the value disappeared. A failed meas also leaves an
older vector of the same name in place.

Every value that a script keeps across analyses is now declared in the
constant plot before the first analysis, each meas writes a fresh temporary
that is set to a failing value first, and comparisons use lt, gt, le and ge.
