* ==============================================================================
* envdet.spice    915 MHz gain, square-law detector and four holds
* ==============================================================================

.subckt envdet TANKP TANKN BASE PEAK CLEAR RESET BASEP BASEN PEAKP PEAKN NB PB
+ VDD VSS

* ------------------------------------------------------------------------------
* Stage 1
* ------------------------------------------------------------------------------

* gates on the tank at its VDD bias, near weak inversion at 30 uA a side
XM1   OUT1N    TANKP    TAIL1    VSS  sg13_lv_nmos w=16u  l=0.13u ng=4  as=3.88p  ad=2.32p  ps=25.9u  pd=17.2u
XM2   OUT1P    TANKN    TAIL1    VSS  sg13_lv_nmos w=16u  l=0.13u ng=4  as=3.88p  ad=2.32p  ps=25.9u  pd=17.2u
* 7.9 kohm, 0.35 V drop at ss_hot, which leaves the pair 55 mV of margin
XR1   VDD      OUT1N    VSS      rppd w=0.5u l=15.2u
XR2   VDD      OUT1P    VSS      rppd w=0.5u l=15.2u
* 24 units, 68 uA at tt
XM3   TAIL1    NB       VSS      VSS  sg13_lv_nmos w=24u  l=2u    ng=12 as=4.26p  ad=3.48p  ps=32.3u  pd=27.5u
* 7 fF from each tank node to the far output cancels the pair's Cgd, which
* keeps the tank load at 25 to 27 fF a side
XCN1  TANKP    OUT1P    cap_cmim w=2.2u l=2.2u
XCN2  TANKN    OUT1N    cap_cmim w=2.2u l=2.2u
XCW1  OUT1P    VSS      cparasitic c=2f
XCW2  OUT1N    VSS      cparasitic c=2f

* ------------------------------------------------------------------------------
* Stage 2
* ------------------------------------------------------------------------------

* AC-coupled, so the stage 1 offset never unbalances this pair
XC1   OUT1P    IN2P     cap_cmim w=10u  l=10u
XC2   OUT1N    IN2N     cap_cmim w=10u  l=10u

* Short bias devices, a few ns against the coupling caps. Stage 1 carries the
* supply ripple at its common mode, and a slow gate bias passed it on to the
* tail, where the drain capacitance of XM10 turned it into output common mode.
XM4   IN2P     VSS      LEVEL    VDD  sg13_lv_pmos w=0.3u  l=0.3u ng=1  as=0.102p ad=0.102p ps=1.28u  pd=1.28u
XM5   IN2N     VSS      LEVEL    VDD  sg13_lv_pmos w=0.3u  l=0.3u ng=1  as=0.102p ad=0.102p ps=1.28u  pd=1.28u
XCW3  IN2P     VSS      cparasitic c=1f
XCW4  IN2N     VSS      cparasitic c=1f

* Gate level, one diode over 0.3 V, fed from VDD by a resistor
* A PB unit here needs 0.32 V at ss_hot, which the tail cannot spare. The
* level then moves with VDD, so 1.35 pF filters it.
XR9   VDD      LEVEL    VSS      rppd w=0.5u l=200u
XM7   LEVEL    LEVEL    LEVELLOW VSS  sg13_lv_nmos w=2u   l=0.13u ng=1  as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u
XR3   LEVELLOW VSS      VSS      rppd w=0.5u l=250u
XCL   LEVEL    VSS      cap_cmim w=30u  l=30u

XM8   OUT2N    IN2P     TAIL2    VSS  sg13_lv_nmos w=8u   l=0.13u ng=4  as=1.94p  ad=1.16p  ps=13.9u  pd=9.16u
XM9   OUT2P    IN2N     TAIL2    VSS  sg13_lv_nmos w=8u   l=0.13u ng=4  as=1.94p  ad=1.16p  ps=13.9u  pd=9.16u

