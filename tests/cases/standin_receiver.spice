* ==============================================================================
* standin_receiver.spice    Behavioural stand-in for testing bench scripts
* ==============================================================================

* This is a test fixture, not a circuit of the IP. It has the top cell's ports
* and gives answers that the bench scripts must find.
*   TRIM   the tank rings at standin_base (960 MHz) less 3 MHz a TRIM step in
*          test mode, so the TRIM search must return 15, and 0.2% higher in
*          reception
*   GAIN   DOUT in a search is high from GAIN 20 while the gated tone is on,
*          so the search returns 20; from standin_late on, the code must be
*          standin_rise higher, so the recovery check at the chosen code
*          fails and the search raises the code
*   OOK    DOUT repeats the OOK envelope 325 ns late, so no bit is in error,
*          and the tank falls to 0.1% while the carrier is off
*   ripple the supply ripple raises the tank by 10%, a shift of 0.83 dB
*   level  in reception the tank is 10 mV at -75 dBm and grows as the input
*          amplitude to the power 0.9, so a build-up 20 dB smaller reads
*          2.0 dB of compression
*   select a tone below 914 MHz gives standin_low of the on-channel envelope
*          and one above 916 MHz standin_high
*   TEST   stepped high (stepped = 1), the tank grows linearly over 200 ns, so
*          it is within 10% of its final amplitude 180 ns after the step;
*          DIVOUT toggles at half the tank frequency and 10 uA at that
*          frequency flows into RFIN
*   window with standin_window = 1 the tank's envelope follows a net
*          conductance G(t) = -G'(t - t1)(t2 - t)/(t2 - t1) with
*          G' = 20 kS/s, t1 = 100 ns and t2 = 220 ns after the QCLK edge at
*          20 ns, so A- = G'(t2 - t1)^2/6 = 48 pF
*   noise  while the bench's noise analysis feeds a tail current into IQ
*          (extra_ua above zero), the tank is the coil with 6 pF, a
*          noiseless negative conductance of 8.69 S for each ampere into IQ
*          and a noiseless 20 mS from RFIN, as in the front-end stand-in, so
*          the noise figure comes from the coil, the L-match and the 200 ohm
* standin_tank = 0 stops the tank and standin_swap = 1 inverts DOUT.

* the stand-in reads the bench's OOK envelope and carrier gate directly
.global envelope gate

.param standin_tank   = 1
.param standin_swap   = 0
.param standin_low    = 0.25
.param standin_high   = 0.1
.param standin_window = 0
.param standin_base   = 960e6
.param standin_late   = 1
.param standin_rise   = 1

.subckt gunquench RFIN TANKP TANKN QCLK IBIAS TRIM0 TRIM1 TRIM2 TRIM3 TRIM4
+ GAIN0 GAIN1 GAIN2 GAIN3 GAIN4 GAIN5 TEST DOUT DIVOUT VDD VSS

BTRIM  TRIMCODE VSS V=(v(TRIM0)+2*v(TRIM1)+4*v(TRIM2)+8*v(TRIM3)+16*v(TRIM4))/vdd
BGAIN  GAINCODE VSS V=(v(GAIN0)+2*v(GAIN1)+4*v(GAIN2)+8*v(GAIN3)+16*v(GAIN4)+32*v(GAIN5))/vdd
BFREQ  FREQ     VSS V=(standin_base-3e6*v(TRIMSLOW))*(v(TEST) > 0.5*v(VDD) ? 1 : 1.002)

* The code reaches the frequency through a 1 ns RC. Without it the chain of
* behavioural sources from the TRIM pins to the tank stalled the time step at
* the first QCLK edge of the counted run.
RTRIMS TRIMCODE TRIMSLOW 1k noisy=0
CTRIMS TRIMSLOW VSS      1p
BGROW  GROW     VSS V=stepped > 0.5 ? min(1, max(0, (time - test_at)/200e-9)) : 1
BCHAN  CHANNEL  VSS V=fin < 914e6 ? standin_low : (fin > 916e6 ? standin_high : 1)
BKEYED KEYED    VSS V=ook > 0.5 ? 0.001 + 0.999*v(envelope)
+                     : (gated > 0.5 ? 0.001 + 0.999*v(gate) : 1)
BLEVEL LEVEL    VSS V=v(TEST) > 0.5*v(VDD) ? 1 : pwr(10, 0.045*(dbm + 75))

* ln E of the window, zero at t1, with C from the ring frequency and 5 nH
BLOGE  LOGENV   VSS V=20e3*(2*3.141592654*v(FREQ))^2*5e-9/(2*120e-9)
+                     *(-(time^3 - 120e-9^3)/3 + 360e-9*(time^2 - 120e-9^2)/2
+                       - 120e-9*240e-9*(time - 120e-9))
BTANK  TANKP SERIES V=standin_tank*sin(6.283185307*v(FREQ)*time)
+                     *(standin_window > 0.5 ? 1e-6*exp(v(LOGENV))
+                       : 0.01*(1+0.1*ripple)*v(GROW)*v(CHANNEL)*v(KEYED)*v(LEVEL))

* envelope 325 ns late through a matched line
BDRIVE DRIVE    VSS V=ook > 0.5 ? v(envelope) : (gated > 0.5 ? v(gate) : 1)
RDRIVE DRIVE    LINEIN 50
TLINE  LINEIN   VSS LINEOUT VSS z0=50 td=325n
RLOAD  LINEOUT  VSS 50

BDOUT  DOUT     VSS V=v(VDD)*abs(standin_swap - 2*v(LINEOUT))
+                     *(ook > 0.5 ? 1 : (v(GAINCODE) > 19.5 + (time > standin_late ? standin_rise : 0) ? 1 : 0))
RTANK  SERIES   TANKN r={extra_ua > 0 ? 1e9 : 1e-3} noisy=0

* the small-signal tank of the noise analysis
VSENSE IQ       VSS 0
CTANK  TANKP    CBOTTOM 6p
RCTANK CBOTTOM  TANKN r={extra_ua > 0 ? 1e-3 : 1e9} noisy=0
BNEG   TANKN    TANKP I=8.69*i(VSENSE)*(v(TANKP) - v(TANKN))
BGM    TANKN    TANKP I=(extra_ua > 0 ? 20m : 0)*v(RFIN)

RIN    RFIN     VSS 200
BDIV   DIVOUT   VSS V=v(TEST) > 0.5*v(VDD) ? 0.5*v(VDD)*(1 + tanh(50*sin(3.141592654*v(FREQ)*time))) : 0
BLEAK  VSS      RFIN I=v(TEST) > 0.5*v(VDD) ? 10u*sin(6.283185307*v(FREQ)*time) : 0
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
