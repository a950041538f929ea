* Bench phase sources that replay one 32-clock sample slot

* A phase high from clock first to clock last of every slot, with its complement, each through 1 kohm.
.subckt slot_phase p pb params: first=1 last=13 level=3.3 tclk=15.625n edge=2n
Vp p_src 0 PULSE(0 {level} {first*tclk-edge/2} {edge} {edge} {(last-first+1)*tclk-edge} {32*tclk})
Vpb pb_src 0 PULSE({level} 0 {first*tclk-edge/2} {edge} {edge} {(last-first+1)*tclk-edge} {32*tclk})
Rp p_src p 1k
Rpb pb_src pb 1k
.ends slot_phase

* The same phase with no complement, for drivers and lone NMOS switches
.subckt slot_phase_single p params: first=1 last=13 level=3.3 tclk=15.625n edge=2n
Vp p_src 0 PULSE(0 {level} {first*tclk-edge/2} {edge} {edge} {(last-first+1)*tclk-edge} {32*tclk})
Rp p_src p 1k
.ends slot_phase_single