* Tail, 42 units of its own reference, 114 uA at tt
* The reference runs at a quarter of the NB density, so the tail has 0.16 V
* of Vdsat at ss_hot against 0.23 V for an NB copy, and the stack fits in
* 1.08 V with 50 mV of margin on each device.
XM36  TAILREF  PB       VDD      VDD  sg13_lv_pmos w=2u   l=2u    ng=1  as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u
XM37  TAILREF  TAILREF  VSS      VSS  sg13_lv_nmos w=4u   l=2u    ng=1  as=1.36p  ad=1.36p  ps=8.68u  pd=8.68u
XM10  TAIL2    TAILREF  VSS      VSS  sg13_lv_nmos w=168u l=2u    ng=42 as=25.6p  ad=24.4p  ps=197u   pd=181u
XCT   TAILREF  VSS      cap_cmim w=10u  l=10u

* 12 fF, over the pair's Cgd, flattens the gain to 1 GHz
XCN3  IN2P     OUT2P    cap_cmim w=2.8u l=2.8u
XCN4  IN2N     OUT2N    cap_cmim w=2.8u l=2.8u

* PMOS loads whose gates sit at the output common mode
* The gain is then gm over the output capacitance, with no rppd in it. 5 um
* keeps that capacitance small, and the loads still drop only 0.63 V at
* ss_hot. The averaging devices settle the common mode within a nanosecond of
* a supply edge. Stronger ones load the outputs and lower the gain at ff_cold.
XM11  OUT2N    LOADGATE VDD      VDD  sg13_lv_pmos w=5u   l=0.13u ng=2  as=1.45p  ad=0.73p  ps=10.6u  pd=5.29u
XM12  OUT2P    LOADGATE VDD      VDD  sg13_lv_pmos w=5u   l=0.13u ng=2  as=1.45p  ad=0.73p  ps=10.6u  pd=5.29u
XM13  OUT2N    VSS      LOADGATE VDD  sg13_lv_pmos w=0.2u  l=0.7u ng=1  as=0.068p ad=0.068p ps=1.08u  pd=1.08u
XM14  OUT2P    VSS      LOADGATE VDD  sg13_lv_pmos w=0.2u  l=0.7u ng=1  as=0.068p ad=0.068p ps=1.08u  pd=1.08u
XCW5  OUT2P    VSS      cparasitic c=2f
XCW6  OUT2N    VSS      cparasitic c=2f

* ------------------------------------------------------------------------------
* Detector gates
* ------------------------------------------------------------------------------

* Every detector gate sits at BIASP, which tracks VDD, so the detector
* current carries no supply ripple. The replica gate takes its ripple from VDD
* through twice the coupling cap, for its two gates.
XC3   OUT2P    GATEP    cap_cmim w=7u   l=7u
XC4   OUT2N    GATEN    cap_cmim w=7u   l=7u
XC5   VDD      GATEREF  cap_cmim w=9.9u l=9.9u
XM15  GATEP    VDD      BIASP    VSS  sg13_lv_nmos w=0.15u l=2u  ng=1  as=0.051p ad=0.051p ps=0.98u  pd=0.98u
XM16  GATEN    VDD      BIASP    VSS  sg13_lv_nmos w=0.15u l=2u  ng=1  as=0.051p ad=0.051p ps=0.98u  pd=0.98u
* half the length for twice the capacitance
XM17  GATEREF  VDD      BIASP    VSS  sg13_lv_nmos w=0.15u l=1u  ng=1  as=0.051p ad=0.051p ps=0.98u  pd=0.98u
XCW7  GATEP    VSS      cparasitic c=1f
XCW8  GATEN    VSS      cparasitic c=1f
XCW9  GATEREF  VSS      cparasitic c=2f

* Reference, one NB unit into a copy of a detector device
XM18  BIASP    BIASP    VDD      VDD  sg13_lv_pmos w=4u   l=0.13u ng=1  as=1.36p  ad=1.36p  ps=8.68u  pd=8.68u
XM19  BIASP    NB       VSS      VSS  sg13_lv_nmos w=1u   l=2u    ng=1  as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u
XCB   VDD      BIASP    cap_cmim w=10u  l=10u

* ------------------------------------------------------------------------------
* Detectors
* ------------------------------------------------------------------------------

