* ==============================================================================
* quench.spice    Sloped quench, plateau code and phase logic
* ==============================================================================

.subckt quench QCLK TEST GAIN0 GAIN1 GAIN2 GAIN3 GAIN4 IQ STROBE RESET DETON
+ NB PB VDD VSS

* ------------------------------------------------------------------------------
* Ramp
* ------------------------------------------------------------------------------

* 5 uA into 0.6 pF, 8 mV/ns
XM1  CHARGE  PB      VDD     VDD sg13_lv_pmos w=4u   l=2u    ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
XM2  RAMP    CHARGEB CHARGE  VDD sg13_lv_pmos w=1u   l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM3  RAMP    CHARGEB DRAIN   VSS sg13_lv_nmos w=1u   l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM4  DRAIN   NB      VSS     VSS sg13_lv_nmos w=2u   l=2u    ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u
XC1  RAMP    VSS     cap_cmim w=20u l=20u
XCW1 RAMP    VSS     cparasitic c=5f

* ------------------------------------------------------------------------------
* Clamps, symmetric about the steering level MID
* ------------------------------------------------------------------------------

* Each replica carries the ramp current, so a clamp holds the ramp at TOP or
* BOTTOM whatever the device corner.
XM5  TOP     PB      VDD     VDD sg13_lv_pmos w=8u   l=2u    ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u
XM6  CLAMPT  CLAMPT  TOP     VDD sg13_lv_pmos w=4u   l=0.5u  ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XM7  CLAMPT  NB      VSS     VSS sg13_lv_nmos w=2u   l=2u    ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u
XR1  TOP     MID     VSS rppd w=0.5u l=58u
XR2  MID     LEVEL   VSS rppd w=0.5u l=46u
XR3  LEVEL   BOTTOM  VSS rppd w=0.5u l=12u
XM8  CLAMPB  PB      VDD     VDD sg13_lv_pmos w=4u   l=2u    ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
XM9  CLAMPB  CLAMPB  BOTTOM  VSS sg13_lv_nmos w=4u   l=0.5u  ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XM10 BOTTOM  BOTTOM  VSS     VSS sg13_lv_nmos w=2u   l=1u    ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XC2  MID     VSS     cap_cmim w=10u l=10u

* clamp devices, replicas of M6 and M9
XM11 VSS     CLAMPT  RAMP    VDD sg13_lv_pmos w=4u   l=0.5u  ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XM12 VDD     CLAMPB  RAMP    VSS sg13_lv_nmos w=4u   l=0.5u  ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* ------------------------------------------------------------------------------
* Steering pair and plateau code
* ------------------------------------------------------------------------------

* weak inversion at 25 uA a side
XM13 STEER   RAMP    COMMON  VSS sg13_lv_nmos w=40u  l=0.5u  ng=8 as=9.1p ad=7.6p ps=53.64u pd=43.04u
XM14 VDD     MID     COMMON  VSS sg13_lv_nmos w=40u  l=0.5u  ng=8 as=9.1p ad=7.6p ps=53.64u pd=43.04u
XCW2 COMMON  VSS     cparasitic c=3f

* 184 fingers fixed, GAIN adds 1 to 31 (0.5% of the plateau each)
* every finger 0.4 um wide, so the code steps are exact ratios
XM15 COMMON  NB      VSS     VSS sg13_lv_nmos w=73.6u l=11.5u ng=184 as=14.1p ad=13.98p ps=144.9u pd=143.5u
XM16 COMMON  GAIN0   SWITCH0 VSS sg13_lv_nmos w=1u   l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM17 SWITCH0 NB      VSS     VSS sg13_lv_nmos w=0.4u l=11.5u  ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u
XM18 COMMON  GAIN1   SWITCH1 VSS sg13_lv_nmos w=1u   l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM19 SWITCH1 NB      VSS     VSS sg13_lv_nmos w=0.8u l=11.5u  ng=2 as=0.272p ad=0.152p ps=2.96u pd=1.56u
XM20 COMMON  GAIN2   SWITCH2 VSS sg13_lv_nmos w=1u   l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM21 SWITCH2 NB      VSS     VSS sg13_lv_nmos w=1.6u l=11.5u  ng=4 as=0.424p ad=0.304p ps=4.52u pd=3.12u
XM22 COMMON  GAIN3   SWITCH3 VSS sg13_lv_nmos w=1u   l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM23 SWITCH3 NB      VSS     VSS sg13_lv_nmos w=3.2u l=11.5u  ng=8 as=0.728p ad=0.608p ps=7.64u pd=6.24u
XM24 COMMON  GAIN4   SWITCH4 VSS sg13_lv_nmos w=1u   l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM25 SWITCH4 NB      VSS     VSS sg13_lv_nmos w=6.4u l=11.5u  ng=16 as=1.336p ad=1.216p ps=13.88u pd=12.48u

