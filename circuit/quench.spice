* ==============================================================================
* quench.spice    Triangle quench, GAIN-coded tail and detector phases
* ==============================================================================

.subckt quench QCLK TEST GAIN0 GAIN1 GAIN2 GAIN3 GAIN4 GAIN5 IQ BASE PEAK
+ CLEAR STROBE RESET NB PB VDD VSS

* ------------------------------------------------------------------------------
* Tail reference, 101 fixed units and GAIN adds 0 to 63
* ------------------------------------------------------------------------------

* four bias units, 10 uA at 27 C, so one code unit is meant as 10/101 uA
XM1  REFER   NB      VSS     VSS  sg13_lv_nmos w=4u    l=2u    ng=4  as=1.06p  ad=0.76p  ps=8.12u   pd=5.52u

* Code units are 1 um by 80 um, about 1/100 of the fixed part at tt, each bit
* behind its own pin. The long units follow the bias unit only to some 15%
* over the corners.
XM2  SOURCE0 NB      VSS     VSS  sg13_lv_nmos w=1u    l=80u   ng=1  as=0.34p  ad=0.34p  ps=2.68u   pd=2.68u
XM3  REFER   GAIN0   SOURCE0 VSS  sg13_lv_nmos w=1u    l=0.13u ng=1  as=0.34p  ad=0.34p  ps=2.68u   pd=2.68u
XM4  SOURCE1 NB      VSS     VSS  sg13_lv_nmos w=2u    l=80u   ng=2  as=0.53p  ad=0.38p  ps=4.06u   pd=2.76u
XM5  REFER   GAIN1   SOURCE1 VSS  sg13_lv_nmos w=1u    l=0.13u ng=1  as=0.34p  ad=0.34p  ps=2.68u   pd=2.68u
XM6  SOURCE2 NB      VSS     VSS  sg13_lv_nmos w=4u    l=80u   ng=4  as=1.06p  ad=0.76p  ps=8.12u   pd=5.52u
XM7  REFER   GAIN2   SOURCE2 VSS  sg13_lv_nmos w=1u    l=0.13u ng=1  as=0.34p  ad=0.34p  ps=2.68u   pd=2.68u
XM8  SOURCE3 NB      VSS     VSS  sg13_lv_nmos w=8u    l=80u   ng=8  as=1.9p   ad=1.52p  ps=15.2u   pd=11.04u
XM9  REFER   GAIN3   SOURCE3 VSS  sg13_lv_nmos w=1u    l=0.13u ng=1  as=0.34p  ad=0.34p  ps=2.68u   pd=2.68u
XM10 SOURCE4 NB      VSS     VSS  sg13_lv_nmos w=16u   l=80u   ng=16 as=3.6p   ad=3.04p  ps=29.4u   pd=22.08u
XM11 REFER   GAIN4   SOURCE4 VSS  sg13_lv_nmos w=1u    l=0.13u ng=1  as=0.34p  ad=0.34p  ps=2.68u   pd=2.68u
XM12 SOURCE5 NB      VSS     VSS  sg13_lv_nmos w=32u   l=80u   ng=32 as=7.0p   ad=6.08p  ps=57.8u   pd=44.16u
XM13 REFER   GAIN5   SOURCE5 VSS  sg13_lv_nmos w=1u    l=0.13u ng=1  as=0.34p  ad=0.34p  ps=2.68u   pd=2.68u

* the tail's own diode, 3.3 uA a finger at code 32
XM14 REFER   REFER   VDD     VDD  sg13_lv_pmos w=32u   l=1u    ng=4  as=7.36p  ad=6.56p  ps=47.68u  pd=39.28u
XCR1 REFER   VDD     cap_cmim w=10u l=10u

* ------------------------------------------------------------------------------
* Output branch into the core's tail diode
* ------------------------------------------------------------------------------

* pedestal, 8 fingers, into IQ from the QCLK edge until RESET
* RESET dumps it, so the tank decays on the core's whole G0 between windows
* and leaves no residue after a carrier that stays on past the strobe.
XM15 PEDESTAL REFER  VDD     VDD  sg13_lv_pmos w=64u   l=1u    ng=8  as=14.1p  ad=12.8p  ps=92.7u   pd=83.2u
XM39 IQ      RESET   PEDESTAL VDD sg13_lv_pmos w=40u   l=0.13u ng=8  as=8.6p   ad=7.6p   ps=56.2u   pd=49.6u
XM40 PEDESTAL RESET  VSS     VSS  sg13_lv_nmos w=2u    l=0.13u ng=1  as=0.68p  ad=0.68p  ps=4.68u   pd=4.68u

