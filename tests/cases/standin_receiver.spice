* ==============================================================================
* standin_receiver.spice    Behavioural stand-in for testing bench scripts
* ==============================================================================

* This is test fixture, not a circuit of the IP. It has the top cell's ports
* and gives answers that the bench scripts must find: the tank rings at
* 960 MHz less 3 MHz a TRIM step, so the TRIM search must return 15; DOUT in
* a search is high from GAIN 20, so the GAIN search must return 20; in
* reception DOUT repeats the OOK envelope 325 ns late, so no bit is in error;
* and the supply ripple raises the tank by 10%, a shift of 0.83 dB.
* standin_tank = 0 stops the tank and standin_swap = 1 inverts DOUT.

.param standin_tank = 1
.param standin_swap = 0

.subckt gunquench RFIN TANKP TANKN QCLK IBIAS TRIM0 TRIM1 TRIM2 TRIM3 TRIM4
+ GAIN0 GAIN1 GAIN2 GAIN3 GAIN4 TEST DOUT DIVOUT VDD VSS

BTRIM  TRIMCODE VSS V=(v(TRIM0)+2*v(TRIM1)+4*v(TRIM2)+8*v(TRIM3)+16*v(TRIM4))/vdd
BGAIN  GAINCODE VSS V=(v(GAIN0)+2*v(GAIN1)+4*v(GAIN2)+8*v(GAIN3)+16*v(GAIN4))/vdd
BTANK  TANKP TANKN V=standin_tank*0.01*(1+0.1*ripple)*sin(6.283185307*(960e6-3e6*v(TRIMCODE))*time)

* envelope 325 ns late through a matched line
BDRIVE DRIVE    VSS V=v(envelope)
RDRIVE DRIVE    LINEIN 50
TLINE  LINEIN   VSS LINEOUT VSS z0=50 td=325n
RLOAD  LINEOUT  VSS 50

BDOUT  DOUT     VSS V=v(VDD)*(ook*abs(standin_swap - 2*v(LINEOUT))
+                     + (1-ook)*(v(GAINCODE) > 19.5 ? 1 : 0))
RIN    RFIN     VSS 200
RDIV   DIVOUT   VSS 1meg
RBIAS  IBIAS    VSS 40k
RQCLK  QCLK     VSS 1meg
RTEST  TEST     VSS 1meg

* the benches set the slicer latch by .ic
XSLICER VSS standin_latch

.ends gunquench

.subckt standin_latch VSS
RHELD  HELD  VSS 1meg
RHELDB HELDB VSS 1meg
.ends standin_latch
