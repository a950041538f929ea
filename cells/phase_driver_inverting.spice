* Phase driver for NMOS switches from an active-low logic line: vddl level to a vdd phase

* phase_driver_n with its output inverter on the other latch node, so a low input closes the switch.
* The sequencer's reset-low flip-flops drive it.
.subckt phase_driver_inverting in_n out vddl vdd vss

* latch
XMN_set net_x in_n vss vss sg13_hv_nmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ with 1.08 V on its gate must beat a fully-on pull-up
XMN_clr net_y vddl in_n vss sg13_hv_nmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ as XMN_set, with in_n as its source
XMP_x net_x net_y vdd vdd sg13_hv_pmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ long so it loses at sf, 3.6 V and -20 C
XMP_y net_y net_x vdd vdd sg13_hv_pmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ as XMP_x

* output inverter on net_y
XMN_out out net_y vss vss sg13_hv_nmos w=1.2u l=0.45u as=0.408p ad=0.408p ps=3.08u pd=3.08u $ 0.4 pF falls in about 2.2 ns at ss_cold
XMP_out out net_y vdd vdd sg13_hv_pmos w=3.6u l=0.4u as=1.224p ad=1.224p ps=7.88u pd=7.88u $ rise matched to the fall

* wiring
Cw_x net_x vss 2f $ estimated wire
Cw_y net_y vss 2f $ estimated wire
.ends phase_driver_inverting
