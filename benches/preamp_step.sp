Kersamp preamp alone: closed-loop column step through Cin with the clamp open
.include ../cells/preamp.spice

.param vref_level=1.2 col_level={vdd-1.7} col_step=100m edge=2n
.param t_open=200n t_step=400n t_read=900n

* supplies, reference, and ib as the 2.5 uA preamp branch of bias_gen
Vdd vdd_src 0 {vdd}
Rdd vdd_src vdd 0.5
Cdd vdd 0 100p
Vref vref_src 0 {vref_level}
Rref vref_src vref 100
Cref vref 0 10p
Iib 0 ib_src 2.5u
Rib ib_src ib 100k

* column: the follower's output resistance and the line, stepping down as in a transfer
Vcol col_src 0 PWL(0 {col_level} {t_step} {col_level} {t_step+5n} {col_level-col_step})
Rcol col_src col 8k
Cw_col col 0 0.5p

* clamp closed at the operating point, released well before the step
Vclamp clamp_src 0 PWL(0 {vdd} {t_open} {vdd} {t_open+edge} 0)
Rclamp clamp_src clamp 1k
Vclamp_b clamp_b_src 0 PWL(0 0 {t_open} 0 {t_open+edge} {vdd})
Rclamp_b clamp_b_src clamp_b 1k

Xdut col pre vref clamp clamp_b ib vdd 0 preamp

* int_core's input in its sampling phase: C1 behind its transmission gate, its far plate at vref, and the wire
Vphi_on phi_on_src 0 {vdd}
Rphi_1 phi_on_src phi_1 1k
Rphi_1d phi_on_src phi_1d 1k
Rphi_1d_b 0 phi_1d_b 1k
XMs1d_n c1l phi_1d pre 0 sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMs1d_p c1l phi_1d_b pre vdd sg13_hv_pmos w=2u l=0.4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XC1 c1r c1l cap_cmim w=18.2u l=18.2u
XMs1 c1r phi_1 vref 0 sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
Cw_pre pre 0 30f

.tran 1n {t_read+20n}

.control
save v(col) v(pre)
run
let missing = 1e30
let pre_before = missing
let pre_after = missing
let col_before = missing
let col_after = missing
meas tran pre_before find v(pre) at=390n
meas tran pre_after find v(pre) at=900n
meas tran col_before find v(col) at=390n
meas tran col_after find v(col) at=900n
let col_step_mv = 1e3 * (col_before - col_after)
let gain = (pre_after - pre_before) / (col_before - col_after)
let gain_error_pct = 100 * (gain / 2 - 1)
echo "col_step_mv = $&col_step_mv"
echo "gain = $&gain"
echo "gain_error_pct = $&gain_error_pct"
rusage time
.endc
.end
