* Kersamp read phases from the sequencer through d_cosim, for read_channel.spice
* Needs the read body's parameters: tclk, twarm, tstart1 to tstart3 and log2m.

* 64 MHz clock from a digital oscillator, then reset and start at vddl level
* The clock stays in the logic domain: an analog clock edge into the bridge costs ten times
* the time points of the whole read, and the clock reaches no analog block.
Vclk_control clk_control 0 1
Aclk clk_control clk_d clock
.model clock d_osc(cntl_array=[0 2] freq_array=[64e6 64e6] duty_cycle=0.5 init_phase=180 rise_delay=0.2n fall_delay=0.2n)
Vrst rst_src 0 PWL(0 0 95n 0 95.5n {vddl})
Rrst rst_src rst_n 1k
Crst rst_n 0 5f
Vstart start_src 0 PWL(0 0 {twarm} 0 {twarm+0.5n} {vddl} {twarm+4*tclk} {vddl} {twarm+4*tclk+0.5n} 0
+ {tstart1} 0 {tstart1+0.5n} {vddl} {tstart1+4*tclk} {vddl} {tstart1+4*tclk+0.5n} 0
+ {tstart2} 0 {tstart2+0.5n} {vddl} {tstart2+4*tclk} {vddl} {tstart2+4*tclk+0.5n} 0
+ {tstart3} 0 {tstart3+0.5n} {vddl} {tstart3+4*tclk} {vddl} {tstart3+4*tclk+0.5n} 0)
Rstart start_src start 1k
Cstart start 0 5f
* log2_m is 0 for the warm-up read and is taken by the sequencer at each start
.param tlog={twarm+1u}
Vlog2 l2_src 0 PWL(0 0 {tlog} 0 {tlog+0.5n} {vddl*floor(log2m/4)})
Vlog1 l1_src 0 PWL(0 0 {tlog} 0 {tlog+0.5n} {vddl*(floor(log2m/2)-2*floor(log2m/4))})
Vlog0 l0_src 0 PWL(0 0 {tlog} 0 {tlog+0.5n} {vddl*(log2m-2*floor(log2m/2))})
Rlog2 l2_src log2m_2 1k
Rlog1 l1_src log2m_1 1k
Rlog0 l0_src log2m_0 1k

