* C2 code driver: vddl logic level to a static vdd code line and its complement

* The code changes only while phi_R is high, microseconds before a code line is used, so the
* latch nodes drive the lines themselves and the output inverters of phase_driver are left out.
.subckt code_driver in out out_b vddl vdd vss
XMN_set out_b in vss vss sg13_hv_nmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ with 1.08 V on its gate must beat a fully-on pull-up
XMN_clr out vddl in vss sg13_hv_nmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ gate at vddl, pulled down through in
XMP_x out_b out vdd vdd sg13_hv_pmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ weak, a code line rises in tens of ns
XMP_y out out_b vdd vdd sg13_hv_pmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ as XMP_x
.ends code_driver