* Main and replica, each a pair in weak inversion at 2.5 uA a device. The
* summed current rises with the square of the RF on the main gates.
XM20  DETMAIN  GATEP    VDD      VDD  sg13_lv_pmos w=4u   l=0.13u ng=1  as=1.36p  ad=1.36p  ps=8.68u  pd=8.68u
XM21  DETMAIN  GATEN    VDD      VDD  sg13_lv_pmos w=4u   l=0.13u ng=1  as=1.36p  ad=1.36p  ps=8.68u  pd=8.68u
XM22  DETREF   GATEREF  VDD      VDD  sg13_lv_pmos w=4u   l=0.13u ng=1  as=1.36p  ad=1.36p  ps=8.68u  pd=8.68u
XM23  DETREF   GATEREF  VDD      VDD  sg13_lv_pmos w=4u   l=0.13u ng=1  as=1.36p  ad=1.36p  ps=8.68u  pd=8.68u

* 94 kohm over a diode, 0.47 V at tt
* The diode tracks the follower's Vgs, which keeps the holds near 0.35 V. It is
* 40 um wide for a low Vgs, so the detector keeps 21 mV of margin at ss_hot
* even at the detected peak of a build-up at threshold.
XR4   DETMAIN  FOOTMAIN VSS      rppd w=0.5u l=180u
XR5   DETREF   FOOTREF  VSS      rppd w=0.5u l=180u
XM24  FOOTMAIN FOOTMAIN VSS      VSS  sg13_lv_nmos w=40u  l=0.13u ng=10 as=8.8p   ad=5.8p   ps=57.9u  pd=41.6u
XM25  FOOTREF  FOOTREF  VSS      VSS  sg13_lv_nmos w=40u  l=0.13u ng=10 as=8.8p   ad=5.8p   ps=57.9u  pd=41.6u
* 0.22 pF, 21 ns with the load, which moves the detected peak into PEAK
XC6   DETMAIN  VSS      cap_cmim w=12u  l=12u
XC7   DETREF   VSS      cap_cmim w=12u  l=12u

* ------------------------------------------------------------------------------
* Followers and holds
* ------------------------------------------------------------------------------

* No sink, so each hold settles as UT ln(t) from its own reset. The main and
* replica holds of one window creep alike, and BASE and PEAK are equally long.
XM26  VDD      DETMAIN  MAIN     VSS  sg13_lv_nmos w=0.5u l=0.13u ng=1  as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u
XM27  VDD      DETREF   REPLICA  VSS  sg13_lv_nmos w=0.5u l=0.13u ng=1  as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u
XCW10 MAIN     VSS      cparasitic c=2f
XCW11 REPLICA  VSS      cparasitic c=2f

XM28  MAIN     BASE     BASEP    VSS  sg13_lv_nmos w=0.5u l=0.13u ng=1  as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u
XM29  REPLICA  BASE     BASEN    VSS  sg13_lv_nmos w=0.5u l=0.13u ng=1  as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u
XM30  MAIN     PEAK     PEAKP    VSS  sg13_lv_nmos w=0.5u l=0.13u ng=1  as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u
XM31  REPLICA  PEAK     PEAKN    VSS  sg13_lv_nmos w=0.5u l=0.13u ng=1  as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u

* 0.4 pF each. PEAKN carries 24 fF more, the slicer's extra gate width on
* PEAKP, because a hold with no sink creeps as UT ln(t/C) and an unequal
* load there reads as 3.5 mV of held difference.
XC8   BASEP    VSS      cap_cmim w=16.3u l=16.3u
XC9   BASEN    VSS      cap_cmim w=16.3u l=16.3u
XC10  PEAKP    VSS      cap_cmim w=16.3u l=16.3u
XC11  PEAKN    VSS      cap_cmim w=16.8u l=16.8u

XM32  BASEP    RESET    VSS      VSS  sg13_lv_nmos w=0.5u l=0.13u ng=1  as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u
XM33  BASEN    RESET    VSS      VSS  sg13_lv_nmos w=0.5u l=0.13u ng=1  as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u
XM34  PEAKP    CLEAR    VSS      VSS  sg13_lv_nmos w=0.5u l=0.13u ng=1  as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u
XM35  PEAKN    CLEAR    VSS      VSS  sg13_lv_nmos w=0.5u l=0.13u ng=1  as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u
XCW12 BASEP    VSS      cparasitic c=2f
XCW13 BASEN    VSS      cparasitic c=2f
XCW14 PEAKP    VSS      cparasitic c=2f
XCW15 PEAKN    VSS      cparasitic c=2f

.ends envdet
