* Kersamp channel: pixel to hold capacitors, with its phase drivers
.include pixel_sf.spice
.include column_load.spice
.include bias_gen.spice
.include preamp.spice
.include int_core.spice
.include hold.spice
.include phase_driver.spice
.include phase_driver_n.spice
.include phase_driver_inverting.spice
.include code_driver.spice

.subckt kersamp fd sel vref ibias vh_rst vh_sig
+ clamp_n_l phi_r_n_l phi_1_l phi_1d_l phi_2_l phi_2d_l hold_rst_l hold_sig_l c2_0_l c2_1_l c2_2_l c2_3_l
+ vddl vdd vss

* pixel and column
Xsf fd sel col vdd vss pixel_sf
Xload col ib_col vss column_load
Cw_col col vss 0.5p $ estimated column wire

* bias
Xbias ibias ib_col ib_pre ib_int vdd vss bias_gen

* signal path
Xpre col pre vref clamp clamp_b ib_pre vdd vss preamp
Xint pre out vref phi_r phi_1 phi_1d phi_1d_b phi_2 phi_2d
+ c2_0 c2_0_b c2_1 c2_1_b c2_2 c2_2_b c2_3 c2_3_b ib_int vdd vss int_core
Xhold out vh_rst vh_sig hold_rst hold_rst_b hold_sig hold_sig_b vdd vss hold
Cw_pre pre vss 30f $ estimated wire, preamp to int_core
Cw_out out vss 30f $ estimated wire, int_core to hold

* phase and code drivers
* The sequencer sends the clamp and phi_r active low, each from a flip-flop that resets low, so
* their drivers invert: the clamp driver's outputs are crossed and phi_r has its own cell.
Xd_clamp clamp_n_l clamp_b clamp vddl vdd vss phase_driver
Xd_phi_r phi_r_n_l phi_r vddl vdd vss phase_driver_inverting
Xd_phi_1 phi_1_l phi_1 vddl vdd vss phase_driver_n
Xd_phi_1d phi_1d_l phi_1d phi_1d_b vddl vdd vss phase_driver
Xd_phi_2 phi_2_l phi_2 vddl vdd vss phase_driver_n
Xd_phi_2d phi_2d_l phi_2d vddl vdd vss phase_driver_n
Xd_hold_rst hold_rst_l hold_rst hold_rst_b vddl vdd vss phase_driver
Xd_hold_sig hold_sig_l hold_sig hold_sig_b vddl vdd vss phase_driver
Xd_c2_0 c2_0_l c2_0 c2_0_b vddl vdd vss code_driver
Xd_c2_1 c2_1_l c2_1 c2_1_b vddl vdd vss code_driver
Xd_c2_2 c2_2_l c2_2 c2_2_b vddl vdd vss code_driver
Xd_c2_3 c2_3_l c2_3 c2_3_b vddl vdd vss code_driver
.ends kersamp
