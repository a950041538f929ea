* Kersamp read bench body: reads through the sequencer
* The including deck sets log2m, electrons, reads (1 to 3), packet and calibrate. A warm-up read at
* M = 1 comes first, because the first frame after the operating point differs from later ones.
* Then come the reads at M = 2^log2m, and the one numbered packet carries the packet (0 for none).
* With calibrate = 1 a bench transfer pulse after the last read moves the packet onto the FD, so
* the follower's gain can be read.
.include ../cells/kersamp.spice
.include fd_model.spice

.param vref_level=1.2 tclk=15.625n mval={2**log2m} tread={(5.5+mval)*1u}
.param twarm=0.5u tstart1={twarm+7.5u}
* a start that a deck does not use falls after the run
.param tstart2={reads > 1 ? tstart1+tread+2u : 1} tstart3={reads > 2 ? tstart1+2*(tread+2u) : 2}
.param tpacket={packet > 0 ? tstart1+(packet-1)*(tread+2u) : 1}
.param tcal={tstart1+reads*(tread+2u)-1.5u}
.param tstop={tstart1+reads*(tread+2u)-0.5u+calibrate*2u}

* supplies with their decoupling, reference and bias, each through its source impedance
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

* row select, 3.3 V driver with 5 ns edges
Vsel sel_src 0 PWL(0 0 100n 0 105n {vdd})
Rsel sel_src sel 1k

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
+ [busy_d done_d row_rst_d row_tx_d clamp_d phi_r_d phi_1_d phi_1d_d phi_2_d phi_2d_d
+  hold_rst_d hold_sig_d c2_3_d c2_2_d c2_1_d c2_0_d] sequencer
.model sequencer d_cosim(simulation="$ROOT/build/cosim/sequencer_cosim.so" delay=0.3n irreversible=1)
* clamp and phi_r arrive inverted and are inverted back here, so the operating point, which is
* solved before the sequencer puts out anything, sees the idle state.
Aout [row_rst_d row_tx_d phi_1_d phi_1d_d phi_2_d phi_2d_d hold_rst_d hold_sig_d c2_3_d c2_2_d c2_1_d c2_0_d]
+ [row_rst_o row_tx_o phi_1_o phi_1d_o phi_2_o phi_2d_o hold_rst_o hold_sig_o c2_3_o c2_2_o c2_1_o c2_0_o] to_analog
Ainverted [clamp_d phi_r_d] [clamp_o phi_r_o] to_analog_inverted
.model to_analog dac_bridge(out_low=0 out_high={vddl} out_undef={vddl/2} input_load=1f t_rise=0.5n t_fall=0.5n)
.model to_analog_inverted dac_bridge(out_low={vddl} out_high=0 out_undef={vddl/2} input_load=1f t_rise=0.5n t_fall=0.5n)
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
Amark_clamp clamp_d clamp_m marker_delay
Amark_phi_r phi_r_d phi_r_m marker_delay
Amarks [row_rst_m row_tx_m phi_1_m phi_1d_m phi_2_m phi_2d_m hold_rst_m hold_sig_m c2_3_m c2_2_m c2_1_m c2_0_m clamp_m phi_r_m]
+ [row_rst_mark row_tx_mark phi_1_mark phi_1d_mark phi_2_mark phi_2d_mark hold_rst_mark hold_sig_mark c2_3_mark c2_2_mark c2_1_mark c2_0_mark clamp_mark phi_r_mark] marker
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
Rmark_clamp clamp_mark 0 1meg
Rmark_phi_r phi_r_mark 0 1meg
.model marker_delay d_buffer(rise_delay=20p fall_delay=20p input_load=1f)
.model marker dac_bridge(out_low=0 out_high={vddl} out_undef={vddl/2} input_load=1f t_rise=0.5n t_fall=0.5n)
* each logic line: 1 kohm and 50 fF of wire into its load
Xbusy busy_o busy logic_wire
Xdone done_o done logic_wire
Xrow_rst row_rst_o row_rst logic_wire
Xrow_tx row_tx_o row_tx logic_wire
Xclamp clamp_o clamp_l logic_wire
Xphi_r phi_r_o phi_r_l logic_wire
Xphi_1 phi_1_o phi_1_l logic_wire
Xphi_1d phi_1d_o phi_1d_l logic_wire
Xphi_2 phi_2_o phi_2_l logic_wire
Xphi_2d phi_2d_o phi_2d_l logic_wire
Xhold_rst hold_rst_o hold_rst_l logic_wire
Xhold_sig hold_sig_o hold_sig_l logic_wire
Xc2_3 c2_3_o c2_3_l logic_wire
Xc2_2 c2_2_o c2_2_l logic_wire
Xc2_1 c2_1_o c2_1_l logic_wire
Xc2_0 c2_0_o c2_0_l logic_wire

.subckt logic_wire in out
R1 in out 1k
C1 out 0 50f
.ends logic_wire

* pixel model: only the transfer of the packet read moves charge
Vcal cal 0 PWL(0 0 {tcal} 0 {tcal+0.5n} {vddl*calibrate} {tcal+1u} {vddl*calibrate} {tcal+1u+0.5n} 0)
Btx tx 0 V = max(v(row_tx) * (time > {tpacket} ? 1 : 0), v(cal))
Xfd fd row_rst tx vdd fd_model electrons={electrons}

Xk fd sel vref ibias vh_rst vh_sig clamp_l phi_r_l phi_1_l phi_1d_l phi_2_l phi_2d_l hold_rst_l hold_sig_l
+ c2_0_l c2_1_l c2_2_l c2_3_l vddl vdd 0 kersamp

* column ADC inputs
Cadc_rst vh_rst 0 50f
Cadc_sig vh_sig 0 50f

* A C2 group's plates float while both code lines are low, which Newton's zero start gives, so the
* operating point is started from the code drivers' reset state (code 0).
.nodeset v(xk.c2_0_b)={vdd} v(xk.c2_1_b)={vdd} v(xk.c2_2_b)={vdd} v(xk.c2_3_b)={vdd}

* The FD, C1 and the hold capacitors have no DC path in the operating point: start them at their idle levels.
* int_core is simulated extracted and flat, so C1's plates are its nets xnet_c1l and xnet_c1r.
.ic v(fd)={vdd-0.5} v(vh_rst)={vref_level} v(vh_sig)={vref_level} v(xk.xint.xnet_c1l)={vref_level} v(xk.xint.xnet_c1r)={vref_level}

.save v(xk.col) v(fd) v(start) v(tx) v(xk.phi_1d) v(xk.phi_r) v(xk.hold_rst) v(xk.hold_sig) v(vh_rst) v(vh_sig)
+ v(vdd_src) v(vddl_src) v(vref_src) i(vdd) i(vddl) i(vref)
* reltol 5e-4 keeps the gain within 0.06% of a run at half of it. The solver is ngspice's default here,
* whose operating point converged on every mismatch sample of the offset bench where KLU's failed on
* one; the read decks, at the nominal corners, add KLU for its speed.
.options reltol=5e-4
.tran 20n {tstop}

.control
run
let col = v(xk.col)
let phi_1d = v(xk.phi_1d)
let phi_r = v(xk.phi_r)
let hold_rst = v(xk.hold_rst)
let hold_sig = v(xk.hold_sig)
let power = -v(vdd_src)*i(vdd) - v(vddl_src)*i(vddl) - v(vref_src)*i(vref)
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata read.dat col fd start tx phi_1d phi_r hold_rst hold_sig vh_rst vh_sig power
rusage time
.endc

