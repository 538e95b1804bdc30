* ==============================================================================
* bias.spice    IBIAS mirror references for every block
* ==============================================================================

* A unit NMOS (w=1u l=2u, source at VSS) with its gate on IBIAS sinks IBIAS/4.
* A unit PMOS (w=2u l=2u, source at VDD) with its gate on PB sources IBIAS/4.
* Every block copies the PTAT input by counting units, so no loop is needed.

.subckt bias IBIAS PB VDD VSS

* Input diode, four units
XMN0 IBIAS IBIAS VSS VSS sg13_lv_nmos w=4u l=2u ng=4 as=1.06p ad=0.76p ps=8.12u pd=5.52u

* PMOS reference, four units each side
XMN1 PB    IBIAS VSS VSS sg13_lv_nmos w=4u l=2u ng=4 as=1.06p ad=0.76p ps=8.12u pd=5.52u
XMP1 PB    PB    VDD VDD sg13_lv_pmos w=8u l=2u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u

* Gate filters
* the mirror gates fan out across the die, so each rail gets 0.4 pF of its own
XCN  IBIAS VSS   cap_cmim w=16u l=16u
XCP  VDD   PB    cap_cmim w=16u l=16u

.ends bias