* sequencer through d_cosim
Ain [rst_n start log2m_2 log2m_1 log2m_0] [rst_n_d start_d l2_d l1_d l0_d] to_logic
.model to_logic adc_bridge(in_low={0.4*vddl} in_high={0.6*vddl} rise_delay=0.1n fall_delay=0.1n)
Aseq [clk_d rst_n_d start_d l2_d l1_d l0_d]
+ [busy_d done_d row_rst_d row_tx_d clamp_n_d phi_r_n_d phi_1_d phi_1d_d phi_2_d phi_2d_d
+  hold_rst_d hold_sig_d c2_3_d c2_2_d c2_1_d c2_0_d] sequencer
* d_cosim cannot roll its model back. When the step that takes in a clock edge ends later than the
* output delay after it, d_cosim cuts the step back and ngspice redoes it from before the edge, and
* the model was then handed a clock edge it had already run: with a 0.3 ns delay and the 20 ns
* maximum step it counted 32 clocks in 31 in nearly every slot at ss_cold. The read body's maximum
* step (tmax) is therefore no longer than the delay, so no step is ever cut back. The delay must also
* stay below one clock: at 20 ns, with two changes in flight at once, output edges were lost. Every
* output is 10 ns late, all by the same amount, and the schedule is the sequencer's.
.model sequencer d_cosim(simulation="$ROOT/build/cosim/sequencer_cosim.so" delay={tmax} irreversible=1)
* ngspice cuts trtol from 7 to 1 in any deck with an XSPICE device, and xtrtol gives the 7 back. With
* every slot at 32 clocks, trtol 7 at reltol 1e-3 gives the M = 16 and M = 64 gains at tt and ss_cold
* within 0.01% of trtol 1 at reltol 2.5e-4, where trtol 1 at 5e-4 was 0.45% off at M = 64 and tt. At 2e-3
* the M = 64 read at ff_hot fell apart (design notes, Truncation tolerance of the reads).
.options xtrtol=7 reltol=1e-3
* clamp_n and phi_r_n are active low, so the zeros that d_cosim puts out before its model's first
* evaluation, which the operating point sees, are the idle state.
Aout [row_rst_d row_tx_d clamp_n_d phi_r_n_d phi_1_d phi_1d_d phi_2_d phi_2d_d hold_rst_d hold_sig_d c2_3_d c2_2_d c2_1_d c2_0_d]
+ [row_rst_o row_tx_o clamp_n_o phi_r_n_o phi_1_o phi_1d_o phi_2_o phi_2d_o hold_rst_o hold_sig_o c2_3_o c2_2_o c2_1_o c2_0_o] to_analog
.model to_analog dac_bridge(out_low=0 out_high={vddl} out_undef={vddl/2} input_load=1f t_rise=0.5n t_fall=0.5n)
Ab [busy_d done_d] [busy_o done_o] to_analog
* Each sequencer output also drives a marker bridge through a 20 ps buffer, so every edge has a second
* breakpoint 20 ps after it starts. ngspice posts a breakpoint where a bridge's ramp starts but not where
* it ends, so without the marker the first step of an edge can span the whole 0.5 ns ramp, a driver's
* latch must then flip within one Newton solve, and on one mismatch sample Newton ran away.
Amark_row_rst row_rst_d row_rst_m marker_delay
Amark_row_tx row_tx_d row_tx_m marker_delay
Amark_phi_1 phi_1_d phi_1_m marker_delay
Amark_phi_1d phi_1d_d phi_1d_m marker_delay
Amark_phi_2 phi_2_d phi_2_m marker_delay
Amark_phi_2d phi_2d_d phi_2d_m marker_delay
Amark_hold_rst hold_rst_d hold_rst_m marker_delay
Amark_hold_sig hold_sig_d hold_sig_m marker_delay
Amark_c2_3 c2_3_d c2_3_m marker_delay
Amark_c2_2 c2_2_d c2_2_m marker_delay
Amark_c2_1 c2_1_d c2_1_m marker_delay
Amark_c2_0 c2_0_d c2_0_m marker_delay
Amark_clamp_n clamp_n_d clamp_n_m marker_delay
Amark_phi_r_n phi_r_n_d phi_r_n_m marker_delay
Amarks [row_rst_m row_tx_m phi_1_m phi_1d_m phi_2_m phi_2d_m hold_rst_m hold_sig_m c2_3_m c2_2_m c2_1_m c2_0_m clamp_n_m phi_r_n_m]
+ [row_rst_mark row_tx_mark phi_1_mark phi_1d_mark phi_2_mark phi_2d_mark hold_rst_mark hold_sig_mark c2_3_mark c2_2_mark c2_1_mark c2_0_mark clamp_n_mark phi_r_n_mark] marker
Rmark_row_rst row_rst_mark 0 1meg
Rmark_row_tx row_tx_mark 0 1meg
Rmark_phi_1 phi_1_mark 0 1meg
Rmark_phi_1d phi_1d_mark 0 1meg
Rmark_phi_2 phi_2_mark 0 1meg
Rmark_phi_2d phi_2d_mark 0 1meg
Rmark_hold_rst hold_rst_mark 0 1meg
Rmark_hold_sig hold_sig_mark 0 1meg
Rmark_c2_3 c2_3_mark 0 1meg
Rmark_c2_2 c2_2_mark 0 1meg
Rmark_c2_1 c2_1_mark 0 1meg
Rmark_c2_0 c2_0_mark 0 1meg
Rmark_clamp_n clamp_n_mark 0 1meg
Rmark_phi_r_n phi_r_n_mark 0 1meg
.model marker_delay d_buffer(rise_delay=20p fall_delay=20p input_load=1f)
.model marker dac_bridge(out_low=0 out_high={vddl} out_undef={vddl/2} input_load=1f t_rise=0.5n t_fall=0.5n)
