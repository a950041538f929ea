* Kersamp read bench body: the channel, its supplies and the pixel model
* The including deck sets log2m, electrons, reads (1 to 3), packet and calibrate, and includes the
* phases: sequencer_phases.spice (the sequencer through d_cosim) or replay_phases.spice (bench sources
* on the sequencer's schedule), which drive the near ends (*_o) of the logic lines. A warm-up read
* at M = 1 comes first, because the first frame after the operating point differs from later ones.
* Then come the reads at M = 2^log2m, and the one numbered packet carries the packet (0 for none).
* With calibrate = 1 a bench transfer pulse after the last read moves the packet onto the FD, so
* the follower's gain can be read.
.include ../cells/kersamp.spice
.include fd_model.spice

.param vref_level=1.2 tclk=15.625n tmax=10n mval={2**log2m} tread={(5.5+mval)*1u}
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

* each logic line: 1 kohm and 50 fF of wire into its load
Xbusy busy_o busy logic_wire
Xdone done_o done logic_wire
Xrow_rst row_rst_o row_rst logic_wire
Xrow_tx row_tx_o row_tx logic_wire
Xclamp_n clamp_n_o clamp_n_l logic_wire
Xphi_r_n phi_r_n_o phi_r_n_l logic_wire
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

* pixel model: only the transfer of the packet read moves charge, and it ends before the next start
Vcal cal 0 PWL(0 0 {tcal} 0 {tcal+0.5n} {vddl*calibrate} {tcal+1u} {vddl*calibrate} {tcal+1u+0.5n} 0)
Btx tx 0 V = max(v(row_tx) * (time > {tpacket} && time < {tpacket+tread+1u} ? 1 : 0), v(cal))
Xfd fd row_rst tx vdd fd_model electrons={electrons}

Xk fd sel vref ibias vh_rst vh_sig clamp_n_l phi_r_n_l phi_1_l phi_1d_l phi_2_l phi_2d_l hold_rst_l hold_sig_l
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

.save v(xk.col) v(fd) v(start) v(tx) v(xk.phi_1) v(xk.phi_1d) v(xk.phi_2) v(xk.phi_2d) v(xk.phi_r)
+ v(xk.hold_rst) v(xk.hold_sig) v(vh_rst) v(vh_sig)
+ v(vdd_src) v(vddl_src) v(vref_src) i(vdd) i(vddl) i(vref)
* reltol 5e-4 for the replayed M = 128 read; the sequencer's phases and the offset deck set their own
* tolerances after this line (design notes, Truncation tolerance of the reads). The solver is ngspice's default here,
* whose operating point converged on every mismatch sample of the offset bench where KLU's failed on
* one; the read decks, at the nominal corners, add KLU for its speed.
.options reltol=5e-4
.tran 20n {tstop} 0 {tmax}

.control
run
let col = v(xk.col)
let phi_1 = v(xk.phi_1)
let phi_1d = v(xk.phi_1d)
let phi_2 = v(xk.phi_2)
let phi_2d = v(xk.phi_2d)
let phi_r = v(xk.phi_r)
let hold_rst = v(xk.hold_rst)
let hold_sig = v(xk.hold_sig)
let power = -v(vdd_src)*i(vdd) - v(vddl_src)*i(vddl) - v(vref_src)*i(vref)
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata read.dat col fd start tx phi_1 phi_1d phi_2 phi_2d phi_r hold_rst hold_sig vh_rst vh_sig power
rusage time
.endc

