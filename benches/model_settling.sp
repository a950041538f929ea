Kersamp model parameters, sampling settling: C1 taking the preamp output, slot by slot
.lib cornerMOShv.lib mos_tt
.lib cornerCAP.lib cap_typ
.include ../cells/pixel_sf.spice
.include ../cells/column_load.spice
.include ../cells/bias_gen.spice
.include ../cells/preamp.spice
.include ../cells/int_core.spice
* Runs by hand in benches/ with the kit's .spiceinit. The model bench puts the corner's models
* and cells in place of the .lib and ../cells lines.

* Six sample slots on the sequencer's schedule. The FD steps down by 200 electrons' worth during
* the transfer of slot 2, so slots 1 and 4 see the preamp output before and after a step.
.param vdd=3.3 step=12m edge=2n
.param tclk=15.625n tslot={32*tclk} t0=1u tstop={t0+6*tslot}
.csparam tclk={tclk} tslot={tslot} t0={t0}

* supplies, reference and IBIAS
Vsupply vdd_src 0 {vdd}
Rsupply vdd_src vdd 1
Vref_src vref_src 0 1.2
Rref vref_src vref 100
Cref vref 0 10p
Ibias vdd ibias 5u
Rbias_par vdd ibias 1g
Xbias ibias ib_col ib_pre ib_int vdd 0 bias_gen

* FD driven through 10 ohm at its reset level, then down by the step
Vfd fd_src 0 PWL(0 {vdd-0.5} {t0+2*tslot+16*tclk} {vdd-0.5} {t0+2*tslot+16*tclk+edge} {vdd-0.5-step})
Rfd fd_src fd 10

* pixel and column
Vsel sel_src 0 {vdd}
Rsel sel_src sel 1k
Xpix fd sel col vdd 0 pixel_sf
Xload col ib_col 0 column_load
Cw_col col 0 0.5p $ estimated wire, column line

* clamp open and integrator reset released before slot 0
Vclamp clamp_src 0 PWL(0 {vdd} {t0-0.25u} {vdd} {t0-0.25u+edge} 0)
Rclamp clamp_src clamp 1k
Vclamp_b clamp_b_src 0 PWL(0 0 {t0-0.25u} 0 {t0-0.25u+edge} {vdd})
Rclamp_b clamp_b_src clamp_b 1k
Vphi_r phi_r_src 0 PWL(0 {vdd} {t0-0.1u} {vdd} {t0-0.1u+edge} 0)
Rphi_r phi_r_src phi_r 1k
Xpre col pre vref clamp clamp_b ib_pre vdd 0 preamp
Cw_pre pre 0 30f $ estimated wire, preamp to int_core

* phases of every slot, high from clock first to clock last, edges centred on the clock
.subckt slot_phase p params: first=1 last=13 idle=0 active=3.3
Vidle p_idle 0 {idle}
Vpulse p_src p_idle PULSE(0 {active-idle} {t0+first*tclk-edge/2} {edge} {edge} {(last-first+1)*tclk-edge} {tslot})
Rp p_src p 1k
.ends slot_phase
Xphi_1 phi_1 slot_phase first=1 last=13 active={vdd}
Xphi_1d phi_1d slot_phase first=1 last=14 active={vdd}
Xphi_1d_b phi_1d_b slot_phase first=1 last=14 idle={vdd} active=0
Xphi_2 phi_2 slot_phase first=17 last=29 active={vdd}
Xphi_2d phi_2d slot_phase first=17 last=30 active={vdd}

* C2 code 7, static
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
Xint pre out vref phi_r phi_1 phi_1d phi_1d_b phi_2 phi_2d
+ c2_0 c2_0_b c2_1 c2_1_b c2_2 c2_2_b c2_3 c2_3_b ib_int vdd 0 int_core
Cw_out out 0 30f $ estimated wire, int_core to hold
Cload out 0 1p $ the hold's two capacitor units stand for the hold cell, whose switches stay open

* C1 has no DC path in the operating point; the model bench renames its plates for the extracted core
.ic v(xint.xnet.c1l)=1.2 v(xint.xnet.c1r)=1.2

.options reltol=1e-4 method=gear
.tran 1n {tstop}

.control
set c1_left = xint.xnet.c1l
set c1_right = xint.xnet.c1r
run
let pre_level = v(pre) - v(vref)
let c1_level = v({$c1_left}) - v({$c1_right})

* pre - vref just before phi_1 rises (clock 0 of the slot), C1's voltage where its vg-side switch opens (clock 14)
let missing = 1e30
let slot = 1
while slot <= 4
  let instant = t0 + slot * tslot
  let before = missing
  meas tran before find pre_level at=$&instant > /dev/null
  let instant = t0 + slot * tslot + 14 * tclk
  let sampled = missing
  meas tran sampled find c1_level at=$&instant > /dev/null
  if slot = 1
    let pre_1 = before
    let c1_1 = sampled
  end
  if slot = 4
    let pre_4 = before
    let c1_4 = sampled
  end
  let slot = slot + 1
end
let settling_error = 1 - (c1_4 - c1_1) / (pre_4 - pre_1)
let pre_step = pre_4 - pre_1
echo "pre_step = $&pre_step"
echo "settling_error = $&settling_error"
.endc
.end
