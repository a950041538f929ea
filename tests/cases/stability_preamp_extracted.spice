* The same preamp, flat as extracted: the input device M2 as four fingers of 8u
.subckt preamp col pre vref clamp clamp_b ib vdd vss
X0 xota_x1 vref xota_tail vss sg13_hv_nmos w=8u l=2u
X1 xota_tail vref xota_x1 vss sg13_hv_nmos w=8u l=2u
X2 xota_x1 vref xota_tail vss sg13_hv_nmos w=8u l=2u
X3 xota_tail vref xota_x1 vss sg13_hv_nmos w=8u l=2u
X4 xota_x2 inn xota_tail vss sg13_hv_nmos w=8u l=2u
X5 xota_tail inn xota_x2 vss sg13_hv_nmos w=8u l=2u
X6 xota_x2 inn xota_tail vss sg13_hv_nmos w=8u l=2u
X7 xota_tail inn xota_x2 vss sg13_hv_nmos w=8u l=2u
X8 xota_tail ib vss vss sg13_hv_nmos w=9u l=2u
X9 vss ib xota_tail vss sg13_hv_nmos w=9u l=2u
X10 xota_tail ib vss vss sg13_hv_nmos w=9u l=2u
X11 vss ib xota_tail vss sg13_hv_nmos w=9u l=2u
X12 xota_m1 xota_vcn xota_x1 vss sg13_hv_nmos w=10u l=1u
X13 pre xota_vcn xota_x2 vss sg13_hv_nmos w=10u l=1u
X14 xota_m1 xota_vcp xota_y1 vdd sg13_hv_pmos w=10u l=0.5u
X15 xota_y1 xota_vcp xota_m1 vdd sg13_hv_pmos w=10u l=0.5u
X16 pre xota_vcp xota_y2 vdd sg13_hv_pmos w=10u l=0.5u
X17 xota_y2 xota_vcp pre vdd sg13_hv_pmos w=10u l=0.5u
X18 xota_y1 xota_m1 vdd vdd sg13_hv_pmos w=8u l=1u
X19 vdd xota_m1 xota_y1 vdd sg13_hv_pmos w=8u l=1u
X20 xota_y2 xota_m1 vdd vdd sg13_hv_pmos w=8u l=1u
X21 vdd xota_m1 xota_y2 vdd sg13_hv_pmos w=8u l=1u
X22 xota_vcp xota_vcp xota_y12 vdd sg13_hv_pmos w=5u l=0.5u
X23 xota_y14 xota_vcp vdd vdd sg13_hv_pmos w=1u l=1.2u
X24 xota_vcn xota_vcn xota_x16 vss sg13_hv_nmos w=2.5u l=1u
X25 col inn cap_cmim l=18.2u w=18.2u
X26 pre inn cap_cmim l=18.2u w=18.2u
X27 inn clamp pre vss sg13_hv_nmos w=1u l=0.45u
X28 inn clamp_b pre vdd sg13_hv_pmos w=1u l=0.4u
C0 inn xota_x2 0.9e-15
C1 inn vss 1.2e-14
C2 pre vss 2.1e-14
.ends preamp
