* ==============================================================================
* divider.spice    Test-mode tank divider by two, CMOS output
* ==============================================================================

.subckt divider TANKP TANKN TEST DIVOUT NB PB VDD VSS

* PB is left unused, because every tail hangs from NB through the clock diodes.

* ------------------------------------------------------------------------------
* Clock lines
* ------------------------------------------------------------------------------

* The tank drives the latch tail gates straight through the coupling caps. An
* NMOS pair on the tank sits with its drain one PMOS diode below VDD and its
* source one Vgs below VDD, so it has no headroom at 1.08 V.

* Diode feeds, two NB units each, 5 uA
XMR1  NRP   NB    VSS   VSS  sg13_lv_nmos w=2u    l=2u     ng=2  as=0.68p ad=0.38p ps=5.36u pd=2.76u
XMR2  NRN   NB    VSS   VSS  sg13_lv_nmos w=2u    l=2u     ng=2  as=0.68p ad=0.38p ps=5.36u pd=2.76u
* Enable switches, so every tail is off in standby
XMR3  CKP   TEST  NRP   VSS  sg13_lv_nmos w=0.5u  l=0.13u  ng=1  as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMR4  CKN   TEST  NRN   VSS  sg13_lv_nmos w=0.5u  l=0.13u  ng=1  as=0.17p ad=0.17p ps=1.68u pd=1.68u
* Clock diodes, short for a light clock line
XMD1  CKP   CKP   VDD   VDD  sg13_lv_pmos w=1u    l=0.13u  ng=1  as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMD2  CKN   CKN   VDD   VDD  sg13_lv_pmos w=1u    l=0.13u  ng=1  as=0.34p ad=0.34p ps=2.68u pd=2.68u
* Coupling, about 100 fF against 30 fF on the line
XCIP  TANKP CKP   cap_cmim w=8u l=8u
XCIN  TANKN CKN   cap_cmim w=8u l=8u
* Bottom plate and routing
XCW1  CKP   VSS   cparasitic c=3f
XCW2  CKN   VSS   cparasitic c=3f

* ------------------------------------------------------------------------------
* Latch A, transparent on CKP
* ------------------------------------------------------------------------------

* Tails, four diodes each, 20 uA
XMA1  SA    CKP   VDD   VDD  sg13_lv_pmos w=4u    l=0.13u  ng=4  as=1.06p ad=0.76p ps=8.12u pd=5.52u
XMA2  HA    CKN   VDD   VDD  sg13_lv_pmos w=4u    l=0.13u  ng=4  as=1.06p ad=0.76p ps=8.12u pd=5.52u
* Sample pair, inverts latch B
XMA3  AN    BN    SA    SA   sg13_lv_pmos w=8u    l=0.13u  ng=4  as=2.12p ad=1.52p ps=14.12u pd=9.52u
XMA4  AP    BP    SA    SA   sg13_lv_pmos w=8u    l=0.13u  ng=4  as=2.12p ad=1.52p ps=14.12u pd=9.52u
* Hold pair, 1.2 uA/um for a hold gain near 3
XMA5  AN    AP    HA    HA   sg13_lv_pmos w=8u    l=0.13u  ng=4  as=2.12p ad=1.52p ps=14.12u pd=9.52u
XMA6  AP    AN    HA    HA   sg13_lv_pmos w=8u    l=0.13u  ng=4  as=2.12p ad=1.52p ps=14.12u pd=9.52u
* Loads, 10.8 kohm, free-running near half of 960 MHz at tt
XRA1  AP    VSS   VSS   rppd w=0.5u l=20.5u
XRA2  AN    VSS   VSS   rppd w=0.5u l=20.5u
XCW3  AP    VSS   cparasitic c=2f
XCW4  AN    VSS   cparasitic c=2f

* ------------------------------------------------------------------------------
* Latch B, transparent on CKN
* ------------------------------------------------------------------------------

