* The same core, flat as extracted: the input device M2 as four fingers of 10u
.subckt int_core pre out vref phi ib vdd vss
X0 xota_x1 vref xota_tail vss sg13_hv_nmos w=10u l=1u
X1 xota_x2 vg xota_tail vss sg13_hv_nmos w=10u l=1u
X2 xota_tail vref xota_x1 vss sg13_hv_nmos w=10u l=1u
X3 xota_tail vg xota_x2 vss sg13_hv_nmos w=10u l=1u
X4 xota_x1 vref xota_tail vss sg13_hv_nmos w=10u l=1u
X5 xota_x2 vg xota_tail vss sg13_hv_nmos w=10u l=1u
X6 xota_tail vref xota_x1 vss sg13_hv_nmos w=10u l=1u
X7 xota_tail vg xota_x2 vss sg13_hv_nmos w=10u l=1u
X8 xota_tail ib vss vss sg13_hv_nmos w=6.5u l=2u
X9 xota_m1 xota_vcn xota_x1 vss sg13_hv_nmos w=7u l=1u
X10 out xota_vcn xota_x2 vss sg13_hv_nmos w=7u l=1u
X11 xota_m1 xota_vcp xota_y1 vdd sg13_hv_pmos w=8u l=0.5u
X12 out xota_vcp xota_y2 vdd sg13_hv_pmos w=8u l=0.5u
X13 xota_y1 xota_m1 vdd vdd sg13_hv_pmos w=8u l=0.5u
X14 xota_y2 xota_m1 vdd vdd sg13_hv_pmos w=8u l=0.5u
X15 xota_vcp xota_vcp xota_y12 vdd sg13_hv_pmos w=8u l=0.5u
X16 xota_y14 xota_vcp vdd vdd sg13_hv_pmos w=2u l=2u
X17 xota_vcn xota_vcn xota_x16 vss sg13_hv_nmos w=4.7u l=1u
X18 vg phi out vss sg13_hv_nmos w=2u l=0.45u
X19 pre vg cap_cmim l=18.2u w=18.2u
X20 vg out cap_cmim l=18.2u w=18.2u
Cw0 vg xota_x2 1.3e-15
Cw1 vg vss 1.9e-14
.ends int_core
