* Phase driver: vddl logic level to a vdd phase and its complement

* A latch with weak pull-ups takes the level, and one inverter a side drives the load. There is no
* input inverter: the clear device has its gate at vddl and its source on in, so in pulls net_y
* down when low. The drivers were most of the channel's simulation time, so the cell is kept to two
* switching stages and eight devices.
.subckt phase_driver in out out_b vddl vdd vss

* latch
XMN_set net_x in vss vss sg13_hv_nmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ with 1.08 V on its gate must beat a fully-on pull-up
XMN_clr net_y vddl in vss sg13_hv_nmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ as XMN_set, with in as its source
XMP_x net_x net_y vdd vdd sg13_hv_pmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ long so it loses at sf, 3.6 V and -20 C
XMP_y net_y net_x vdd vdd sg13_hv_pmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ as XMP_x

* output inverters
XMN_out out net_x vss vss sg13_hv_nmos w=1.2u l=0.45u as=0.408p ad=0.408p ps=3.08u pd=3.08u $ 0.4 pF falls in about 2.2 ns at ss_cold
XMP_out out net_x vdd vdd sg13_hv_pmos w=3.6u l=0.4u as=1.224p ad=1.224p ps=7.88u pd=7.88u $ rise matched to the fall
XMN_outb out_b net_y vss vss sg13_hv_nmos w=1.2u l=0.45u as=0.408p ad=0.408p ps=3.08u pd=3.08u $ as XMN_out
XMP_outb out_b net_y vdd vdd sg13_hv_pmos w=3.6u l=0.4u as=1.224p ad=1.224p ps=7.88u pd=7.88u $ as XMP_out

* wiring
Cw_x net_x vss 2f $ estimated wire
Cw_y net_y vss 2f $ estimated wire
.ends phase_driver
