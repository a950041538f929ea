* A small integrator core, hierarchical as in the schematic

.subckt int_core pre out vref phi ib vdd vss
Xota vref vg out ib vdd vss integrator_ota
Xnet pre out vref vg phi vss
+ small_network
.ends int_core

.subckt small_network pre out vref vg phi vss
XC1 pre vg cap_cmim w=18.2u l=18.2u
XC2 vg out cap_cmim w=18.2u l=18.2u
XM_r vg phi out vss sg13_hv_nmos w=2u l=0.45u $ reset switch
.ends small_network

.subckt integrator_ota inp inn out ib vdd vss
XM1 x1 inp tail vss sg13_hv_nmos w=40u l=1u ng=4
XM2 x2 inn tail vss sg13_hv_nmos w=40u l=1u ng=4
XM5 tail ib vss vss sg13_hv_nmos w=52u l=2u ng=8
XM3 m1 vcn x1 vss sg13_hv_nmos w=28u l=1u ng=4
XM4 out vcn x2 vss sg13_hv_nmos w=28u l=1u ng=4
XM6 m1 vcp y1 vdd sg13_hv_pmos w=48u l=0.5u ng=6
XM7 out vcp y2 vdd sg13_hv_pmos w=48u l=0.5u ng=6
XM8 y1 m1 vdd vdd sg13_hv_pmos w=48u l=0.5u ng=6
XM9 y2 m1 vdd vdd sg13_hv_pmos w=48u l=0.5u ng=6
XM12 vcp vcp y12 vdd sg13_hv_pmos w=8u l=0.5u
XM14 y14 vcp vdd vdd sg13_hv_pmos w=2u l=2u
XM16 vcn vcn x16 vss sg13_hv_nmos w=4.7u l=1u
.ends integrator_ota
