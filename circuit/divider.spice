* ==============================================================================
* divider.spice    Test-mode tank divider by two, CMOS output
* ==============================================================================

* The input is AC-coupled and its gates sit at VSS, so a PMOS buffer is used.
* Its second stage works into diodes that the latch tails mirror, which keeps
* the latch stack at two devices and gives headroom at 1.08 V.
* Free-running, the latch loop runs near 470 MHz (945 MHz at the input, tt),
* so small tank swings injection-lock it across the band.
* PB is not used inside, because every tail hangs from NB or from PBL.

.subckt divider TANKP TANKN TEST DIVOUT NB PB VDD VSS

* ------------------------------------------------------------------------------
* Local PMOS reference
* ------------------------------------------------------------------------------

* Four NB units, 10 uA
XMR1  NREF  NB    VSS   VSS  sg13_lv_nmos w=4u   l=2u    ng=4  as=1.06p ad=0.76p ps=8.12u pd=5.52u
* Enable switch
XMR2  PBL   TEST  NREF  VSS  sg13_lv_nmos w=1u   l=0.13u ng=1  as=0.34p ad=0.34p ps=2.68u pd=2.68u
* Local diode, 2.5 uA/um
XMR3  PBL   PBL   VDD   VDD  sg13_lv_pmos w=4u   l=0.5u  ng=2  as=1.36p ad=0.76p ps=9.36u pd=4.76u
* Tails off in standby
XMR4  PBL   TEST  VDD   VDD  sg13_lv_pmos w=0.5u l=0.13u ng=1  as=0.17p ad=0.17p ps=1.68u pd=1.68u
* Bias line to both tails
XCW1  PBL   VSS   cparasitic c=5f

* ------------------------------------------------------------------------------
* Input coupling
* ------------------------------------------------------------------------------

* Series coupling, 60 fF against about 20 fF at the gate, keeps the tank load
* small. The gate sits at VSS, far from the tank's DC level at VDD.
XCIP  TANKP G1P   cap_cmim w=6.3u l=6.3u
XCIN  TANKN G1N   cap_cmim w=6.3u l=6.3u
* Gate bias at VSS, 20 kohm
XRIP  G1P   VSS   VSS   rppd w=0.5u l=38u
XRIN  G1N   VSS   VSS   rppd w=0.5u l=38u
* Bottom plate and routing
XCW2  G1P   VSS   cparasitic c=3f
XCW3  G1N   VSS   cparasitic c=3f

* ------------------------------------------------------------------------------
* Input buffer, stage 1
* ------------------------------------------------------------------------------

* Tail, six diodes, 60 uA
XM1T  T1    PBL   VDD   VDD  sg13_lv_pmos w=24u  l=0.5u  ng=12 as=5.16p ad=4.56p ps=33.16u pd=28.56u
* Pair at 2 uA/um, gm/Id near 17
XM11  O1P   G1P   T1    T1   sg13_lv_pmos w=16u  l=0.13u ng=8  as=3.64p ad=3.04p ps=23.64u pd=19.04u
XM12  O1N   G1N   T1    T1   sg13_lv_pmos w=16u  l=0.13u ng=8  as=3.64p ad=3.04p ps=23.64u pd=19.04u
* Loads, 5.8 kohm, output common mode 0.17 V
XR11  O1P   VSS   VSS   rppd w=1u l=22u
XR12  O1N   VSS   VSS   rppd w=1u l=22u
XCW4  O1P   VSS   cparasitic c=2f
XCW5  O1N   VSS   cparasitic c=2f

* ------------------------------------------------------------------------------
* Input buffer, stage 2 into clock diodes
* ------------------------------------------------------------------------------

