* ==============================================================================
* osc_core.spice    Cross-coupled pair, trim bank and tail mirror
* ==============================================================================

.subckt osc_core TANKP TANKN IQ TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 PB VDD VSS

* ------------------------------------------------------------------------------
* Negative conductance
* ------------------------------------------------------------------------------

* gm/2 = 2.3 mS at 0.45 mA, near weak inversion so gm tracks the PTAT tail
* L = 0.2 um keeps the drain conductance low under supply ripple
XM1  TANKP TANKN TAIL VSS sg13_lv_nmos w=90u l=0.2u ng=18 as=18.6p ad=17.1p ps=107.4u pd=96.84u
XM2  TANKN TANKP TAIL VSS sg13_lv_nmos w=90u l=0.2u ng=18 as=18.6p ad=17.1p ps=107.4u pd=96.84u
XCW1 TAIL  VSS   cparasitic c=8f

* ------------------------------------------------------------------------------
* Tail mirror, 1 to 9, cascoded
* ------------------------------------------------------------------------------

* input side, 17 to 131 uA from the pedestal to the top of test mode
XM3  IQ    CASC  MID1 VSS sg13_lv_nmos w=10u l=0.5u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u
XM4  MID1  IQ    VSS  VSS sg13_lv_nmos w=10u l=1u   ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u

* output side, nine times the input
XM5  TAIL  CASC  MID2 VSS sg13_lv_nmos w=90u l=0.5u ng=18 as=18.6p ad=17.1p ps=107.4u pd=96.84u
XM6  MID2  IQ    VSS  VSS sg13_lv_nmos w=90u l=1u   ng=18 as=18.6p ad=17.1p ps=107.4u pd=96.84u
XCW2 IQ    VSS   cparasitic c=5f
XCW3 MID2  VSS   cparasitic c=5f

* Cascode gate, 10 uA into a PMOS diode in its own well tied to CASC. It
* gives 0.69 V at -20 C and 0.75 V at 85 C, which XM3 and XM4 need. An NMOS
* diode at that level rises about 110 mV over the same span. No fixed CASC
* holds both with 50 mV over the 5.5 to 1 range of IQ at 85 C.
XM7  CASC  PB    VDD  VDD  sg13_lv_pmos w=8u   l=2u   ng=4  as=2.12p  ad=1.52p  ps=14.12u  pd=9.52u
XM8  VSS   VSS   CASC CASC sg13_lv_pmos w=2.2u l=1u   ng=1  as=0.748p ad=0.748p ps=5.08u   pd=5.08u
XC1  CASC  VSS   cap_cmim w=10u l=10u

* ------------------------------------------------------------------------------
* Fixed tank capacitance
* ------------------------------------------------------------------------------

* Four quarters for a common-centroid array, sized on the extracted core so
* the search lands on code 3 at ss and 26 at ff_cold. Half an LSB less
* would lift the ff_cold ring at TRIM 31 above 905 MHz.
XC2  TANKP TANKN cap_cmim w=28.27u l=28.27u
XC3  TANKP TANKN cap_cmim w=28.27u l=28.27u
XC4  TANKN TANKP cap_cmim w=28.27u l=28.27u
XC5  TANKN TANKP cap_cmim w=28.27u l=28.27u

* ------------------------------------------------------------------------------
* Trim bank, 31 units of 55 fF differential
* ------------------------------------------------------------------------------

* One unit is 0.9% of the tank, so the LSB is 0.45% of frequency and the 31
* units are 28% of C. Every unit is its own instance so the drawn array can
* place the sections about a common centre.

XU0   TANKP  TANKN  SIDEP0 SIDEN0 trim_unit

XU1   TANKP  TANKN  SIDEP1 SIDEN1 trim_unit
XU2   TANKP  TANKN  SIDEP1 SIDEN1 trim_unit

XU3   TANKP  TANKN  SIDEP2 SIDEN2 trim_unit
XU4   TANKP  TANKN  SIDEP2 SIDEN2 trim_unit
XU5   TANKP  TANKN  SIDEP2 SIDEN2 trim_unit
XU6   TANKP  TANKN  SIDEP2 SIDEN2 trim_unit

XU7   TANKP  TANKN  SIDEP3 SIDEN3 trim_unit
XU8   TANKP  TANKN  SIDEP3 SIDEN3 trim_unit
XU9   TANKP  TANKN  SIDEP3 SIDEN3 trim_unit
XU10  TANKP  TANKN  SIDEP3 SIDEN3 trim_unit
XU11  TANKP  TANKN  SIDEP3 SIDEN3 trim_unit
XU12  TANKP  TANKN  SIDEP3 SIDEN3 trim_unit
XU13  TANKP  TANKN  SIDEP3 SIDEN3 trim_unit
XU14  TANKP  TANKN  SIDEP3 SIDEN3 trim_unit

