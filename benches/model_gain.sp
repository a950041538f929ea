* Kersamp CMS gain at M = 64: one 200-electron read, phases replayed from bench sources
* The sequencer and the phase drivers are replaced by sources on the sequencer's schedule, each through
* 1 kohm with real edges, because the drivers cost most of a read's time points. There is no dark read.
* Its output is 0.1% of the 200-electron step or less at tt and ss_cold, but 0.6% at ff_hot.
.include ../cells/pixel_sf.spice
.include ../cells/column_load.spice
.include ../cells/bias_gen.spice
.include ../cells/preamp.spice
.include ../cells/int_core.spice
.include ../cells/hold.spice
.include fd_model.spice

.param electrons=200 vref_level=1.2 edge=2n
.param tclk=15.625n tslot={32*tclk} mval=64 tstart=0.5u

* schedule of one read in clocks from start, as the sequencer runs it at M = 64
.param reset_frame=128 reset_hold={reset_frame+32*(mval+1)}
.param transfer={reset_hold+16} signal_frame={reset_hold+144}
.param signal_hold={signal_frame+32*(mval+1)} idle={signal_hold+16}
.param tadc={tstart+idle*tclk+200n} tstop={tadc+200n}
.csparam tstart={tstart} tclk={tclk} mval={mval} tadc={tadc}
.csparam reset_frame={reset_frame} signal_frame={signal_frame}

* supplies with their decoupling, reference and bias, each through its source impedance
Vdd vdd_src 0 {vdd}
Rdd vdd_src vdd 0.5
Cdd vdd 0 100p
Vref vref_src 0 {vref_level}
Rref vref_src vref 100
Cref vref 0 10p
Ibias vdd ibias DC 5u
Rbias_out vdd ibias 1g

* row select at vdd with 5 ns edges
Vsel sel_src 0 PWL(0 0 100n 0 105n {vdd})
Rsel sel_src sel 1k

* A phase that runs in every slot of both frames, high from clock first to clock last of the slot.
* Two PULSE sources of mval + 1 pulses each, one a frame, are stacked on the idle level.
.subckt frame_phase p params: first=1 last=13 idle=0 active=3.3
Vidle p_idle 0 {idle}
Vreset p_reset p_idle PULSE(0 {active-idle} {tstart+(reset_frame+first)*tclk-edge/2} {edge} {edge}
+ {(last-first+1)*tclk-edge} {tslot} {mval+1})
Vsignal p_src p_reset PULSE(0 {active-idle} {tstart+(signal_frame+first)*tclk-edge/2} {edge} {edge}
+ {(last-first+1)*tclk-edge} {tslot} {mval+1})
Rp p_src p 1k
.ends frame_phase

Xphi_1 phi_1 frame_phase first=1 last=13 active={vdd}
Xphi_1d phi_1d frame_phase first=1 last=14 active={vdd}
Xphi_1d_b phi_1d_b frame_phase first=1 last=14 idle={vdd} active=0
Xphi_2 phi_2 frame_phase first=17 last=29 active={vdd}
Xphi_2d phi_2d frame_phase first=17 last=30 active={vdd}

* Levels that change a few times a read. Each edge is centred on its clock.
.func at(clock) {tstart+clock*tclk-edge/2}
* integrator reset: open from sample 1 of the reset frame to the transfer, and from sample 1 of the
* signal frame to the end of the read
Vphi_r phi_r_src 0 PWL(0 {vdd} {at(reset_frame+32)} {vdd} {at(reset_frame+32)+edge} 0
+ {at(transfer)} 0 {at(transfer)+edge} {vdd}
+ {at(signal_frame+32)} {vdd} {at(signal_frame+32)+edge} 0
+ {at(idle)} 0 {at(idle)+edge} {vdd})
Rphi_r phi_r_src phi_r 1k
* preamp clamp: opens at clock 16 of the reset frame's sample 0
Vclamp clamp_src 0 PWL(0 {vdd} {at(reset_frame+16)} {vdd} {at(reset_frame+16)+edge} 0
+ {at(idle)} 0 {at(idle)+edge} {vdd})
Vclamp_b clamp_b_src 0 PWL(0 0 {at(reset_frame+16)} 0 {at(reset_frame+16)+edge} {vdd}
+ {at(idle)} {vdd} {at(idle)+edge} 0)
Rclamp clamp_src clamp 1k
Rclamp_b clamp_b_src clamp_b 1k
* hold strobes, 14 clocks each
Vhold_rst hold_rst_src 0 PWL(0 0 {at(reset_hold)} 0 {at(reset_hold)+edge} {vdd}
+ {at(reset_hold+14)} {vdd} {at(reset_hold+14)+edge} 0)
Vhold_rst_b hold_rst_b_src 0 PWL(0 {vdd} {at(reset_hold)} {vdd} {at(reset_hold)+edge} 0
+ {at(reset_hold+14)} 0 {at(reset_hold+14)+edge} {vdd})
Vhold_sig hold_sig_src 0 PWL(0 0 {at(signal_hold)} 0 {at(signal_hold)+edge} {vdd}
+ {at(signal_hold+14)} {vdd} {at(signal_hold+14)+edge} 0)
Vhold_sig_b hold_sig_b_src 0 PWL(0 {vdd} {at(signal_hold)} {vdd} {at(signal_hold)+edge} 0
+ {at(signal_hold+14)} 0 {at(signal_hold+14)+edge} {vdd})
Rhold_rst hold_rst_src hold_rst 1k
Rhold_rst_b hold_rst_b_src hold_rst_b 1k
Rhold_sig hold_sig_src hold_sig 1k
Rhold_sig_b hold_sig_b_src hold_sig_b 1k
* pixel reset and transfer at the logic level, 64 clocks each
Vrow_rst row_rst_src 0 PWL(0 0 {at(0)} 0 {at(0)+edge} {vddl} {at(64)} {vddl} {at(64)+edge} 0)
Vrow_tx row_tx_src 0 PWL(0 0 {at(transfer)} 0 {at(transfer)+edge} {vddl} {at(transfer+64)} {vddl} {at(transfer+64)+edge} 0)
Rrow_rst row_rst_src row_rst 1k
Rrow_tx row_tx_src row_tx 1k

