* int_core, preamp and hold as the model bench reads them: int_core flat as extracted, with wiring
.subckt int_core pre out vref phi_r phi_1 phi_1d phi_1d_b phi_2 phi_2d c2_0 c2_0_b c2_1 c2_1_b c2_2 c2_2_b c2_3 c2_3_b ib vdd vss
X1 xnet_c1r xnet_c1l cap_cmim l=18.2u w=18.2u
X2 vg out cap_cmim l=18.2u w=18.2u
X3 xnet_xg1_ga xnet_xg1_gb cap_cmim l=18.2u w=18.2u
X4 xnet_xg2_ga xnet_xg2_gb cap_cmim l=18.2u w=18.2u
X5 xnet_xg2_ga xnet_xg2_gb cap_cmim l=18.2u w=18.2u
X6 xnet_xg4_ga xnet_xg4_gb cap_cmim l=18.2u w=18.2u
X7 xnet_xg4_ga xnet_xg4_gb cap_cmim l=18.2u w=18.2u
X8 xnet_xg4_ga xnet_xg4_gb cap_cmim l=18.2u w=18.2u
X9 xnet_xg4_ga xnet_xg4_gb cap_cmim l=18.2u w=18.2u
X10 xnet_xg8_ga xnet_xg8_gb cap_cmim l=18.2u w=18.2u
X11 xnet_xg8_ga xnet_xg8_gb cap_cmim l=18.2u w=18.2u
X12 xnet_xg8_ga xnet_xg8_gb cap_cmim l=18.2u w=18.2u
X13 xnet_xg8_ga xnet_xg8_gb cap_cmim l=18.2u w=18.2u
X14 xnet_xg8_ga xnet_xg8_gb cap_cmim l=18.2u w=18.2u
X15 xnet_xg8_ga xnet_xg8_gb cap_cmim l=18.2u w=18.2u
X16 xnet_xg8_ga xnet_xg8_gb cap_cmim l=18.2u w=18.2u
X17 xnet_xg8_ga xnet_xg8_gb cap_cmim l=18.2u w=18.2u
X18 out vss cap_cmim l=18.2u w=18.2u
X20 xota_x2 vg xota_tail vss sg13_hv_nmos w=4e-05 ng=4 l=1u
X21 vg phi_2 xnet_c1r vss sg13_hv_nmos w=2e-06 ng=1 l=0.45u
Cw0 vg out 2f
Cw1 vg vss 60f
Cw2 out vss 90f
Cw3 xnet_c1l xnet_c1r 1f
.ends int_core
.subckt preamp col pre vref clamp clamp_b ib vdd vss
XCin1 col inn cap_cmim w=18.2u l=18.2u
XCin2 col inn cap_cmim w=18.2u l=18.2u
XCf pre inn cap_cmim w=18.2u l=18.2u
XCc pre vss cap_cmim w=18.2u l=18.2u
Cw_inn inn vss 10f
Cw_pre pre vss 20f
.ends preamp
.subckt hold out vh_rst vh_sig hold_rst hold_rst_b hold_sig hold_sig_b vdd vss
XC_sig_a vh_sig vss cap_cmim w=18.2u l=18.2u
XC_sig_b vh_sig vss cap_cmim w=18.2u l=18.2u
Cw_out out vss 10f
.ends hold
