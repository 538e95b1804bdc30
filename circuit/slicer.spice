* ==============================================================================
* slicer.spice    Strobed comparator with hysteresis and output latch
* ==============================================================================

.subckt slicer ENVP ENVN STROBE DOUT PB VDD VSS

* ------------------------------------------------------------------------------
* Tail, 10 uA while STROBE is high
* ------------------------------------------------------------------------------

XM1  SOURCE  PB      VDD     VDD sg13_lv_pmos w=8u   l=2u    ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u
XM2  TAIL    STROBEB SOURCE  VDD sg13_lv_pmos w=2u   l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XI1  STROBE  STROBEB VDD VSS slicer_inv

* ------------------------------------------------------------------------------
* Input pair with built-in threshold
* ------------------------------------------------------------------------------

* 24 um a side keeps 3 sigma of offset near 2 mV
XM3  OUTN    ENVP    TAIL    VDD sg13_lv_pmos w=24u  l=0.5u  ng=4 as=6.36p ad=4.56p ps=38.12u pd=25.52u
XM4  OUTP    ENVN    TAIL    VDD sg13_lv_pmos w=24u  l=0.5u  ng=4 as=6.36p ad=4.56p ps=38.12u pd=25.52u

* Extra width on the ENVP side sets a threshold of about 16 mV.
* Its switched third is dropped while DOUT is high, which lowers it to about 8 mV.
XM5  OUTN    ENVP    TAIL    VDD sg13_lv_pmos w=24u  l=0.5u  ng=4 as=6.36p ad=4.56p ps=38.12u pd=25.52u
XM6  OUTN    ENVP    HYST    VDD sg13_lv_pmos w=12u  l=0.5u  ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u
XM7  HYST    DOUT    TAIL    VDD sg13_lv_pmos w=2u   l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XCW1 TAIL    VSS     cparasitic c=3f

* ------------------------------------------------------------------------------
* Regeneration and reset
* ------------------------------------------------------------------------------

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