* ------------------------------------------------------------------------------
* Output mirror to the oscillator tail, cascoded against supply ripple
* ------------------------------------------------------------------------------

* wide-swing cascodes on both sides hold the two drains equal
XM26 UPPER   STEER   VDD     VDD sg13_lv_pmos w=20u  l=1u    ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u
XM39 STEER   PCASC   UPPER   VDD sg13_lv_pmos w=20u  l=0.5u  ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u
XM27 OUTPUT  STEER   VDD     VDD sg13_lv_pmos w=20u  l=1u    ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u
XM28 IQ      PCASC   OUTPUT  VDD sg13_lv_pmos w=20u  l=0.5u  ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u
XCW3 STEER   VDD     cparasitic c=3f
XCW4 IQ      VSS     cparasitic c=5f

* cascode gate one long diode below VDD
XM29 PCASC   PCASC   VDD     VDD sg13_lv_pmos w=1u   l=2u    ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM30 PCASC   NB      VSS     VSS sg13_lv_nmos w=1u   l=2u    ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XC3  VDD     PCASC   cap_cmim w=10u l=10u

* test mode adds 15 uA, 30% of the plateau, whatever the GAIN code
XM31 STEER   TEST    EXTRA   VSS sg13_lv_nmos w=1u   l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM32 EXTRA   NB      VSS     VSS sg13_lv_nmos w=6u   l=2u    ng=6 as=1.44p ad=1.14p ps=10.88u pd=8.28u

* ------------------------------------------------------------------------------
* Ramp comparator for the strobe
* ------------------------------------------------------------------------------

* COMPARE is high while RAMP is above LEVEL, 30 mV over the bottom clamp
XM33 SENSE   RAMP    TAILC   VSS sg13_lv_nmos w=4u   l=0.5u  ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XM34 COMPARE LEVEL   TAILC   VSS sg13_lv_nmos w=4u   l=0.5u  ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XM35 SENSE   SENSE   VDD     VDD sg13_lv_pmos w=2u   l=0.5u  ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM36 COMPARE SENSE   VDD     VDD sg13_lv_pmos w=2u   l=0.5u  ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM37 TAILC   NB      VSS     VSS sg13_lv_nmos w=2u   l=2u    ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u

* ------------------------------------------------------------------------------
* Phase logic
* ------------------------------------------------------------------------------

XI1  COMPARE ABOVEB  VDD VSS quench_inv
XI2  ABOVEB  ABOVE   VDD VSS quench_inv
XI3  QCLK    TEST    CHARGEB VDD VSS quench_nor
XI4  QCLK    ABOVE   STROBE  VDD VSS quench_nor
XI5  TEST    TESTB   VDD VSS quench_inv
XI6  STROBE  TESTB   DETON   VDD VSS quench_nand

* RESET follows STROBE by about 40 ns and ends with it
XR4  STROBE  SLOW    VSS rppd w=0.5u l=200u
XC4  SLOW    VSS     cap_cmim w=14u l=14u
XI7  SLOW    SLOWB   VDD VSS quench_inv
XI8  SLOWB   LATE    VDD VSS quench_inv
XI9  STROBE  LATE    RESETB  VDD VSS quench_nand
XI10 RESETB  RESET   VDD VSS quench_inv

.ends quench

* ------------------------------------------------------------------------------
* Gates
* ------------------------------------------------------------------------------

.subckt quench_inv A Y VDD VSS
XMN Y A VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMP Y A VDD VDD sg13_lv_pmos w=1u   l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
.ends quench_inv

.subckt quench_nor A B Y VDD VSS
XMNA Y   A VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMNB Y   B VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMPA MID A VDD VDD sg13_lv_pmos w=2u   l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMPB Y   B MID VDD sg13_lv_pmos w=2u   l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
.ends quench_nor

.subckt quench_nand A B Y VDD VSS
XMNA Y   A MID VSS sg13_lv_nmos w=1u   l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMNB MID B VSS VSS sg13_lv_nmos w=1u   l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMPA Y   A VDD VDD sg13_lv_pmos w=1u   l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMPB Y   B VDD VDD sg13_lv_pmos w=1u   l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
.ends quench_nand
