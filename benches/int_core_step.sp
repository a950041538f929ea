* Kersamp integrator core alone: step per sample against C1 / C2 at codes 0 and 15
.include ../cells/int_core.spice
.include ../cells/hold.spice

.param vref_level=1.2 tslot=500n segment={9*tslot} edge=2n
.param pedestal=20m packet0=100m packet15=800m

* supplies, reference, and ib as the 2.5 uA integrator branch of bias_gen
Vdd vdd_src 0 {vdd}
Rdd vdd_src vdd 0.5
Cdd vdd 0 100p
Vref vref_src 0 {vref_level}
Rref vref_src vref 100
Cref vref 0 10p
Iib 0 ib_src 2.5u
Rib ib_src ib 100k

* preamp output: the pedestal for three samples, then a packet on top, changed in the fourth sample's phi_2.
* The packet at code 15 is eight times larger, so that its steps stand well above the solver's tolerance.
.param base_level={vref_level+pedestal} packet_time={5*tslot+20*tslot/32}
Vpre pre_src 0 PWL(0 {base_level}
+ {packet_time} {base_level} {packet_time+edge} {base_level+packet0}
+ {segment} {base_level+packet0} {segment+edge} {base_level}
+ {segment+packet_time} {base_level} {segment+packet_time+edge} {base_level+packet15})
Rpre pre_src pre 1k

* One segment a code: phi_r high for two slots, then seven samples. The sequencer's slot: phi_1 high
* from clock 1 to 13, phi_1d to 14, phi_2 from 17 to 29, phi_2d to 30. phi_1 and phi_1d start high
* at time 0, so that C1 tracks pre and no node floats in the operating point.
.param tclk={tslot/32}
Vphr phr_src 0 PULSE({vdd} 0 {2*tslot} {edge} {edge} {7*tslot-edge} {segment})
Vp1 p1_src 0 PULSE({vdd} 0 {14*tclk-edge/2} {edge} {edge} {19*tclk-edge} {tslot})
Vp1d p1d_src 0 PULSE({vdd} 0 {15*tclk-edge/2} {edge} {edge} {18*tclk-edge} {tslot})
Vp1d_b p1d_b_src 0 PULSE(0 {vdd} {15*tclk-edge/2} {edge} {edge} {18*tclk-edge} {tslot})
Vp2 p2_src 0 PULSE(0 {vdd} {17*tclk-edge/2} {edge} {edge} {13*tclk-edge} {tslot})
Vp2d p2d_src 0 PULSE(0 {vdd} {17*tclk-edge/2} {edge} {edge} {14*tclk-edge} {tslot})
Rphr phr_src phi_r 1k
Rp1 p1_src phi_1 1k
Rp1d p1d_src phi_1d 1k
Rp1d_b p1d_b_src phi_1d_b 1k
Rp2 p2_src phi_2 1k
Rp2d p2d_src phi_2d 1k

* code 0 in the first segment, code 15 in the second, changed while phi_r is high
Vcode code_src 0 PWL(0 0 {segment+tslot/2} 0 {segment+tslot/2+edge} {vdd})
Vcode_b code_b_src 0 PWL(0 {vdd} {segment+tslot/2} {vdd} {segment+tslot/2+edge} 0)
Rc0 code_src c2_0 1k
Rc1 code_src c2_1 1k
Rc2 code_src c2_2 1k
Rc3 code_src c2_3 1k
Rc0b code_b_src c2_0_b 1k
Rc1b code_b_src c2_1_b 1k
Rc2b code_b_src c2_2_b 1k
Rc3b code_b_src c2_3_b 1k

Xdut pre out vref phi_r phi_1 phi_1d phi_1d_b phi_2 phi_2d c2_0 c2_0_b c2_1 c2_1_b c2_2 c2_2_b c2_3 c2_3_b ib vdd 0
+ int_core

* hold stage with both strobes open, and the ADC inputs behind it
Rhr hold_rst 0 1k
Rhr_b vdd hold_rst_b 1k
Rhs hold_sig 0 1k
Rhs_b vdd hold_sig_b 1k
Xhold out vh_rst vh_sig hold_rst hold_rst_b hold_sig hold_sig_b vdd 0 hold
Cadc_rst vh_rst 0 50f
Cadc_sig vh_sig 0 50f
Rdc_hr vh_rst vref 1e9 noisy=0
Rdc_hs vh_sig vref 1e9 noisy=0

.tran 1n {2*segment}

.control
save v(out) v(pre) v(vref) v(phi_1d) v(phi_2d) v(phi_r)
run
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata step.dat v(out) v(pre) v(vref) v(phi_1d) v(phi_2d) v(phi_r)
rusage time
.endc
