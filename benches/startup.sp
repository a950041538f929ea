* Kersamp start-up: supply ramp from 0 V with every node at 0 V and the sequencer held in reset
.include ../cells/kersamp.spice
.include fd_model.spice

.param vref_level=1.2 tramp=1u

* supplies, reference and bias ramp up together
Vdd vdd_src 0 PWL(0 0 {tramp} {vdd})
Rdd vdd_src vdd 0.5
Cdd vdd 0 100p
Vddl vddl_src 0 PWL(0 0 {tramp} {vddl})
Rddl vddl_src vddl 0.5
Cddl vddl 0 10p
Vref vref_src 0 PWL(0 0 {tramp} {vref_level})
Rref vref_src vref 100
Cref vref 0 10p
Ibias vdd ibias PWL(0 0 {tramp} 5u)
Rbias_out vdd ibias 1g

* sequencer in reset: clamp and phi_r closed, all else open, row not selected
Rclamp_n 0 clamp_n_l 1k
Rphi_r_n 0 phi_r_n_l 1k
Rphi_1 0 phi_1_l 1k
Rphi_1d 0 phi_1d_l 1k
Rphi_2 0 phi_2_l 1k
Rphi_2d 0 phi_2d_l 1k
Rhold_rst 0 hold_rst_l 1k
Rhold_sig 0 hold_sig_l 1k
Rc2_0 0 c2_0_l 1k
Rc2_1 0 c2_1_l 1k
Rc2_2 0 c2_2_l 1k
Rc2_3 0 c2_3_l 1k
Rsel 0 sel 1k
Rrst 0 rst 1k
Rtx 0 tx 1k

Xfd fd rst tx vdd fd_model
Xk fd sel vref ibias vh_rst vh_sig clamp_n_l phi_r_n_l phi_1_l phi_1d_l phi_2_l phi_2d_l hold_rst_l hold_sig_l
+ c2_0_l c2_1_l c2_2_l c2_3_l vddl vdd 0 kersamp
Cadc_rst vh_rst 0 50f
Cadc_sig vh_sig 0 50f

* With the preamp and the hold extracted, ngspice's default solver stopped at ss_hot on a time step too small
* at 0.61 us, while the preamp's cascode bias came up. KLU and a 5 ns maximum step both ran through it with
* the same waveforms and settling times within 20 ns.
.options klu
.tran 20n 30u uic

.control
run
let ib_col = v(xk.ib_col)
let ib_pre = v(xk.ib_pre)
let ib_int = v(xk.ib_int)
let pgate = v(xk.xbias.pgate)
* the preamp and int_core are extracted and flat: their OTAs' nets are xota_vcn and xota_vcp
let pre_vcn = v(xk.xpre.xota_vcn)
let pre_vcp = v(xk.xpre.xota_vcp)
let int_vcn = v(xk.xint.xota_vcn)
let int_vcp = v(xk.xint.xota_vcp)
let pre = v(xk.pre)
let out = v(xk.out)
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata startup.dat ib_col ib_pre ib_int pgate pre_vcn pre_vcp int_vcn int_vcp pre out
rusage time
.endc
