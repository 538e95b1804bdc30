* ==============================================================================
* gunquench.spice    Super-regenerative receiver top cell
* ==============================================================================

.subckt gunquench RFIN TANKP TANKN QCLK IBIAS TRIM0 TRIM1 TRIM2 TRIM3 TRIM4
+ GAIN0 GAIN1 GAIN2 GAIN3 GAIN4 TEST DOUT DIVOUT VDD VSS

* ------------------------------------------------------------------------------
* Bias
* ------------------------------------------------------------------------------

XBIAS    IBIAS PB VDD VSS bias

* ------------------------------------------------------------------------------
* Front end and oscillator
* ------------------------------------------------------------------------------

XLNA     RFIN TANKP TANKN PB VDD VSS lna
XOSC     TANKP TANKN IQ TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 PB VDD VSS osc_core
XQUENCH  QCLK TEST GAIN0 GAIN1 GAIN2 GAIN3 GAIN4 IQ STROBE RESET DETON
+        IBIAS PB VDD VSS quench

* tank routing to the pads, 150 um a side
XCW1     TANKP VSS cparasitic c=20f
XCW2     TANKN VSS cparasitic c=20f
XCW3     IQ    VSS cparasitic c=10f

* ------------------------------------------------------------------------------
* Detection
* ------------------------------------------------------------------------------

XENVDET  TANKP TANKN DETON RESET ENVP ENVN IBIAS PB VDD VSS envdet
XSLICER  ENVP ENVN STROBE DOUT PB VDD VSS slicer
XCW4     STROBE VSS cparasitic c=10f
XCW5     RESET  VSS cparasitic c=10f
XCW6     DETON  VSS cparasitic c=10f

* ------------------------------------------------------------------------------
* Test output
* ------------------------------------------------------------------------------

XDIVIDER TANKP TANKN TEST DIVOUT IBIAS PB VDD VSS divider

.ends gunquench