* C2 code 7 for M = 64, static for the whole run
Vcode_on code_on_src 0 {vdd}
Vcode_off code_off_src 0 0
Rc2_0 code_on_src c2_0 1k
Rc2_1 code_on_src c2_1 1k
Rc2_2 code_on_src c2_2 1k
Rc2_3 code_off_src c2_3 1k
Rc2_0_b code_off_src c2_0_b 1k
Rc2_1_b code_off_src c2_1_b 1k
Rc2_2_b code_off_src c2_2_b 1k
Rc2_3_b code_on_src c2_3_b 1k

* pixel and channel, the analog blocks of the channel cell with its estimated wires
Xfd fd row_rst row_tx vdd fd_model electrons={electrons}
Xsf fd sel col vdd 0 pixel_sf
Xload col ib_col 0 column_load
Cw_col col 0 0.5p
Xbias ibias ib_col ib_pre ib_int vdd 0 bias_gen
Xpre col pre vref clamp clamp_b ib_pre vdd 0 preamp
Xint pre out vref phi_r phi_1 phi_1d phi_1d_b phi_2 phi_2d
+ c2_0 c2_0_b c2_1 c2_1_b c2_2 c2_2_b c2_3 c2_3_b ib_int vdd 0 int_core
Xhold out vh_rst vh_sig hold_rst hold_rst_b hold_sig hold_sig_b vdd 0 hold
Cw_pre pre 0 30f
Cw_out out 0 30f

* column ADC inputs
Cadc_rst vh_rst 0 50f
Cadc_sig vh_sig 0 50f

* The FD, C1 and the hold capacitors have no DC path in the operating point: start them at their idle levels.
* int_core is simulated extracted and flat, so C1's plates are its nets xnet_c1l and xnet_c1r.
.ic v(fd)={vdd-0.5} v(vh_rst)={vref_level} v(vh_sig)={vref_level} v(xint.xnet_c1l)={vref_level} v(xint.xnet_c1r)={vref_level}

.save v(col) v(fd) v(vh_rst) v(vh_sig) v(phi_1) v(phi_1d) v(phi_2) v(phi_2d) v(hold_rst) v(hold_sig)
* trtol 1, not ngspice's 7: with bench edges straight onto the switches, trtol 7 moved the gain by 0.58% at
* tt and 0.22% at ss_cold when reltol was halved, trtol 1 by 0.05% and 0.13%. The default solver, because
* with the preamp and the hold extracted KLU took four times as long (178 s against 41 s at tt).
.options reltol=5e-4 trtol=1
.tran 20n {tstop}

.control
run

* Column and FD at clock 13 of every sample that the integrator takes (1 to M of each frame).
* A failed measure keeps its old value, so each one starts from a marker and is counted if it stays there.
let missing = 1e30
let failed = 0
let samples = 0
let col_reset = 0
let col_signal = 0
let fd_reset = 0
let fd_signal = 0
let sample = 1
while sample <= mval
  let instant = tstart + (reset_frame + 32 * sample + 13) * tclk
  let level = missing
  meas tran level find v(col) at=$&instant > /dev/null
  if level = missing
    let failed = failed + 1
  end
  let col_reset = col_reset + level
  let level = missing
  meas tran level find v(fd) at=$&instant > /dev/null
  if level = missing
    let failed = failed + 1
  end
  let fd_reset = fd_reset + level
  let instant = tstart + (signal_frame + 32 * sample + 13) * tclk
  let level = missing
  meas tran level find v(col) at=$&instant > /dev/null
  if level = missing
    let failed = failed + 1
  end
  let col_signal = col_signal + level
  let level = missing
  meas tran level find v(fd) at=$&instant > /dev/null
  if level = missing
    let failed = failed + 1
  end
  let fd_signal = fd_signal + level
  let samples = samples + 1
  let sample = sample + 1
end

* hold capacitors as the ADC sees them, 200 ns after phi_r closes at the end of the read
let vh_rst_adc = missing
let vh_sig_adc = missing
meas tran vh_rst_adc find v(vh_rst) at=$&tadc > /dev/null
meas tran vh_sig_adc find v(vh_sig) at=$&tadc > /dev/null
if vh_rst_adc = missing
  let failed = failed + 1
end
if vh_sig_adc = missing
  let failed = failed + 1
end

if failed > 0
  echo "error: $&failed measures failed"
else
  let column_step_mv = (col_reset - col_signal) / samples * 1e3
  let output_step_mv = (vh_sig_adc - vh_rst_adc) * 1e3
  let fd_step_mv = (fd_reset - fd_signal) / samples * 1e3
  let gain = output_step_mv / column_step_mv
  print samples column_step_mv output_step_mv fd_step_mv gain
end

* phases at the switches, for the post's schedule check
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata phases.dat v(phi_1) v(phi_1d) v(phi_2) v(phi_2d) v(hold_rst) v(hold_sig)
rusage time
.endc
