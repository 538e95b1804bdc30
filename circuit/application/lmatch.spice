* ==============================================================================
* lmatch.spice    Lumped 50 to 200 ohm L-match at 915 MHz
* ==============================================================================

* Series capacitor from the port, shunt inductor at RFIN, both of Q 20.
* The shunt inductor also returns the common-gate device's bias current.

.subckt lmatch PORT RFIN GND
C1 PORT   SERIES 2.0p
R1 SERIES RFIN   4.35
L1 RFIN   SHUNT  18n
R2 SHUNT  GND    5.17
.ends lmatch
