* Kersamp read phases replayed from bench sources on the sequencer's schedule, for read_channel.spice
* Needs the read body's parameters: tclk, tmax, twarm, tstart1 to tstart3, log2m and mval.

* Every edge leaves when the co-simulated sequencer's would. Starts fall on clock rises, so the
* sequencer takes a start on the rise one clock later, and d_cosim delays its outputs by tmax.
.param latency={tclk+tmax} ramp=0.5n

* start, as sequencer_phases.spice drives it
Vstart start_src 0 PWL(0 0 {twarm} 0 {twarm+0.5n} {vddl} {twarm+4*tclk} {vddl} {twarm+4*tclk+0.5n} 0
+ {tstart1} 0 {tstart1+0.5n} {vddl} {tstart1+4*tclk} {vddl} {tstart1+4*tclk+0.5n} 0
+ {tstart2} 0 {tstart2+0.5n} {vddl} {tstart2+4*tclk} {vddl} {tstart2+4*tclk+0.5n} 0
+ {tstart3} 0 {tstart3+0.5n} {vddl} {tstart3+4*tclk} {vddl} {tstart3+4*tclk+0.5n} 0)
Rstart start_src start 1k
Cstart start 0 5f

* Edge of clock n of the read started at t0, counted after the given number of frames of M + 1 slots.
* A read has 128 clocks of pixel reset and settling before its reset frame, 144 for the hold, the
* transfer and settling before its signal frame, and 16 for the hold after it.
.func read_clock(t0, m, n, frames) {t0+latency+(n+32*(m+1)*frames)*tclk}

* A phase high from clock first to clock last of every slot, one pulse train a frame
.subckt slot_phase out params: first=1 last=13
.param width={(last-first+1)*tclk-ramp} slot={32*tclk}
Vwarm_reset a 0 PULSE(0 {vddl} {read_clock(twarm,1,128+first,0)} {ramp} {ramp} {width} {slot} 2)
Vwarm_signal b a PULSE(0 {vddl} {read_clock(twarm,1,272+first,1)} {ramp} {ramp} {width} {slot} 2)
Vread1_reset c b PULSE(0 {vddl} {read_clock(tstart1,mval,128+first,0)} {ramp} {ramp} {width} {slot} {mval+1})
Vread1_signal d c PULSE(0 {vddl} {read_clock(tstart1,mval,272+first,1)} {ramp} {ramp} {width} {slot} {mval+1})
Vread2_reset e d PULSE(0 {vddl} {read_clock(tstart2,mval,128+first,0)} {ramp} {ramp} {width} {slot} {mval+1})
Vread2_signal f e PULSE(0 {vddl} {read_clock(tstart2,mval,272+first,1)} {ramp} {ramp} {width} {slot} {mval+1})
Vread3_reset g f PULSE(0 {vddl} {read_clock(tstart3,mval,128+first,0)} {ramp} {ramp} {width} {slot} {mval+1})
Vread3_signal out g PULSE(0 {vddl} {read_clock(tstart3,mval,272+first,1)} {ramp} {ramp} {width} {slot} {mval+1})
.ends slot_phase

* A line high once a read, from clock rise to clock fall, each after its number of frames
.subckt read_pulse out base params: rise=0 rise_frames=0 fall=0 fall_frames=0
.param warm_width={read_clock(0,1,fall,fall_frames)-read_clock(0,1,rise,rise_frames)-ramp}
.param width={read_clock(0,mval,fall,fall_frames)-read_clock(0,mval,rise,rise_frames)-ramp}
Vwarm a base PULSE(0 {vddl} {read_clock(twarm,1,rise,rise_frames)} {ramp} {ramp} {warm_width} 1 1)
Vread1 b a PULSE(0 {vddl} {read_clock(tstart1,mval,rise,rise_frames)} {ramp} {ramp} {width} 1 1)
Vread2 c b PULSE(0 {vddl} {read_clock(tstart2,mval,rise,rise_frames)} {ramp} {ramp} {width} 1 1)
Vread3 out c PULSE(0 {vddl} {read_clock(tstart3,mval,rise,rise_frames)} {ramp} {ramp} {width} 1 1)
.ends read_pulse

* sample slots
Xphi_1_src phi_1_o slot_phase first=1 last=13
Xphi_1d_src phi_1d_o slot_phase first=1 last=14
Xphi_2_src phi_2_o slot_phase first=17 last=29
Xphi_2d_src phi_2d_o slot_phase first=17 last=30

* levels that change a few times a read
Xbusy_src busy_o 0 read_pulse rise=0 fall=288 fall_frames=2
Xrow_rst_src row_rst_o 0 read_pulse rise=0 fall=64
Xrow_tx_src row_tx_o 0 read_pulse rise=144 rise_frames=1 fall=208 fall_frames=1
Xhold_rst_src hold_rst_o 0 read_pulse rise=128 rise_frames=1 fall=142 fall_frames=1
Xhold_sig_src hold_sig_o 0 read_pulse rise=272 rise_frames=2 fall=286 fall_frames=2
* the clamp opens at clock 16 of the reset frame's sample 0 and closes when the read ends
Xclamp_n_src clamp_n_o 0 read_pulse rise=144 fall=288 fall_frames=2
* the integrator reset opens from sample 1 of each frame to the end of its hold slot
Xphi_r_n_reset phi_r_n_a 0 read_pulse rise=160 fall=144 fall_frames=1
Xphi_r_n_signal phi_r_n_o phi_r_n_a read_pulse rise=304 rise_frames=1 fall=288 fall_frames=2

* done rises as a read ends and falls with the next start
Vdone done_o 0 PWL(0 0 {read_clock(twarm,1,288,2)} 0 {read_clock(twarm,1,288,2)+ramp} {vddl}
+ {read_clock(tstart1,mval,0,0)} {vddl} {read_clock(tstart1,mval,0,0)+ramp} 0
+ {read_clock(tstart1,mval,288,2)} 0 {read_clock(tstart1,mval,288,2)+ramp} {vddl}
+ {read_clock(tstart2,mval,0,0)} {vddl} {read_clock(tstart2,mval,0,0)+ramp} 0
+ {read_clock(tstart2,mval,288,2)} 0 {read_clock(tstart2,mval,288,2)+ramp} {vddl}
+ {read_clock(tstart3,mval,0,0)} {vddl} {read_clock(tstart3,mval,0,0)+ramp} 0
+ {read_clock(tstart3,mval,288,2)} 0 {read_clock(tstart3,mval,288,2)+ramp} {vddl})

* The C2 code is taken at each start: 0 for the warm-up read at M = 1, then 2^(log2m-3) - 1
.param tcode={read_clock(tstart1,mval,0,0)}
Vc2_0 c2_0_o 0 PWL(0 0 {tcode} 0 {tcode+ramp} {log2m > 3 ? vddl : 0})
Vc2_1 c2_1_o 0 PWL(0 0 {tcode} 0 {tcode+ramp} {log2m > 4 ? vddl : 0})
Vc2_2 c2_2_o 0 PWL(0 0 {tcode} 0 {tcode+ramp} {log2m > 5 ? vddl : 0})
Vc2_3 c2_3_o 0 PWL(0 0 {tcode} 0 {tcode+ramp} {log2m > 6 ? vddl : 0})
