* ==============================================================================
* standin_quench.spice    Quench stand-in with a known conductance window
* ==============================================================================

* This is a test fixture, not a circuit of the IP. With the front-end
* stand-ins, whose core gives 8.69 S of negative conductance for each ampere
* into IQ, it sets the tank's net conductance to a known triangle in every
* 400 ns period from the QCLK edge at 20 ns: standin_rest falling at
* standin_slope for standin_turn, then rising at the same slope. The test sets
* standin_loss to the coil's and the routing's loss at the ring frequency.
* The phase outputs are fixed pulses.

.param standin_loss  = 1.8e-3
.param standin_rest  = 1e-3
.param standin_slope = 20e3
.param standin_turn  = 90e-9

.subckt quench QCLK TEST GAIN0 GAIN1 GAIN2 GAIN3 GAIN4 GAIN5 IQ BASE PEAK CLEAR
+ STROBE RESET NB PB VDD VSS
BPHASE PHASE VSS V=time < 20e-9 ? 1 : time - 20e-9 - 400e-9*floor((time - 20e-9)/400e-9)
BNET   NET   VSS V=v(PHASE) > 2*standin_turn ? standin_rest
+                  : standin_rest - standin_slope*(standin_turn - abs(v(PHASE) - standin_turn))
BIQ    VDD   IQ    I=(standin_loss - v(NET))/8.69
VBASE  BASE   VSS pulse(0 1.2  20n 1n 1n  24n 400n)
VCLEAR CLEAR  VSS pulse(0 1.2  45n 1n 1n 104n 400n)
VPEAK  PEAK   VSS pulse(0 1.2 150n 1n 1n  24n 400n)
VSTROB STROBE VSS pulse(0 1.2 177n 1n 1n  14n 400n)
VRESET RESET  VSS pulse(0 1.2 195n 1n 1n 224n 400n)
.ends quench
