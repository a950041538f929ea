* A small preamp, hierarchical as in the schematic

.subckt preamp col pre vref clamp clamp_b ib vdd vss
Xota vref inn pre ib vdd vss preamp_ota
Xnet col inn pre clamp clamp_b vdd vss
+ preamp_network
.ends preamp

.subckt preamp_ota inp inn out ib vdd vss
XM1 x1 inp tail vss sg13_hv_nmos w=32u l=2u ng=4
XM2 x2 inn tail vss sg13_hv_nmos w=32u l=2u ng=4
XM5 tail ib vss vss sg13_hv_nmos w=36u l=2u ng=4
XM3 m1 vcn x1 vss sg13_hv_nmos w=10u l=1u
XM4 out vcn x2 vss sg13_hv_nmos w=10u l=1u
XM6 m1 vcp y1 vdd sg13_hv_pmos w=20u l=0.5u ng=2
XM7 out vcp y2 vdd sg13_hv_pmos w=20u l=0.5u ng=2
XM8 y1 m1 vdd vdd sg13_hv_pmos w=16u l=1u ng=2
XM9 y2 m1 vdd vdd sg13_hv_pmos w=16u l=1u ng=2
XM12 vcp vcp y12 vdd sg13_hv_pmos w=5u l=0.5u
XM14 y14 vcp vdd vdd sg13_hv_pmos w=1u l=1.2u
XM16 vcn vcn x16 vss sg13_hv_nmos w=2.5u l=1u
.ends preamp_ota

.subckt preamp_network col inn pre clamp clamp_b vdd vss
XCin col inn cap_cmim w=18.2u l=18.2u
XCf pre inn cap_cmim w=18.2u l=18.2u
XMcn inn clamp pre vss sg13_hv_nmos w=1u l=0.45u $ clamp
XMcp inn clamp_b pre vdd sg13_hv_pmos w=1u l=0.4u
Cw_inn inn vss 10f
.ends preamp_network