* steered tail, 19 fingers
XM16 COMMON  REFER   VDD     VDD  sg13_lv_pmos w=152u  l=1u    ng=19 as=32.0p  ad=30.4p  ps=208u    pd=197.6u
XCW1 COMMON  VSS     cparasitic c=10f

* The IQ side is wide, for a low saturation voltage with the whole tail. Both
* wells sit on COMMON, which lifts the ramp's range clear of the sink at
* 1.08 V.
XM17 IQ      LEVEL   COMMON  COMMON sg13_lv_pmos w=120u  l=0.5u  ng=12 as=25.9p  ad=24.0p  ps=148.3u  pd=144u
XM18 VSS     RAMP    COMMON  COMMON sg13_lv_pmos w=60u   l=0.5u  ng=12 as=13.0p  ad=12.0p  ps=74.2u   pd=72.0u
XCW2 IQ      VSS     cparasitic c=5f

* ------------------------------------------------------------------------------
* Levels below VDD
* ------------------------------------------------------------------------------

* Every level is set by a 0.5 um by 0.5 um PMOS finger at a chosen current
* density, so the levels follow the pair's own gate voltage over the corners.

* pair reference, 3.3 uA a finger, about 0.25 V of tail drain voltage in test
* mode, with 1.4 pF against the swing of COMMON through the wide side's gate
XM19 LEVEL   LEVEL   VDD     VDD  sg13_lv_pmos w=1.5u  l=0.5u  ng=3  as=0.4p   ad=0.27p  ps=3.72u   pd=2.36u
XM20 LEVEL   NB      VSS     VSS  sg13_lv_nmos w=4u    l=2u    ng=4  as=1.06p  ad=0.76p  ps=8.12u   pd=5.52u
XCL1 LEVEL   VDD     cap_cmim w=30u l=30u

* start level, 6.8 uA in 0.5 um, about a seventh of the steered tail into IQ
XM21 BOTTOM  BOTTOM  VDD     VDD  sg13_lv_pmos w=0.55u l=0.5u  ng=1  as=0.19p  ad=0.19p  ps=1.79u   pd=1.79u
XM22 BOTTOM  NB      VSS     VSS  sg13_lv_nmos w=4u    l=2u    ng=4  as=1.06p  ad=0.76p  ps=8.12u   pd=5.52u

* 1.35 pF, so the lift's edge through the follower's gate moves the start
* level by tens of millivolts, not 0.3 V. It is taken to VDD, as the level
* is, because to VSS it stalled the time step at the first QCLK edge in test
* mode at ss_cold.
XCL2 BOTTOM  VDD     cap_cmim w=30u l=30u

* Between windows the sink holds the ramp near VSS, so the ramp side takes the
* whole steered tail. From the QCLK edge to the turnaround a follower lifts
* the ramp to the start level at once. It is sized against the diode above
* BOTTOM for 1 uA there, a tenth of the charge current, so the ramp leaves the
* start level at its own slope. Its drain is switched, not its gate, because
* the gate node is slow to recover.
XM23 CLAMP   PB      VDD     VDD  sg13_lv_pmos w=2u    l=2u    ng=1  as=0.68p  ad=0.68p  ps=4.68u   pd=4.68u
XM24 CLAMP   CLAMP   BOTTOM  VSS  sg13_lv_nmos w=40u   l=1u    ng=40 as=8.5p   ad=7.6p   ps=57.4u   pd=48.0u
XM25 LIFT    CLAMP   RAMP    VSS  sg13_lv_nmos w=16u   l=1u    ng=16 as=3.6p   ad=3.04p  ps=25.4u   pd=19.2u
XM35 LIFT    DISCHARGE VDD   VDD  sg13_lv_pmos w=4u    l=0.13u ng=2  as=1.06p  ad=0.76p  ps=8.12u   pd=5.52u

* ------------------------------------------------------------------------------
* Ramp
* ------------------------------------------------------------------------------