* Tail, two diodes, 20 uA
XM2T  T2    PBL   VDD   VDD  sg13_lv_pmos w=8u   l=0.5u  ng=4  as=2.12p ad=1.52p ps=14.12u pd=9.52u
* Pair at 1 uA/um, gm/Id near 20
XM21  CKN   O1P   T2    T2   sg13_lv_pmos w=10u  l=0.13u ng=4  as=2.65p ad=1.9p ps=17.12u pd=11.52u
XM22  CKP   O1N   T2    T2   sg13_lv_pmos w=10u  l=0.13u ng=4  as=2.65p ad=1.9p ps=17.12u pd=11.52u
* Clock diodes, three fingers
XMD1  CKP   CKP   VSS   VSS  sg13_lv_nmos w=3u   l=0.26u ng=3  as=0.72p ad=0.72p ps=5.44u pd=5.44u
XMD2  CKN   CKN   VSS   VSS  sg13_lv_nmos w=3u   l=0.26u ng=3  as=0.72p ad=0.72p ps=5.44u pd=5.44u
* Clock lines to both latches
XCW6  CKP   VSS   cparasitic c=3f
XCW7  CKN   VSS   cparasitic c=3f

* ------------------------------------------------------------------------------
* Latch A, transparent on CKP
* ------------------------------------------------------------------------------

* Tails, five fingers against three, 33 uA
XMA1  SA    CKP   VSS   VSS  sg13_lv_nmos w=5u   l=0.26u ng=5  as=1.1p ad=1.1p ps=8.2u pd=8.2u
XMA2  HA    CKN   VSS   VSS  sg13_lv_nmos w=5u   l=0.26u ng=5  as=1.1p ad=1.1p ps=8.2u pd=8.2u
* Sample pair, inverts latch B
XMA3  AN    BN    SA    VSS  sg13_lv_nmos w=10u  l=0.13u ng=4  as=2.65p ad=1.9p ps=17.12u pd=11.52u
XMA4  AP    BP    SA    VSS  sg13_lv_nmos w=10u  l=0.13u ng=4  as=2.65p ad=1.9p ps=17.12u pd=11.52u
* Hold pair, loop gain above 2
XMA5  AN    AP    HA    VSS  sg13_lv_nmos w=10u  l=0.13u ng=4  as=2.65p ad=1.9p ps=17.12u pd=11.52u
XMA6  AP    AN    HA    VSS  sg13_lv_nmos w=10u  l=0.13u ng=4  as=2.65p ad=1.9p ps=17.12u pd=11.52u
* Loads, 9.5 kohm, 0.3 V swing
XRA1  VDD   AP    VSS   rppd w=0.5u l=18u
XRA2  VDD   AN    VSS   rppd w=0.5u l=18u
XCW8  AP    VSS   cparasitic c=2f
XCW9  AN    VSS   cparasitic c=2f

* ------------------------------------------------------------------------------
* Latch B, transparent on CKN
* ------------------------------------------------------------------------------

* Same sizes as latch A
XMB1  SB    CKN   VSS   VSS  sg13_lv_nmos w=5u   l=0.26u ng=5  as=1.1p ad=1.1p ps=8.2u pd=8.2u
XMB2  HB    CKP   VSS   VSS  sg13_lv_nmos w=5u   l=0.26u ng=5  as=1.1p ad=1.1p ps=8.2u pd=8.2u
XMB3  BN    AP    SB    VSS  sg13_lv_nmos w=10u  l=0.13u ng=4  as=2.65p ad=1.9p ps=17.12u pd=11.52u
XMB4  BP    AN    SB    VSS  sg13_lv_nmos w=10u  l=0.13u ng=4  as=2.65p ad=1.9p ps=17.12u pd=11.52u
XMB5  BN    BP    HB    VSS  sg13_lv_nmos w=10u  l=0.13u ng=4  as=2.65p ad=1.9p ps=17.12u pd=11.52u
XMB6  BP    BN    HB    VSS  sg13_lv_nmos w=10u  l=0.13u ng=4  as=2.65p ad=1.9p ps=17.12u pd=11.52u
XRB1  VDD   BP    VSS   rppd w=0.5u l=18u
XRB2  VDD   BN    VSS   rppd w=0.5u l=18u
XCW10 BP    VSS   cparasitic c=2f
XCW11 BN    VSS   cparasitic c=2f

* ------------------------------------------------------------------------------
* CML to CMOS converter
* ------------------------------------------------------------------------------

