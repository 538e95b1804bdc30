* ==============================================================================
* receiver.spice    Receiver under test with its bench sources
* ==============================================================================

.include circuit/gunquench.spice
.include circuit/application/coil.spice
.include circuit/application/lmatch.spice

* ------------------------------------------------------------------------------
* Settings the control scripts change
* ------------------------------------------------------------------------------

.param trim     = 16
.param gain     = 32
.param test     = 0
.param dbm      = -75
.param ook      = 1
.param noise    = 0
.param ripple   = 0
.param ripple_mv = 50
.param kick     = 0
.param kick_at  = 0.5n
.param nf_db    = 8.3
.param fin      = 915e6
.param ook_at   = 320n
.param ook_on   = 2u
.param ook_rate = 4u
.param stepped  = 0
.param test_at  = 20n
.param test_fall = 1
.param gated    = 0
.param extra_ua = 0
.param probe    = 0

* EMF amplitude for the available power, and the deviation of each quadrature
* noise source for an EMF density of 4 kT0 50 F around 915 MHz. F is an
* estimate, the noise bench's figure at the typical corner (8.3 dB), because
* ngspice's devices make no noise in a transient.
.param amplitude = {2*sqrt(0.1*10**(dbm/10))}
.param sigma     = {sqrt(4*1.380649e-23*290*50*10**(nf_db/10)/5e-9)}

* ------------------------------------------------------------------------------
* Supply, 50 mV p-p 19 MHz square ripple with 1 ns edges
* ------------------------------------------------------------------------------

VSUPPLY  SUPPLY 0      {vdd}
VRIPPLE  VDD    SUPPLY pulse({-0.0005*ripple*ripple_mv} {0.0005*ripple*ripple_mv} 0 1n 1n {0.5/19e6-1n} {1/19e6})

* ------------------------------------------------------------------------------
* Quench clock, 2.5 MHz from 50 ohm, first rising edge at 20 ns
* ------------------------------------------------------------------------------

VCLOCK   CLOCK  0      pulse(0 {vdd} 20n 1n 1n 199n 400n)
RCLOCK   CLOCK  QCLK   50

* PTAT bias current, 10 uA at 27 C
BBIAS    0      IBIAS  I={10u*(temper+273.15)/300.15}

* ------------------------------------------------------------------------------
* RF source, 50 ohm
* ------------------------------------------------------------------------------

* OOK envelope, 250 kHz square with 1 ns edges, rising 300 ns into period 1
VENVELOPE ENVELOPE 0   pulse(0 1 {ook_at} 1n 1n {ook_on-1n} {ook_rate})

* A search gates a steady carrier from VGATE instead, which its control
* script alters between periods. The RC gives the gate a 1 ns edge.
VGATE     GATESET 0    dc 0
RGATE     GATESET GATE 1k
CGATE     GATE    0    1p

* The noise is band-pass, two seeded 5 ns sequences in quadrature on 915 MHz.
* A 25 ps random step would put a breakpoint every 25 ps, and each one drops
* the integration to a backward-Euler step, which damps the tank like 50 uS.
VNOISEI   NOISEI 0     trrandom(2 5n 0 {noise*sigma})
VNOISEQ   NOISEQ 0     trrandom(2 5n 0 {noise*sigma})
BCARRIER  EMF    0     V={amplitude*sin(6.283185307*fin*time)*(1-ook+ook*v(ENVELOPE))
+                         *(1-gated+gated*v(GATE))
+                         + v(NOISEI)*cos(6.283185307*915e6*time)
+                         + v(NOISEQ)*sin(6.283185307*915e6*time)}
VINPUT    EMF    SOURCE dc 0 ac {1-probe}
RSOURCE   SOURCE PORT  50 noisy=0
XMATCH    PORT   RFIN  0 lmatch

* ------------------------------------------------------------------------------
* Receiver, coil and codes
* ------------------------------------------------------------------------------

XCOIL    TANKP  TANKN  VDD coil
XDUT     RFIN TANKP TANKN QCLK IBIAS TRIM0 TRIM1 TRIM2 TRIM3 TRIM4
+        GAIN0 GAIN1 GAIN2 GAIN3 GAIN4 GAIN5 TEST DOUT DIVOUT VDD 0 gunquench

VTRIM0   TRIM0S 0      {vdd*(floor(trim)    - 2*floor(trim/2))}
VTRIM1   TRIM1S 0      {vdd*(floor(trim/2)  - 2*floor(trim/4))}
VTRIM2   TRIM2S 0      {vdd*(floor(trim/4)  - 2*floor(trim/8))}
VTRIM3   TRIM3S 0      {vdd*(floor(trim/8)  - 2*floor(trim/16))}
VTRIM4   TRIM4S 0      {vdd*floor(trim/16)}
VGAIN0   GAIN0S 0      {vdd*(floor(gain)    - 2*floor(gain/2))}
VGAIN1   GAIN1S 0      {vdd*(floor(gain/2)  - 2*floor(gain/4))}
VGAIN2   GAIN2S 0      {vdd*(floor(gain/4)  - 2*floor(gain/8))}
VGAIN3   GAIN3S 0      {vdd*(floor(gain/8)  - 2*floor(gain/16))}
VGAIN4   GAIN4S 0      {vdd*(floor(gain/16) - 2*floor(gain/32))}
VGAIN5   GAIN5S 0      {vdd*floor(gain/32)}
* TEST is either held or stepped high at test_at, and falls at test_fall
VTEST    TESTS  TESTFALL pulse({vdd*test*(1-stepped)} {vdd*test} {test_at} 1n 1n 1 2)
VTESTOFF TESTFALL 0    pulse(0 {-vdd*test} {test_fall} 1n 1n 1 2)

* The code pins are driven through 10 ohm. Ideal sources on them, with the
* coupling capacitance of the drawn core, stalled the time step at QCLK edges.
RTRIM0   TRIM0S TRIM0  10
RTRIM1   TRIM1S TRIM1  10
RTRIM2   TRIM2S TRIM2  10
RTRIM3   TRIM3S TRIM3  10
RTRIM4   TRIM4S TRIM4  10
RGAIN0   GAIN0S GAIN0  10
RGAIN1   GAIN1S GAIN1  10
RGAIN2   GAIN2S GAIN2  10
RGAIN3   GAIN3S GAIN3  10
RGAIN4   GAIN4S GAIN4  10
RGAIN5   GAIN5S GAIN5  10
RTEST    TESTS  TEST   10

* Tail current and admittance probe for the noise analysis, zero in transients
IEXTRA   VDD    xdut.iq dc {extra_ua*1e-6}
IPROBE   TANKN  TANKP  dc 0 ac {probe}

* DIVOUT drives the tester's input
CDIVOUT  DIVOUT 0      50f

* The slicer latch starts with DOUT low.
.ic v(xdut.xslicer.heldb)={vdd} v(xdut.xslicer.held)=0

* A test-mode search starts the tank with a 1 ns differential charge of
* 2 kick times the tank's 6.05 pF. Holding the tank nodes with .ic instead
* would erase the coil's unequal IR drops and kick every run.
IKICK    TANKN  TANKP  pulse(0 {12.1m*kick} {kick_at} 0.1n 0.1n 0.9n 1)