* 10 uA up while DISCHARGE is low, 10 uA down while it is high, so the ramp
* reaches VSS between windows at any corner
XM26 CHARGER PB      VDD     VDD  sg13_lv_pmos w=8u    l=2u    ng=4  as=2.12p  ad=1.52p  ps=14.12u  pd=9.52u
XM38 RAMP    DISCHARGE CHARGER VDD sg13_lv_pmos w=2u    l=0.13u ng=1  as=0.68p  ad=0.68p  ps=4.68u   pd=4.68u
XM27 SINK    NB      VSS     VSS  sg13_lv_nmos w=4u    l=2u    ng=4  as=1.06p  ad=0.76p  ps=8.12u   pd=5.52u
XM28 RAMP    DISCHARGE SINK  VSS  sg13_lv_nmos w=2u    l=0.13u ng=1  as=0.68p  ad=0.68p  ps=4.68u   pd=4.68u

* The sink alone leaves some 20 mV on the ramp by the next edge, so the ramp
* is shorted to VSS while QCLK is low, except in test mode.
XM36 RAMP    QCLKB   SHORT   VSS  sg13_lv_nmos w=2u    l=0.13u ng=1  as=0.68p  ad=0.68p  ps=4.68u   pd=4.68u
XM37 SHORT   DISCHARGE VSS   VSS  sg13_lv_nmos w=2u    l=0.13u ng=1  as=0.68p  ad=0.68p  ps=4.68u   pd=4.68u

* 4.4 pF in all, 2.2 mV/ns at tt
XCR2 RAMP    VDD     cap_cmim w=52u l=52u
XCW3 RAMP    VSS     cparasitic c=10f

* ------------------------------------------------------------------------------
* Level detectors
* ------------------------------------------------------------------------------

* A sense finger on the ramp against NB units. Each node is high while the
* ramp is below its level.

* turnaround, 2.6 uA in 0.5 um
XM29 TURN    RAMP    VDD     VDD  sg13_lv_pmos w=0.48u l=0.5u  ng=1  as=0.16p  ad=0.16p  ps=1.64u   pd=1.64u
XM30 TURN    NB      VSS     VSS  sg13_lv_nmos w=1u    l=2u    ng=1  as=0.34p  ad=0.34p  ps=2.68u   pd=2.68u

* LA, BASE end and PEAK start, 4.8 uA in 0.5 um
XM31 UNDER   RAMP    VDD     VDD  sg13_lv_pmos w=0.52u l=0.5u  ng=1  as=0.18p  ad=0.18p  ps=1.72u   pd=1.72u
XM32 UNDER   NB      VSS     VSS  sg13_lv_nmos w=2u    l=2u    ng=2  as=0.53p  ad=0.38p  ps=4.06u   pd=2.76u

* BASE start and PEAK end, 5.5 uA in 0.5 um. The level sits above the start
* level, so both windows open and close on the ramp's own slope through the
* same detectors, whatever the corner.
XM33 BACK    RAMP    VDD     VDD  sg13_lv_pmos w=0.91u l=0.5u  ng=1  as=0.31p  ad=0.31p  ps=2.52u   pd=2.52u
XM34 BACK    NB      VSS     VSS  sg13_lv_nmos w=4u    l=2u    ng=4  as=1.06p  ad=0.76p  ps=8.12u   pd=5.52u

* ------------------------------------------------------------------------------
* Phase logic
* ------------------------------------------------------------------------------

XI1  QCLK    QCLKB   VDD VSS quench_inv

* DOWN from the turnaround until QCLK falls. TEST holds DISCHARGE low, so the
* ramp charges to VDD and the whole tail goes into IQ.
XI3  TURN    DOWNB   DOWN    VDD VSS quench_nand
XI4  QCLK    DOWN    DOWNB   VDD VSS quench_nand
XI5  TEST    QCLK    DOWNB   DISCHARGE VDD VSS quench_aoi

* windows
XI6  UNDER   CLEAR   VDD VSS quench_drive
XI7  QCLKB   DOWN    CLEAR   BACK    BASE    VDD VSS quench_nor4
XI8  DOWNB   CLEAR   BACK    PEAK    VDD VSS quench_nor3

* STROBE some 2 ns after PEAK for 15 ns, then RESET
XI9  BACK    BACKB   VDD VSS quench_slow
XI10 BACKB   SPENT   VDD VSS quench_delay
XI11 DOWNB   BACKB   SPENT   STROBE  VDD VSS quench_nor3
XI12 DOWN    SPENT   FINISH  VDD VSS quench_late
XI13 TEST    QCLK    FINISH  RESET   VDD VSS quench_aoi

