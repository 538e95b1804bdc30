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
.param gain     = 16
.param test     = 0
.param dbm      = -75
.param ook      = 1
.param noise    = 0
.param ripple   = 0
.param ripple_mv = 50
.param kick     = 0
.param nf_db    = 8.3
.param fin      = 915e6
.param ook_at   = 320n
.param ook_on   = 2u
.param ook_rate = 4u
.param stepped  = 0
.param test_at  = 20n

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

* The noise is band-pass, two seeded 5 ns sequences in quadrature on 915 MHz.
* A 25 ps random step would put a breakpoint every 25 ps, and each one drops
* the integration to a backward-Euler step, which damps the tank like 50 uS.
VNOISEI   NOISEI 0     trrandom(2 5n 0 {noise*sigma})
VNOISEQ   NOISEQ 0     trrandom(2 5n 0 {noise*sigma})
BCARRIER  EMF    0     V={amplitude*sin(6.283185307*fin*time)*(1-ook+ook*v(ENVELOPE))
+                         + v(NOISEI)*cos(6.283185307*915e6*time)
+                         + v(NOISEQ)*sin(6.283185307*915e6*time)}
RSOURCE   EMF    PORT  50
XMATCH    PORT   RFIN  0 lmatch

* ------------------------------------------------------------------------------
* Receiver, coil and codes
* ------------------------------------------------------------------------------

XCOIL    TANKP  TANKN  VDD coil
XDUT     RFIN TANKP TANKN QCLK IBIAS TRIM0 TRIM1 TRIM2 TRIM3 TRIM4
+        GAIN0 GAIN1 GAIN2 GAIN3 GAIN4 TEST DOUT DIVOUT VDD 0 gunquench

VTRIM0   TRIM0  0      {vdd*(floor(trim)    - 2*floor(trim/2))}
VTRIM1   TRIM1  0      {vdd*(floor(trim/2)  - 2*floor(trim/4))}
VTRIM2   TRIM2  0      {vdd*(floor(trim/4)  - 2*floor(trim/8))}
VTRIM3   TRIM3  0      {vdd*(floor(trim/8)  - 2*floor(trim/16))}
VTRIM4   TRIM4  0      {vdd*floor(trim/16)}
VGAIN0   GAIN0  0      {vdd*(floor(gain)    - 2*floor(gain/2))}
VGAIN1   GAIN1  0      {vdd*(floor(gain/2)  - 2*floor(gain/4))}
VGAIN2   GAIN2  0      {vdd*(floor(gain/4)  - 2*floor(gain/8))}
VGAIN3   GAIN3  0      {vdd*(floor(gain/8)  - 2*floor(gain/16))}
VGAIN4   GAIN4  0      {vdd*floor(gain/16)}
* TEST is either held or stepped high at test_at
VTEST    TEST   0      pulse({vdd*test*(1-stepped)} {vdd*test} {test_at} 1n 1n 1 2)

* DIVOUT drives the tester's input
CDIVOUT  DIVOUT 0      50f

* The slicer latch starts with DOUT low, and a test-mode search starts the tank
* with a differential kick.
.ic v(xdut.xslicer.heldb)={vdd} v(xdut.xslicer.held)=0
.ic v(tankp)={vdd+kick} v(tankn)={vdd-kick}
