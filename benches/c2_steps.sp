* Kersamp C2 bank steps through the channel's code inputs, codes 0, 1, 3, 7 and 15
.include ../cells/kersamp.spice
.include fd_model.spice
.include slot_phases.spice

.param vref_level=1.2 tslot=500n tclk={tslot/32} segment={6*tslot} edge=0.5n

* supplies, reference and bias
Vdd vdd_src 0 {vdd}
Rdd vdd_src vdd 0.5
Cdd vdd 0 100p
Vddl vddl_src 0 {vddl}
Rddl vddl_src vddl 0.5
Cddl vddl 0 10p
Vref vref_src 0 {vref_level}
Rref vref_src vref 100
Cref vref 0 10p
Ibias vdd ibias DC 5u
Rbias_out vdd ibias 1g

* row select on for the whole run
Vsel sel_src 0 PWL(0 0 5n {vdd})
Rsel sel_src sel 1k

* One segment a code: phi_r closed for two slots, the clamp for one and a half, the FD reset in the first.
* Sample 1 is taken before the packet and sample 4 after it. The FD model moves the packet over 0.75 us from
* clock 16 of sample 1, so sample 3 still sees pre settling and sample 4 is the first quiet one.
* phi_r and the clamp are driven active low, as the sequencer sends them
Vphr phr_src 0 PULSE(0 {vddl} {2*tslot} {edge} {edge} {4*tslot-edge} {segment})
Vclamp clamp_src 0 PULSE(0 {vddl} {tslot+16*tclk} {edge} {edge} {4*tslot+16*tclk-edge} {segment})
Vrst rst_src 0 PULSE(0 {vddl} 10n {edge} {edge} {tslot-20n} {segment})
Vtx tx_src 0 PULSE(0 {vddl} {2*tslot+16*tclk} {edge} {edge} {2*tslot} {segment})
Rphr phr_src phi_r_n_l 1k
Rclamp clamp_src clamp_n_l 1k
Rrst rst_src rst 1k
Rtx tx_src tx 1k
Xp1 phi_1_l slot_phase_single first=1 last=13 level={vddl} edge=0.5n
Xp1d phi_1d_l slot_phase_single first=1 last=14 level={vddl} edge=0.5n
Xp2 phi_2_l slot_phase_single first=17 last=29 level={vddl} edge=0.5n
Xp2d phi_2d_l slot_phase_single first=17 last=30 level={vddl} edge=0.5n

* codes change while phi_r is closed, half a slot into each segment
Vc0 c0_src 0 PWL(0 0 {1*segment+tslot/2} 0 {1*segment+tslot/2+edge} {vddl})
Vc1 c1_src 0 PWL(0 0 {2*segment+tslot/2} 0 {2*segment+tslot/2+edge} {vddl})
Vc2 c2_src 0 PWL(0 0 {3*segment+tslot/2} 0 {3*segment+tslot/2+edge} {vddl})
Vc3 c3_src 0 PWL(0 0 {4*segment+tslot/2} 0 {4*segment+tslot/2+edge} {vddl})
Rc0 c0_src c2_0_l 1k
Rc1 c1_src c2_1_l 1k
Rc2 c2_src c2_2_l 1k
Rc3 c3_src c2_3_l 1k

* holds stay open
Rhr hold_rst_l 0 1k
Rhs hold_sig_l 0 1k

Xfd fd rst tx vdd fd_model electrons=800

* A C2 group's plates float while both code lines are low, which Newton's zero start gives, so the
* operating point is started from the code drivers' reset state (code 0).
.nodeset v(xk.c2_0_b)={vdd} v(xk.c2_1_b)={vdd} v(xk.c2_2_b)={vdd} v(xk.c2_3_b)={vdd}

* The FD, C1 and the hold capacitors have no DC path in the operating point: start them at their idle levels.
* int_core is simulated extracted and flat, so C1's plates are its nets xnet_c1l and xnet_c1r.
.ic v(fd)={vdd-0.5} v(vh_rst)={vref_level} v(vh_sig)={vref_level} v(xk.xint.xnet_c1l)={vref_level} v(xk.xint.xnet_c1r)={vref_level}
Xk fd sel vref ibias vh_rst vh_sig clamp_n_l phi_r_n_l phi_1_l phi_1d_l phi_2_l phi_2d_l hold_rst_l hold_sig_l
+ c2_0_l c2_1_l c2_2_l c2_3_l vddl vdd 0 kersamp
Cadc_rst vh_rst 0 50f
Cadc_sig vh_sig 0 50f

.save v(xk.out) v(xk.pre) v(vref) v(xk.phi_1d) v(xk.phi_2d) v(xk.phi_r)
.tran 20n {5*segment}

.control
run
let out = v(xk.out)
let pre = v(xk.pre)
let phi_1d = v(xk.phi_1d)
let phi_2d = v(xk.phi_2d)
let phi_r = v(xk.phi_r)
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata c2.dat out pre vref phi_1d phi_2d phi_r
rusage time
.endc