.ends quench

* ------------------------------------------------------------------------------
* Gates
* ------------------------------------------------------------------------------

.subckt quench_inv A Y VDD VSS
XMN Y A VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMP Y A VDD VDD sg13_lv_pmos w=1u   l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
.ends quench_inv

* CLEAR drives 30 fF
.subckt quench_drive A Y VDD VSS
XMN Y A VSS VSS sg13_lv_nmos w=1u   l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMP Y A VDD VDD sg13_lv_pmos w=2u   l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
.ends quench_drive

* weak pull-up, about 15 ns
.subckt quench_delay A Y VDD VSS
XMN Y A VSS VSS sg13_lv_nmos w=1u   l=0.13u ng=1 as=0.34p  ad=0.34p  ps=2.68u pd=2.68u
XMP Y A VDD VDD sg13_lv_pmos w=0.15u l=6u   ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
.ends quench_delay

* NAND with a weak pull-down, so RESET rises some 3 ns after STROBE falls
.subckt quench_late A B Y VDD VSS
XMNA Y   A MID VSS sg13_lv_nmos w=0.15u l=1u   ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMNB MID B VSS VSS sg13_lv_nmos w=0.15u l=1u   ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMPA Y   A VDD VDD sg13_lv_pmos w=1u    l=0.13u ng=1 as=0.34p  ad=0.34p  ps=2.68u pd=2.68u
XMPB Y   B VDD VDD sg13_lv_pmos w=1u    l=0.13u ng=1 as=0.34p  ad=0.34p  ps=2.68u pd=2.68u
.ends quench_late

* weak pull-down, so STROBE rises some 2 ns after PEAK falls
.subckt quench_slow A Y VDD VSS
XMN Y A VSS VSS sg13_lv_nmos w=0.15u l=0.25u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMP Y A VDD VDD sg13_lv_pmos w=1u    l=0.13u ng=1 as=0.34p  ad=0.34p  ps=2.68u pd=2.68u
.ends quench_slow

.subckt quench_nand A B Y VDD VSS
XMNA Y   A MID VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMNB MID B VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMPA Y   A VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMPB Y   B VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
.ends quench_nand

* BASE drives 30 fF
.subckt quench_nor4 A B C D Y VDD VSS
XMNA Y    A VSS  VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMNB Y    B VSS  VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMNC Y    C VSS  VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMND Y    D VSS  VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMPA MIDA A VDD  VDD sg13_lv_pmos w=6u l=0.13u ng=3 as=1.5p  ad=1.14p ps=12.0u pd=8.28u
XMPB MIDB B MIDA VDD sg13_lv_pmos w=6u l=0.13u ng=3 as=1.5p  ad=1.14p ps=12.0u pd=8.28u
XMPC MIDC C MIDB VDD sg13_lv_pmos w=6u l=0.13u ng=3 as=1.5p  ad=1.14p ps=12.0u pd=8.28u
XMPD Y    D MIDC VDD sg13_lv_pmos w=6u l=0.13u ng=3 as=1.5p  ad=1.14p ps=12.0u pd=8.28u
.ends quench_nor4

* PEAK and STROBE drive 30 fF
.subckt quench_nor3 A B C Y VDD VSS
XMNA Y    A VSS  VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMNB Y    B VSS  VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMNC Y    C VSS  VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMPA MIDA A VDD  VDD sg13_lv_pmos w=4u l=0.13u ng=2 as=1.06p ad=0.76p ps=8.12u pd=5.52u
XMPB MIDB B MIDA VDD sg13_lv_pmos w=4u l=0.13u ng=2 as=1.06p ad=0.76p ps=8.12u pd=5.52u
XMPC Y    C MIDB VDD sg13_lv_pmos w=4u l=0.13u ng=2 as=1.06p ad=0.76p ps=8.12u pd=5.52u
.ends quench_nor3

* not (T or (Q and F)), for RESET and DISCHARGE
.subckt quench_aoi T Q F Y VDD VSS
XMNT Y   T VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMNQ Y   Q MID VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMNF MID F VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMPT TOP T VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMPQ Y   Q TOP VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMPF Y   F TOP VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
.ends quench_aoi