XU15  TANKP  TANKN  SIDEP4 SIDEN4 trim_unit
XU16  TANKP  TANKN  SIDEP4 SIDEN4 trim_unit
XU17  TANKP  TANKN  SIDEP4 SIDEN4 trim_unit
XU18  TANKP  TANKN  SIDEP4 SIDEN4 trim_unit
XU19  TANKP  TANKN  SIDEP4 SIDEN4 trim_unit
XU20  TANKP  TANKN  SIDEP4 SIDEN4 trim_unit
XU21  TANKP  TANKN  SIDEP4 SIDEN4 trim_unit
XU22  TANKP  TANKN  SIDEP4 SIDEN4 trim_unit
XU23  TANKP  TANKN  SIDEP4 SIDEN4 trim_unit
XU24  TANKP  TANKN  SIDEP4 SIDEN4 trim_unit
XU25  TANKP  TANKN  SIDEP4 SIDEN4 trim_unit
XU26  TANKP  TANKN  SIDEP4 SIDEN4 trim_unit
XU27  TANKP  TANKN  SIDEP4 SIDEN4 trim_unit
XU28  TANKP  TANKN  SIDEP4 SIDEN4 trim_unit
XU29  TANKP  TANKN  SIDEP4 SIDEN4 trim_unit
XU30  TANKP  TANKN  SIDEP4 SIDEN4 trim_unit

* ------------------------------------------------------------------------------
* Section switches, 10 um a unit
* ------------------------------------------------------------------------------

* on-resistance about 30 ohm a unit, section Q near 100
* Inner nodes are pulled to VSS when selected and to VDD when not, so the off
* switch sees full reverse bias and little junction capacitance.

XMS0  SIDEP0 TRIM0 SIDEN0 VSS sg13_lv_nmos w=10u l=0.13u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u
XMDP0 SIDEP0 TRIM0 VSS     VSS sg13_lv_nmos w=0.3u l=2u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMDN0 SIDEN0 TRIM0 VSS     VSS sg13_lv_nmos w=0.3u l=2u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMUP0 SIDEP0 TRIM0 VDD     VDD sg13_lv_pmos w=0.3u l=2u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMUN0 SIDEN0 TRIM0 VDD     VDD sg13_lv_pmos w=0.3u l=2u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XCWP0 SIDEP0 VSS cparasitic c=1f
XCWN0 SIDEN0 VSS cparasitic c=1f

XMS1  SIDEP1 TRIM1 SIDEN1 VSS sg13_lv_nmos w=20u l=0.13u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u
XMDP1 SIDEP1 TRIM1 VSS     VSS sg13_lv_nmos w=0.3u l=2u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMDN1 SIDEN1 TRIM1 VSS     VSS sg13_lv_nmos w=0.3u l=2u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMUP1 SIDEP1 TRIM1 VDD     VDD sg13_lv_pmos w=0.3u l=2u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMUN1 SIDEN1 TRIM1 VDD     VDD sg13_lv_pmos w=0.3u l=2u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XCWP1 SIDEP1 VSS cparasitic c=2f
XCWN1 SIDEN1 VSS cparasitic c=2f

XMS2  SIDEP2 TRIM2 SIDEN2 VSS sg13_lv_nmos w=40u l=0.13u ng=8 as=9.1p ad=7.6p ps=53.64u pd=43.04u
XMDP2 SIDEP2 TRIM2 VSS     VSS sg13_lv_nmos w=0.3u l=2u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMDN2 SIDEN2 TRIM2 VSS     VSS sg13_lv_nmos w=0.3u l=2u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMUP2 SIDEP2 TRIM2 VDD     VDD sg13_lv_pmos w=0.3u l=2u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMUN2 SIDEN2 TRIM2 VDD     VDD sg13_lv_pmos w=0.3u l=2u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XCWP2 SIDEP2 VSS cparasitic c=4f
XCWN2 SIDEN2 VSS cparasitic c=4f

XMS3  SIDEP3 TRIM3 SIDEN3 VSS sg13_lv_nmos w=80u l=0.13u ng=16 as=16.7p ad=15.2p ps=96.68u pd=86.08u
XMDP3 SIDEP3 TRIM3 VSS     VSS sg13_lv_nmos w=0.3u l=2u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMDN3 SIDEN3 TRIM3 VSS     VSS sg13_lv_nmos w=0.3u l=2u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMUP3 SIDEP3 TRIM3 VDD     VDD sg13_lv_pmos w=0.3u l=2u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMUN3 SIDEN3 TRIM3 VDD     VDD sg13_lv_pmos w=0.3u l=2u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XCWP3 SIDEP3 VSS cparasitic c=8f
XCWN3 SIDEN3 VSS cparasitic c=8f

XMS4  SIDEP4 TRIM4 SIDEN4 VSS sg13_lv_nmos w=160u l=0.13u ng=32 as=31.9p ad=30.4p ps=182.8u pd=172.2u
XMDP4 SIDEP4 TRIM4 VSS     VSS sg13_lv_nmos w=0.3u l=2u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMDN4 SIDEN4 TRIM4 VSS     VSS sg13_lv_nmos w=0.3u l=2u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMUP4 SIDEP4 TRIM4 VDD     VDD sg13_lv_pmos w=0.3u l=2u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMUN4 SIDEN4 TRIM4 VDD     VDD sg13_lv_pmos w=0.3u l=2u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XCWP4 SIDEP4 VSS cparasitic c=16f
XCWN4 SIDEN4 VSS cparasitic c=16f

.ends osc_core

* ------------------------------------------------------------------------------
* Bank unit, 110 fF on each tank node
* ------------------------------------------------------------------------------

.subckt trim_unit TANKP TANKN SIDEP SIDEN
XCP TANKP SIDEP cap_cmim w=8.55u l=8.55u
XCN TANKN SIDEN cap_cmim w=8.55u l=8.55u
.ends trim_unit
