* ==============================================================================
* standin_detection.spice    Quench and slicer stand-ins for noise tests
* ==============================================================================

* This is a test fixture, not a circuit of the IP. With the front-end
* stand-ins it completes the real top cell, so the noise script runs on the
* receiver's own netlist. The quench sources no tail current, and the slicer
* has the latch nodes that the benches set by .ic.

.subckt quench QCLK TEST GAIN0 GAIN1 GAIN2 GAIN3 GAIN4 GAIN5 IQ BASE PEAK CLEAR
+ STROBE RESET NB PB VDD VSS
RQCLK  QCLK   VSS 1meg noisy=0
RBASE  BASE   VSS 1meg noisy=0
RPEAK  PEAK   VSS 1meg noisy=0
RCLEAR CLEAR  VSS 1meg noisy=0
RSTROB STROBE VSS 1meg noisy=0
RRESET RESET  VSS 1meg noisy=0
.ends quench

.subckt slicer PEAKP PEAKN BASEP BASEN STROBE DOUT PB VDD VSS
RDOUT  DOUT   VSS 1meg noisy=0
RHELD  HELD   VSS 1meg noisy=0
RHELDB HELDB  VSS 1meg noisy=0
.ends slicer
