* ==============================================================================
* slicer.spice    Strobed comparator with hysteresis and output latch
* ==============================================================================

.subckt slicer PEAKP PEAKN BASEP BASEN STROBE DOUT PB VDD VSS

* ------------------------------------------------------------------------------
* Tails, 10 uA a pair
* ------------------------------------------------------------------------------

* The tail is never switched. A switched tail charged its drain and the pair's
* sources at every strobe, and the kick shifted the trip point with DOUT's
* state, which made the hysteresis some 45% of the threshold.
XM1  TAIL    PB      VDD     VDD sg13_lv_pmos w=8u   l=2u    ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u
XM2  TAILB   PB      VDD     VDD sg13_lv_pmos w=8u   l=2u    ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u
XI1  STROBE  STROBEB VDD VSS slicer_inv
XCW1 TAIL    VSS     cparasitic c=3f
XCW6 TAILB   VSS     cparasitic c=3f

* ------------------------------------------------------------------------------
* Input pairs with built-in threshold
* ------------------------------------------------------------------------------

* The two pairs sum their currents, so the latch sees the peak's difference
* less the baseline's, (PEAKP - PEAKN) - (BASEP - BASEN).

* peak pair, 24 um a side keeps 3 sigma of offset near 3 mV, under 1 mV of tank
XM3  DRAINN  PEAKP   TAIL    VDD sg13_lv_pmos w=24u  l=0.5u  ng=4 as=6.36p ad=4.56p ps=38.12u pd=25.52u
XM4  DRAINP  PEAKN   TAIL    VDD sg13_lv_pmos w=24u  l=0.5u  ng=4 as=6.36p ad=4.56p ps=38.12u pd=25.52u

* Extra width on the PEAKP side sets the threshold near 20 mV, 5 mV of tank.
* XM6 is dropped while DOUT is high, which lowers it by about 10%.
XM5  DRAINN  PEAKP   TAIL    VDD sg13_lv_pmos w=13.2u l=0.5u ng=2 as=4.49p ad=2.51p ps=27.76u pd=13.96u
XM6  DRAINN  PEAKP   HYST    VDD sg13_lv_pmos w=2u   l=0.5u  ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM7  HYST    DOUT    TAIL    VDD sg13_lv_pmos w=2u   l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* baseline pair, crossed, same size as the peak pair
XM14 DRAINN  BASEN   TAILB   VDD sg13_lv_pmos w=24u  l=0.5u  ng=4 as=6.36p ad=4.56p ps=38.12u pd=25.52u
XM15 DRAINP  BASEP   TAILB   VDD sg13_lv_pmos w=24u  l=0.5u  ng=4 as=6.36p ad=4.56p ps=38.12u pd=25.52u

* cascodes, gates at VSS, keep the regeneration swing off the holds
XM12 OUTN    VSS     DRAINN  VDD sg13_lv_pmos w=8u   l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
XM13 OUTP    VSS     DRAINP  VDD sg13_lv_pmos w=8u   l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
XCW4 DRAINN  VSS     cparasitic c=2f
XCW5 DRAINP  VSS     cparasitic c=2f

* ------------------------------------------------------------------------------
* Regeneration and reset
* ------------------------------------------------------------------------------

* the reset switches carry the tail current between strobes
XM8  OUTN    OUTP    VSS     VSS sg13_lv_nmos w=2u   l=0.5u  ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM9  OUTP    OUTN    VSS     VSS sg13_lv_nmos w=2u   l=0.5u  ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM10 OUTN    STROBEB VSS     VSS sg13_lv_nmos w=1u   l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM11 OUTP    STROBEB VSS     VSS sg13_lv_nmos w=1u   l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XCW2 OUTP    VSS     cparasitic c=2f
XCW3 OUTN    VSS     cparasitic c=2f

* ------------------------------------------------------------------------------
* Output latch
* ------------------------------------------------------------------------------

* Both comparator outputs rest low between strobes, so the latch holds.
XI2  OUTN    HELDB   HELD    VDD VSS slicer_nor
XI3  OUTP    HELD    HELDB   VDD VSS slicer_nor
XI4  HELDB   DOUT    VDD VSS slicer_inv

.ends slicer

* ------------------------------------------------------------------------------
* Gates
* ------------------------------------------------------------------------------

.subckt slicer_inv A Y VDD VSS
XMN Y A VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMP Y A VDD VDD sg13_lv_pmos w=1u   l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
.ends slicer_inv

.subckt slicer_nor A B Y VDD VSS
XMNA Y   A VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMNB Y   B VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMPA MID A VDD VDD sg13_lv_pmos w=2u   l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMPB Y   B MID VDD sg13_lv_pmos w=2u   l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
.ends slicer_nor
