* Kersamp hold alone: vh_sig - vh_rst against a 16 mV step at M = 64, referred to the follower gate
.include ../cells/hold.spice

.param tclk=15.625n edge=0.5n level=1.2 step=16m gain={16*0.856}

* Sequencer schedule at M = 64: each strobe is high for 14 clocks, and hold_sig rises 2210 clocks after
* hold_rst falls (rest of the hold slot, transfer, settling, dumped sample 0 and 64 samples).
.param t_rst=200n
.param t_frame={t_rst+144*tclk}
.param t_sig={t_rst+2224*tclk}
.param t_read={t_sig+14*tclk+200n}

* supply
Vdd vdd_src 0 {vdd}
Rdd vdd_src vdd 0.5
Cdd vdd 0 100p

* integrator output through its output resistance: the reset level, then the 64 samples of the signal
* frame as a ramp that ends half a slot before the signal hold
Vout out_src 0 PWL(0 {level} {t_frame+32*tclk} {level} {t_sig-16*tclk} {level+step})
Rout out_src out 3k

* strobes and complements. Both gates start closed so that the held nodes have an operating point, and open
* 50 ns in, as at the end of a previous read.
Vhr hr_src 0 PWL(0 {vdd} 50n {vdd} {50n+edge} 0
+ {t_rst-edge/2} 0 {t_rst+edge/2} {vdd} {t_rst+14*tclk-edge/2} {vdd} {t_rst+14*tclk+edge/2} 0)
Vhr_b hr_b_src 0 PWL(0 0 50n 0 {50n+edge} {vdd}
+ {t_rst-edge/2} {vdd} {t_rst+edge/2} 0 {t_rst+14*tclk-edge/2} 0 {t_rst+14*tclk+edge/2} {vdd})
Vhs hs_src 0 PWL(0 {vdd} 50n {vdd} {50n+edge} 0
+ {t_sig-edge/2} 0 {t_sig+edge/2} {vdd} {t_sig+14*tclk-edge/2} {vdd} {t_sig+14*tclk+edge/2} 0)
Vhs_b hs_b_src 0 PWL(0 0 50n 0 {50n+edge} {vdd}
+ {t_sig-edge/2} {vdd} {t_sig+edge/2} 0 {t_sig+14*tclk-edge/2} 0 {t_sig+14*tclk+edge/2} {vdd})
Rhr hr_src hold_rst 1k
Rhr_b hr_b_src hold_rst_b 1k
Rhs hs_src hold_sig 1k
Rhs_b hs_b_src hold_sig_b 1k

Xdut out vh_rst vh_sig hold_rst hold_rst_b hold_sig hold_sig_b vdd 0 hold

* column ADC inputs
Cadc_rst vh_rst 0 50f
Cadc_sig vh_sig 0 50f

.tran 20n {t_read+10n}
.csparam t_read={t_read}
.csparam step={step}
.csparam gain={gain}
.csparam level={level}

.control
save v(vh_rst) v(vh_sig)
run

* measure the small differences, because a measure keeps only seven digits
let error = v(vh_sig) - v(vh_rst) - step
let offset = v(vh_rst) - level
meas tran error_v find error at=$&t_read > /dev/null
meas tran pedestal_v find offset at=$&t_read > /dev/null
let offset_uv = error_v / gain * 1e6
let pedestal_mv = pedestal_v * 1e3
echo "offset_uv = $&offset_uv"
echo "pedestal_mv = $&pedestal_mv"
rusage time
.endc

.end
