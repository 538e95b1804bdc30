* Three fingers of one device (the second listed with drain and source
* swapped), one of another length, a shorted dummy and two capacitors
.subckt cell D G S B
X0 D G S B sg13_lv_nmos ad=1p pd=2u as=0.5p ps=1u w=1u l=0.13u pre_layout=0
X1 S G D B sg13_lv_nmos ad=0.25p pd=1u as=2p ps=4u w=1u l=0.13u pre_layout=0
X2 D G S B sg13_lv_nmos ad=1p pd=2u as=0.5p
+ ps=1u w=2u l=0.13u pre_layout=0
X3 D G S B sg13_lv_nmos ad=1p pd=2u as=0.5p ps=1u w=1u l=0.5u pre_layout=0
X4 B B B B sg13_lv_nmos ad=1p pd=2u as=0.5p ps=1u w=1u l=0.13u pre_layout=0
X5 D S cap_cmim l=5u w=5u
Cw0 D S 1.5e-15
.ends cell
