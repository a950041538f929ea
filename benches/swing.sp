* Kersamp integrator swing: staircase of equal charge packets at code 7
.include ../cells/int_core.spice
.include ../cells/hold.spice
.include slot_phases.spice

.param vref_level=1.2 packet=0.4 down_slots=16 tslot=500n

* supplies and references
Vdd vdd_src 0 {vdd}
Rdd vdd_src vdd 0.5
Vref vref_src 0 {vref_level}
Rref vref_src vref 100
Cref vref 0 10p
Ib vdd ib_in DC 2.5u
Rib ib_in ib 100k

* A slot phase that is already high at t = 0: the pulse is its low part, from the fall at clock
* last + 1 to the rise at clock first of the next slot. phi_1 and phi_1d are started this way so that
* C1 sits between pre and vref in the operating point instead of floating behind four open switches.
.subckt started_phase p params: first=1 last=13 level=3.3 tclk=15.625n edge=2n
Vp p_src 0 PULSE({level} 0 {(last+1)*tclk-edge/2} {edge} {edge} {(31+first-last)*tclk-edge} {32*tclk})
Rp p_src p 1k
.ends started_phase

.subckt started_complement pb params: first=1 last=13 level=3.3 tclk=15.625n edge=2n
Vpb pb_src 0 PULSE(0 {level} {(last+1)*tclk-edge/2} {edge} {edge} {(31+first-last)*tclk-edge} {32*tclk})
Rpb pb_src pb 1k
.ends started_complement

* two slots of reset, then packets below vref, then above
Vphr phr_src 0 PWL(0 {vdd} {2*tslot-1n} {vdd} {2*tslot+1n} 0)
Rphr phr_src phi_r 1k
Xp1 phi_1 started_phase first=1 last=13 level={vdd}
Xp1d phi_1d started_phase first=1 last=14 level={vdd}
Xp1d_b phi_1d_b started_complement first=1 last=14 level={vdd}
Xp2 phi_2 slot_phase_single first=17 last=29 level={vdd}
Xp2d phi_2d slot_phase_single first=17 last=30 level={vdd}

* code 7, the code of M = 64
Rc0 vdd c2_0 1k
Rc0b c2_0_b 0 1k
Rc1 vdd c2_1 1k
Rc1b c2_1_b 0 1k
Rc2 vdd c2_2 1k
Rc2b c2_2_b 0 1k
Rc3 c2_3 0 1k
Rc3b vdd c2_3_b 1k

* input steps between samples, at clock 20 of a slot
Vpre pre_src 0 PWL(0 {vref_level-packet} {(2+down_slots)*tslot+20*tslot/32} {vref_level-packet} {(2+down_slots)*tslot+20*tslot/32+5n} {vref_level+packet})
Rpre pre_src pre 1k

Xdut pre out vref phi_r phi_1 phi_1d phi_1d_b phi_2 phi_2d
+ c2_0 c2_0_b c2_1 c2_1_b c2_2 c2_2_b c2_3 c2_3_b ib vdd 0 int_core

* next stage, both strobes off between holds
Xhold out vh_rst vh_sig 0 vdd 0 vdd vdd 0 hold
Cadc_rst vh_rst 0 50f
Cadc_sig vh_sig 0 50f

* The hold strobes stay open for the whole run, so the hold capacitors have no DC path at all.
.ic v(vh_rst)={vref_level} v(vh_sig)={vref_level}

* Starting points for the operating point. Without them Newton fails from its zero start and only
* gmin stepping finds the bias of the OTA's cascodes.
.nodeset v(out)=1.2 v(xdut.vg)=1.2 v(ib)=0.78
* int_core is extracted and flat, so its OTA's nets are xota_tail and so on
.nodeset v(xdut.xota_tail)=0.41 v(xdut.xota_x1)=0.7 v(xdut.xota_x2)=0.7 v(xdut.xota_x16)=0.7 v(xdut.xota_vcn)=1.57
.nodeset v(xdut.xota_vcp)={vdd-1.08} v(xdut.xota_m1)={vdd-0.72} v(xdut.xota_y1)={vdd-0.29} v(xdut.xota_y2)={vdd-0.29}
.nodeset v(xdut.xota_y12)={vdd-0.28} v(xdut.xota_y14)={vdd-0.28}

.options reltol=1e-5 vntol=1e-7
.tran 2n 34u

.control
run
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata swing.dat out pre vref phi_1d phi_2d phi_r
rusage time
.endc
