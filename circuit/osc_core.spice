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

* input side, 50 uA at the plateau of GAIN 16
XM3  IQ    CASC  MID1 VSS sg13_lv_nmos w=10u l=0.5u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u
XM4  MID1  IQ    VSS  VSS sg13_lv_nmos w=10u l=1u   ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u

* output side, 450 uA
XM5  TAIL  CASC  MID2 VSS sg13_lv_nmos w=90u l=0.5u ng=18 as=18.6p ad=17.1p ps=107.4u pd=96.84u
XM6  MID2  IQ    VSS  VSS sg13_lv_nmos w=90u l=1u   ng=18 as=18.6p ad=17.1p ps=107.4u pd=96.84u
XCW2 IQ    VSS   cparasitic c=5f
XCW3 MID2  VSS   cparasitic c=5f

* cascode gate, 2.5 uA into a long diode
XM7  CASC  PB    VDD  VDD sg13_lv_pmos w=2u  l=2u   ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM8  CASC  CASC  VSS  VSS sg13_lv_nmos w=1u  l=6u   ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XC1  CASC  VSS   cap_cmim w=10u l=10u

* ------------------------------------------------------------------------------
* Fixed tank capacitance
* ------------------------------------------------------------------------------

* four quarters for a common-centroid array
XC2  TANKP TANKN cap_cmim w=29.3u l=29.3u
XC3  TANKP TANKN cap_cmim w=29.3u l=29.3u
XC4  TANKN TANKP cap_cmim w=29.3u l=29.3u
XC5  TANKN TANKP cap_cmim w=29.3u l=29.3u

* ------------------------------------------------------------------------------
* Trim bank, binary sections of 42 fF differential
* ------------------------------------------------------------------------------

* A section is a cap_cmim on each tank node with a switch between them.
* Its inner nodes are pulled to VSS when selected and to VDD when not, so the
* off switch sees full reverse bias and little junction capacitance.
XB0 TANKP TANKN TRIM0 VDD VSS trim_section units=1
XB1 TANKP TANKN TRIM1 VDD VSS trim_section units=2
XB2 TANKP TANKN TRIM2 VDD VSS trim_section units=4
XB3 TANKP TANKN TRIM3 VDD VSS trim_section units=8
XB4 TANKP TANKN TRIM4 VDD VSS trim_section units=16

.ends osc_core

* ------------------------------------------------------------------------------
* Bank section of 1 to 16 units
* ------------------------------------------------------------------------------

.subckt trim_section TANKP TANKN SEL VDD VSS units=1

* 84 fF a side for each unit
XCP  TANKP SIDEP cap_cmim w=7.5u l={7.5u*units}
XCN  TANKN SIDEN cap_cmim w=7.5u l={7.5u*units}

* on-resistance 30 ohm a unit, section Q near 100
XMS  SIDEP SEL SIDEN VSS sg13_lv_nmos w={8u*units} l=0.13u ng={2*units} as={1.2p+1.52p*units} ad={1.52p*units} ps={8.6u+8.76u*units} pd={8.76u*units}

* inner-node bias, long so the tank sees no loss
XMDP SIDEP SEL VSS   VSS sg13_lv_nmos w=0.3u l=2u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMDN SIDEN SEL VSS   VSS sg13_lv_nmos w=0.3u l=2u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMUP SIDEP SEL VDD   VDD sg13_lv_pmos w=0.3u l=2u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMUN SIDEN SEL VDD   VDD sg13_lv_pmos w=0.3u l=2u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XCW1 SIDEP VSS cparasitic c={1f*units}
XCW2 SIDEN VSS cparasitic c={1f*units}

.ends trim_section
