* int_core, extracted by Magic (two-finger pair, a switch, a dummy and a parasitic)
.subckt core a b g vss
X0 a g tail vss sg13_hv_nmos ad=1.9p pd=10.38u as=3.4p ps=20.68u w=10u l=1u pre_layout=0
X1 tail g a vss sg13_hv_nmos ad=3.4p pd=20.68u as=1.9p ps=10.38u w=10u l=1u pre_layout=0
X2 b g a vss sg13_hv_nmos ad=0.68p pd=4.68u as=0.68p ps=4.68u w=2u l=0.45u pre_layout=0
X3 vss vss cap_cmim l=18.2u w=18.2u
X4 a b cap_cmim l=18.2u w=18.2u
C5 a vss 3.1f
.ends core
