* ==============================================================================
* lna.spice    Cascoded common-gate and common-source LNA
* ==============================================================================

.subckt lna RFIN TANKP TANKN PB VDD VSS

* ------------------------------------------------------------------------------
* Common-gate branch into TANKP
* ------------------------------------------------------------------------------

* gm + gmb = 5 mS at 0.25 mA gives the 200 ohm input
* Its source returns to VSS through the external shunt inductor.
XM1  DRAINP  BIASG   RFIN    VSS sg13_lv_nmos w=60u  l=0.13u ng=12 as=12.9p ad=11.4p ps=75.16u pd=64.56u
XM2  TANKP   CASC    DRAINP  VSS sg13_lv_nmos w=60u  l=0.13u ng=12 as=12.9p ad=11.4p ps=75.16u pd=64.56u
XCW1 DRAINP  VSS     cparasitic c=6f

* ------------------------------------------------------------------------------
* Common-source branch into TANKN
* ------------------------------------------------------------------------------

* gm = 10 mS at 0.5 mA, twice the common-gate device, so its own noise counts
* for less at the port
XM3  DRAINN  GATES   VSS     VSS sg13_lv_nmos w=200u l=0.13u ng=40 as=39.5p ad=38p ps=225.8u pd=215.2u
XM4  TANKN   CASC    DRAINN  VSS sg13_lv_nmos w=200u l=0.13u ng=40 as=39.5p ad=38p ps=225.8u pd=215.2u
XCW2 DRAINN  VSS     cparasitic c=6f

* coupling from RFIN, 1 pF against 0.1 pF of gate
XC1  RFIN    GATES   cap_cmim w=26u l=26u
XR1  GATES   BIASS   VSS rppd w=0.5u l=60u

* ------------------------------------------------------------------------------
* Bias replicas, 1 to 25 and 1 to 50
* ------------------------------------------------------------------------------

* 10 uA into each replica from four PB units
XM5  REFG    PB      VDD     VDD sg13_lv_pmos w=8u   l=2u    ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u
XM6  REFG    REFG    VSS     VSS sg13_lv_nmos w=2.4u l=0.13u ng=1 as=0.816p ad=0.816p ps=5.48u pd=5.48u
XM7  BIASS   PB      VDD     VDD sg13_lv_pmos w=8u   l=2u    ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u
XM8  BIASS   BIASS   VSS     VSS sg13_lv_nmos w=4u   l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* replica noise filter, 2 MHz
XR2  REFG    BIASG   VSS rppd w=0.5u l=40u
XC2  BIASG   VSS     cap_cmim w=26u l=26u

* cascode gate, two diodes from one PB unit
XM9  CASC    PB      VDD     VDD sg13_lv_pmos w=2u   l=2u    ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM10 CASC    CASC    STACK   VSS sg13_lv_nmos w=1u   l=1u    ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM11 STACK   STACK   VSS     VSS sg13_lv_nmos w=1u   l=1u    ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XC3  CASC    VSS     cap_cmim w=10u l=10u

.ends lna
