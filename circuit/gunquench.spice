* ==============================================================================
* gunquench.spice    Super-regenerative receiver top cell
* ==============================================================================

.subckt gunquench RFIN TANKP TANKN QCLK IBIAS TRIM0 TRIM1 TRIM2 TRIM3 TRIM4
+ GAIN0 GAIN1 GAIN2 GAIN3 GAIN4 GAIN5 TEST DOUT DIVOUT VDD VSS

* ------------------------------------------------------------------------------
* Bias
* ------------------------------------------------------------------------------

XBIAS    IBIAS PB VDD VSS bias

* ------------------------------------------------------------------------------
* Front end and oscillator
* ------------------------------------------------------------------------------

XLNA     RFIN COREP COREN PB VDD VSS lna
XOSC     COREP COREN IQ TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 PB VDD VSS osc_core
XQUENCH  QCLK TEST GAIN0 GAIN1 GAIN2 GAIN3 GAIN4 GAIN5 IQ BASE PEAK CLEAR
+        STROBE RESET IBIAS PB VDD VSS quench

* tank routing to the pads, 150 um of TopMetal2 a side
* 0.13 ohm from the drawn squares and vias, 15% of the coil's loss
XRW1     TANKP COREP Rparasitic r=0.13
XRW2     TANKN COREN Rparasitic r=0.13
XCW1     COREP VSS   cparasitic c=20f
XCW2     COREN VSS   cparasitic c=20f
XCW3     IQ    VSS   cparasitic c=10f

* ------------------------------------------------------------------------------
* Detection
* ------------------------------------------------------------------------------

XENVDET  COREP COREN BASE PEAK CLEAR RESET BASEP BASEN PEAKP PEAKN IBIAS PB
+        VDD VSS envdet
XSLICER  PEAKP PEAKN BASEP BASEN STROBE DOUT PB VDD VSS slicer
XCW4     STROBE VSS  cparasitic c=10f
XCW5     RESET  VSS  cparasitic c=10f
XCW6     PEAK   VSS  cparasitic c=10f
XCW7     BASE   VSS  cparasitic c=10f
XCW8     CLEAR  VSS  cparasitic c=10f

* ------------------------------------------------------------------------------
* Test output
* ------------------------------------------------------------------------------

XDIVIDER COREP COREN TEST DIVOUT IBIAS PB VDD VSS divider

.ends gunquench