* Tail, eight NB units, 20 uA
XMCT  NC0   NB    VSS   VSS  sg13_lv_nmos w=8u   l=2u    ng=8  as=1.82p ad=1.52p ps=13.64u pd=11.04u
* Enable switch
XMCS  NCT   TEST  NC0   VSS  sg13_lv_nmos w=1u   l=0.13u ng=1  as=0.34p ad=0.34p ps=2.68u pd=2.68u
* Pair, light load on latch B
XMC1  PC1   BP    NCT   VSS  sg13_lv_nmos w=2u   l=0.13u ng=2  as=0.68p ad=0.38p ps=5.36u pd=2.76u
XMC2  PC2   BN    NCT   VSS  sg13_lv_nmos w=2u   l=0.13u ng=2  as=0.68p ad=0.38p ps=5.36u pd=2.76u
XMC3  PC1   PC1   VDD   VDD  sg13_lv_pmos w=2u   l=0.13u ng=2  as=0.68p ad=0.38p ps=5.36u pd=2.76u
XMC4  PC2   PC2   VDD   VDD  sg13_lv_pmos w=2u   l=0.13u ng=2  as=0.68p ad=0.38p ps=5.36u pd=2.76u
* Output mirrors at twice the diodes, for rail-to-rail swing at X
XMC5  X     PC2   VDD   VDD  sg13_lv_pmos w=4u   l=0.13u ng=2  as=1.36p ad=0.76p ps=9.36u pd=4.76u
XMC6  NC3   PC1   VDD   VDD  sg13_lv_pmos w=4u   l=0.13u ng=2  as=1.36p ad=0.76p ps=9.36u pd=4.76u
XMC7  NC3   NC3   VSS   VSS  sg13_lv_nmos w=1u   l=0.13u ng=1  as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMC8  X     NC3   VSS   VSS  sg13_lv_nmos w=1u   l=0.13u ng=1  as=0.34p ad=0.34p ps=2.68u pd=2.68u
* X is held high in standby, so DIVOUT gives no edge when TEST rises.
XMC9  X     TEST  VDD   VDD  sg13_lv_pmos w=0.5u l=0.13u ng=1  as=0.17p ad=0.17p ps=1.68u pd=1.68u
XCW12 X     VSS   cparasitic c=1f

* ------------------------------------------------------------------------------
* Output gate and driver
* ------------------------------------------------------------------------------

* Sharpening inverter
XMG1  Y     X     VDD   VDD  sg13_lv_pmos w=1u   l=0.13u ng=1  as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMG2  Y     X     VSS   VSS  sg13_lv_nmos w=0.5u l=0.13u ng=1  as=0.17p ad=0.17p ps=1.68u pd=1.68u
* NAND with TEST, DIVOUT low in standby
XMG3  Z     Y     VDD   VDD  sg13_lv_pmos w=1.5u l=0.13u ng=1  as=0.51p ad=0.51p ps=3.68u pd=3.68u
XMG4  Z     TEST  VDD   VDD  sg13_lv_pmos w=1.5u l=0.13u ng=1  as=0.51p ad=0.51p ps=3.68u pd=3.68u
XMG5  Z     Y     NZ    VSS  sg13_lv_nmos w=1.5u l=0.13u ng=1  as=0.51p ad=0.51p ps=3.68u pd=3.68u
XMG6  NZ    TEST  VSS   VSS  sg13_lv_nmos w=1.5u l=0.13u ng=1  as=0.51p ad=0.51p ps=3.68u pd=3.68u
XCW13 Z     VSS   cparasitic c=1f
* Driver, 50 fF in under 200 ps at ss
XMO1  DIVOUT Z    VDD   VDD  sg13_lv_pmos w=6u   l=0.13u ng=4  as=1.59p ad=1.14p ps=11.12u pd=7.52u
XMO2  DIVOUT Z    VSS   VSS  sg13_lv_nmos w=3u   l=0.13u ng=2  as=1.02p ad=0.57p ps=7.36u pd=3.76u

.ends divider
