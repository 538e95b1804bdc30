* ==============================================================================
* standin_frontend.spice    Noise-bench stand-ins with a known noise figure
* ==============================================================================

* This is a test fixture, not a circuit of the IP. The LNA is 200 ohm at RFIN
* and a noiseless transconductance of 20 mS into the tank, and the core is a
* noiseless negative conductance of 8.69 S for each ampere of tail current
* with 6 pF across the tank. The coil, the L-match and the 200 ohm are then
* the only noise, and the test computes the noise figure from them alone.

.param standin_tank_pf = 6

.subckt cparasitic PLUS MINUS c=1f
C1 PLUS MINUS {c}
.ends cparasitic

* wire loads are noiseless here, so the known figure leaves them out
.subckt Rparasitic PLUS MINUS r=1
R1 PLUS MINUS {r} noisy=0
.ends Rparasitic

.subckt bias IBIAS PB VDD VSS
RB IBIAS VSS 10k noisy=0
RP PB    VSS 10k noisy=0
.ends bias

.subckt lna RFIN TANKP TANKN PB VDD VSS
RIN RFIN  VSS   200
GM  TANKN TANKP RFIN VSS 20m
.ends lna

.subckt osc_core TANKP TANKN IQ TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 PB VDD VSS
VSENSE IQ    VSS 0
BNEG   TANKN TANKP I=8.69*i(VSENSE)*(v(TANKP) - v(TANKN))
CTANK  TANKP TANKN {standin_tank_pf*1p}
RTRIM0 TRIM0 VSS 1meg noisy=0
.ends osc_core

.subckt envdet TANKP TANKN BASE PEAK CLEAR RESET BASEP BASEN PEAKP PEAKN NB PB
+ VDD VSS
RPEAKP PEAKP VSS 1meg noisy=0
.ends envdet

.subckt divider TANKP TANKN TEST DIVOUT NB PB VDD VSS
RDIV DIVOUT VSS 1meg noisy=0
.ends divider
