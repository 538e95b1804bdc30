* ==============================================================================
* devices_nested.spice    Nested subcircuits with a known device count
* ==============================================================================

* This is a test fixture, not a circuit of the IP: outer holds two inner
* gates of two MOS each, one MOS of its own and one rppd, so 5 MOS and 1 rppd.

.subckt inner A Y VDD VSS
XMN Y A VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMP Y A VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
.ends inner

.subckt outer A Y VDD VSS
XI1 A MID VDD VSS inner
XI2 MID Y VDD VSS inner
XM1 Y A VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XR1 Y VDD VSS rppd w=0.5u l=10u
XC1 Y VSS cap_cmim w=10u l=10u
.ends outer