* Same sizes as latch A
XMB1  SB    CKN   VDD   VDD  sg13_lv_pmos w=4u    l=0.13u  ng=4  as=1.06p ad=0.76p ps=8.12u pd=5.52u
XMB2  HB    CKP   VDD   VDD  sg13_lv_pmos w=4u    l=0.13u  ng=4  as=1.06p ad=0.76p ps=8.12u pd=5.52u
XMB3  BN    AP    SB    SB   sg13_lv_pmos w=8u    l=0.13u  ng=4  as=2.12p ad=1.52p ps=14.12u pd=9.52u
XMB4  BP    AN    SB    SB   sg13_lv_pmos w=8u    l=0.13u  ng=4  as=2.12p ad=1.52p ps=14.12u pd=9.52u
XMB5  BN    BP    HB    HB   sg13_lv_pmos w=8u    l=0.13u  ng=4  as=2.12p ad=1.52p ps=14.12u pd=9.52u
XMB6  BP    BN    HB    HB   sg13_lv_pmos w=8u    l=0.13u  ng=4  as=2.12p ad=1.52p ps=14.12u pd=9.52u
XRB1  BP    VSS   VSS   rppd w=0.5u l=20.5u
XRB2  BN    VSS   VSS   rppd w=0.5u l=20.5u
XCW5  BP    VSS   cparasitic c=2f
XCW6  BN    VSS   cparasitic c=2f

* ------------------------------------------------------------------------------
* CML to CMOS converter
* ------------------------------------------------------------------------------

* Tail, four diodes, 20 uA. It rides on CKP, so it shares the tails' enable
* and its clock ripple only changes the slew of X.
XMCT  TC    CKP   VDD   VDD  sg13_lv_pmos w=4u    l=0.13u  ng=4  as=1.06p ad=0.76p ps=8.12u pd=5.52u
* Pair, light load on latch B
XMC1  PC    BP    TC    TC   sg13_lv_pmos w=4u    l=0.13u  ng=2  as=1.36p ad=0.76p ps=9.36u pd=4.76u
XMC2  X     BN    TC    TC   sg13_lv_pmos w=4u    l=0.13u  ng=2  as=1.36p ad=0.76p ps=9.36u pd=4.76u
* Mirror, wide for headroom under the pair
XMC3  PC    PC    VSS   VSS  sg13_lv_nmos w=2u    l=0.13u  ng=1  as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMC4  X     PC    VSS   VSS  sg13_lv_nmos w=2u    l=0.13u  ng=1  as=0.68p ad=0.68p ps=4.68u pd=4.68u
XCW7  X     VSS   cparasitic c=1f

* ------------------------------------------------------------------------------
* Output gate and driver
* ------------------------------------------------------------------------------

* X rises only to the converter's common source, about 0.75 V, so the NAND
* has strong NMOS for a threshold near 0.45 V. X floats in standby, which the
* NAND ignores while TEST is low.
XMG1  Z     X     VDD   VDD  sg13_lv_pmos w=1u    l=0.13u  ng=1  as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMG2  Z     TEST  VDD   VDD  sg13_lv_pmos w=1u    l=0.13u  ng=1  as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMG3  Z     X     NZ    VSS  sg13_lv_nmos w=2u    l=0.13u  ng=1  as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMG4  NZ    TEST  VSS   VSS  sg13_lv_nmos w=2u    l=0.13u  ng=1  as=0.68p ad=0.68p ps=4.68u pd=4.68u
XCW8  Z     VSS   cparasitic c=1f
* Driver, 50 fF in under 250 ps at ss
XMO1  DIVOUT Z    VDD   VDD  sg13_lv_pmos w=4u    l=0.13u  ng=2  as=1.36p ad=0.76p ps=9.36u pd=4.76u
XMO2  DIVOUT Z    VSS   VSS  sg13_lv_nmos w=2u    l=0.13u  ng=1  as=0.68p ad=0.68p ps=4.68u pd=4.68u

.ends divider
