Design notes
============

Each entry is a failure met while building the channel: what was seen, its cause, and what we changed.
Figures name the bench that made them. Noise figures are .noise estimates passed through the CMS
transfer function, referred to the follower gate.

Pixel, column and bias
----------------------

**First noise run before the other blocks (review R4 and R5).** The noise_pixel bench (pixel_sf,
column_load and the FD model, the column noise band-limited by a 6 MHz pole for the preamplifier) was run at
ss_hot, ff_hot and ss_cold before the amplifiers were sized. With the planned 2/0.5 um follower it gave
79.6 uV at M = 64 at ss_hot, and at ss_cold 66.2 uV with a ratio of M = 4 to M = 64 of 1.47. The follower
is now 3/0.45 um (1.35 um2), which gave 74.4 uV at ss_hot, 71.4 uV at ff_hot and 61.9 uV at ss_cold, with
ratios of 1.48 to 1.52. G_nSF read off the same runs is 2.1, above the 1.9 of the plan, because the hv
device's overlap capacitance is large. Pure 1/f noise gives F_CMS(4) / F_CMS(64) = 1.85 in variance, only
1.36 in rms, so the ratio can reach 2.0 only through the channel's white terms. The channel noise bench at
tt gives 1.90 (noise run of this commit), so the ratio row stays open until the model is built and the
1/f floor is lowered (a shorter frame gap, then a PMOS follower).

**Packet 1.33 times too large.** ngspice's B-source ``limit(x, 0, 1)`` did not clamp, so the first FD
calibration was wrong. It was caught by comparing the transient step with the small-signal capacitance.
The model now uses ``min(max(...))``, and 0.645 fF with the follower's own gate capacitance gives 60.0 uV
per electron at tt (59.85 to 59.98 over the corners).

**FD at 0 V in the operating point.** A 1e15 ohm path from the FD carries less than gmin and abstol, so
the operating point put the FD anywhere (0.2 V was seen). For .noise and .ac the FD model has a 1e16 H
inductor to the reset level (``fd_model_dc``), a short at DC and noiseless. In transient the inductor
stalls the time step, so the read benches start the FD with ``.ic`` instead.

**Column time constant 29.6 ns at ss_hot** against the 25 ns budget. With 8 uA into 1.5 pF the floor is
about 29 ns because the gate's bootstrap leaves gm / G_nSF to drive the column. The gain rows hold the
effect; 10 to 11 uA of column current would reach 25 ns.

Amplifiers
----------

**Integrator A0 67.6 dB.** An NMOS cascode of L = 0.5 um had gm ro of about 48. L = 1 um and a doubled input
pair gave 74.2 dB. **Preamp A0 72.2 dB.** The input pair had 0.26 V across it. A longer triode device in the
cascode-bias branch (0.36 V) and a doubled pair gave 76.8 dB.

**Integrator phase margin 46 degrees in reset at code 0**, with only wiring on the output (UGF 123 MHz). One
0.5 pF unit on the OTA output brought it to 69 degrees at tt and 68 degrees at ff_hot. The preamp has the
same unit, which also brings its GBW with C1 from 39 MHz to 16 to 20 MHz.

**Stability bench DC paths.** With 1e15 ohm across the feedback capacitors Newton failed and the fallback
left the preamp at 0.64 V; at 1e10 ohm GIDL of the off PMOS switches at ff_hot (about 40 pA into the summing
node) pulled the integrator output to 0.71 V. The stability bench uses 1e9 ohm, 300 times the impedance of
0.5 pF at 1 MHz, and checks that both outputs sit within 0.1 V of vref before taking a margin.

Channel and benches
-------------------

**Operating point of the whole channel failed.** Three causes: C1 floats in the idle state (every sampling
switch open), the hold capacitors float between strobes, and d_cosim puts out zeros until its first
evaluation, after the operating point, so the clamp and phi_R looked open. The read benches set ``.ic`` on
the FD, C1's plates and the hold outputs. The sequencer puts out the clamp and phi_R active low
(clamp_n, phi_r_n), each from a flip-flop that resets low, so zeros mean the idle state. The clamp's
phase driver has its outputs crossed and phi_R has its own inverting driver (phase_driver_inverting).
At first the bench wrapper inverted the two lines and the bridges inverted them back, and the flow then
built both outputs from a reset-low flip-flop and an inverter, against the rule that every output comes
straight from a flip-flop.

**Time step collapsed at the first phase edge** (2.5e-20 s at the driver input) with 0.2 ns bridge edges.
Edges of 0.5 ns and 1 ns run. The bridges now have 0.5 ns edges into 1 kohm, and the departure from the
plan's 0.2 ns is listed in ``signoff/pending``.

**One read took 20 CPU minutes.** Every phase edge costs about 100 time points of 10 to 100 ps, and the
channel has about 270 PSP devices (168 of them in the twelve phase drivers). reltol 1e-3 halves the points
and KLU saves another 10%. At reltol 1e-3 the M = 16 gain at tt was 15.973 and at 5e-4 it was 15.948, 0.15%
apart, so the read benches run at 5e-4. At 2.5e-4 the run stops with a time step of 2.5e-20 s at the first
phi_R edge after the reset hold, with or without the input wires and supply decoupling below, so the
halving check of the plan is still open. Even at 5e-4 one M = 64 read with its dark read takes about 17
CPU minutes, and the whole signoff run about 330 against the 100 budgeted.

**Supply and logic lines.** The first reads stopped on time steps of 2.5e-20 s at phase edges. Each
logic line now has 1 kohm and 50 fF of wire, and the bench supplies have decoupling (100 pF on vdd,
10 pF on vddl).

**Clock edges.** An analog 64 MHz clock into the bridge costs 24 time points a cycle, ten times the points
of a clock from a digital oscillator. The read benches clock the sequencer from an XSPICE ``d_osc``; the
clock reaches no analog block. This departs from the plan's analog clock and is listed in
``signoff/pending``.

**FD moves at sampling edges.** Every switching edge kicks the shared supply and the preamplifier, and the
FD follows for a few nanoseconds through the follower's capacitances (about 0.5 mV at a phi_1d fall, 37 uV
at a hold edge). The droop figure therefore reads the FD three clocks before the last signal sample.

**FD drift in the read.** Between the transfer and the last signal sample the FD rises by about 0.2 uV/us
in the channel, 0.2% of the packet over an M = 16 frame (read_m16 at tt, reltol 1e-3 and 5e-4 alike). A quiet
pixel with the same model and no switching shows no drift, so the charge comes from the switching activity
around the floating node, through the follower, and not from the bench model's leak path. The fd_droop row
stays open with this figure.

**Every read ran twice.** A ``.meas`` card after the ``.control`` block made ngspice run the transient a
second time in batch mode. The card is gone; the done output is checked by the sequencer's own bench.

**The sequencer ran ahead of the analog solution.** ngspice backs up when it rejects a time step, but a
Verilator model cannot be rolled back, and the log showed "XSPICE time is behind vtime" about every 0.5 us.
The d_cosim model is now declared irreversible (``irreversible=1``), so it is advanced on accepted time only.

**The sequencer counted 32 clocks in 31.** The messages went on after that, and the read waveforms of the
CI run of 818972c showed slots of 31 clocks: 255 of 258 in read_m64 at ss_cold, the 64 slots of the packet
read's signal frame at tt, 12 of 66 in read_m16 at ss_cold. The lost clock fell inside phi_2, which was high
for 12 clocks instead of 13. A digital trace of the bench (``eprvcd`` of the clock and the phases, read_m16
at ss_cold, first 20 us) showed a steady 15.625 ns clock and every phase edge 0.3 ns after a clock rise,
but 32 rises of the model in 31 clock periods: the model, not the clock, ran a clock twice. The clock's
edges make no time points, so the step that takes in an edge can end up to the 20 ns maximum step after
it. When it ends later than the output delay, d_cosim cuts the step back to just after the edge, ngspice
redoes it from the last point before the edge, and each "behind vtime" line marks a model that was then
handed again edges it had already run. The trials on the same 20 us: a 2 ns delay left 38 of those lines
but no short slot, 7 ns 16 lines, and 20 ns none, but with a delay longer than a clock period output
edges went missing (40 of 42 phi_1 edges in the trial, and 99 of 134 phi_1 pulses in one offset sample),
probably because two output changes were then in flight at once. We did not trace that loss further. The fix is in the benches:
the read body's maximum step is now 10 ns and the model's output delay 10 ns, so no step that takes in a
clock edge can end later than the edge's outputs, and d_cosim never cuts a step back. The 20 us trial had
no "behind vtime" line and every edge, at 3% more Newton iterations than with the 20 ns step. Every read
post now holds each sample slot to the sequencer's schedule (32 clocks a slot, each phase's width and phi_2
16 clocks after phi_1, 14 clocks of each hold strobe) and fails the run on a departure of a quarter clock.
read_m16 at ss_cold then read 72 slots with the largest departure 1.5 ns and a read time of 21.496 us
(1,376 clocks), and its gain went from 15.875 to 15.867 (schematic drivers, extracted core, with the
inverting phi_R driver).

**One offset sample stopped, and the M = 128 read ran out of time.** In the clean-clone CI run, mismatch
sample 15 of the offset bench stopped at 3.28 us with a time step of 2.5e-20 s (reproduced alone; a change
of integration method, maximum step, edge time or solver each lets it pass, so the stall is numerical and
not the circuit's). The other 19 samples give a mean of -0.0067 mV and 3 sigma bounds of -0.012 and
-0.001 mV. read_m128 needs more than its 50 minutes for 275 us of transient. Both rows stay open.

Cost of a sampling slot
-----------------------

**Reads ran past their time limits.** On the first landing one M = 64 read with its dark read took about
20 CPU minutes, and a clean-clone CI run on a busy 8-core machine ran read_m64 past its 30 minutes at
every corner. We measured where a sampling slot spends its time on a trial copy of the c2_steps deck cut
to two segments (28 slots at tt), with ``rusage all``. With the first phase drivers it took 17,566 time
points, 61,524 Newton iterations and 143 s at reltol 1e-4, and 9,465 points, 34,579 iterations and 98 s at
the read benches' reltol 5e-4 with KLU. About 83% of the time was the loading of the PSP devices, so the
time goes as the iterations times the number of devices, and 168 of the 268 devices were in the twelve
drivers, eight of which sit still in any one slot. Each phase edge cost about 35 accepted points at
5e-4: a few across the bridge edge, a restart at about 10 ps after it, 1 to 1.5 ns of 10 to 100 ps
steps while the driver's stages switch one after the other, and ten doublings back to the 20 ns step.

Three changes to the circuit cut the devices to 156 and the stages an edge passes through:

- The phase driver lost its input inverter and its two pre-drivers. The latch's clear device takes the
  input on its source with its gate at vddl, and each latch node drives one output inverter. It has 8
  devices instead of 14 and two switching stages instead of four. With these drivers the trial took 32,760
  iterations, 8,991 points and 65 s.
- Every switch whose two nodes sit at vref while it conducts is a lone NMOS: the vg-side and vref-side
  C1 switches, the integrator reset switch, the vg-side switch and both parking switches of every C2
  group. Only the switches to pre (phi_1d) and to out (the C2 groups' output side and the holds), which
  move with the signal, are transmission gates. phi_R, phi_1, phi_2 and phi_2d then need no complement,
  and their drivers (phase_driver_n) have no second inverter.
- The four C2 code bits change only while phi_R is high, microseconds before they are used, so their
  drivers (code_driver) are the bare latch of four devices and the latch nodes drive the code lines.

With all three the trial took 28,872 iterations, 8,137 points and 48.6 s. The whole M = 16 read (warm-up
read, dark read and packet read, tt) took 193,232 iterations and 653 s with the first circuit and
149,136 iterations and 312 s with the new one, run side by side on the same busy machine. The gains
moved from 16.000 to 15.982 (read_m16 at tt). phase_gap and phase_delayed_fall stay at 29.8 to 30.2 ns
and 14.6 to 14.9 ns over the corners (phase_driver bench, schematic), and c2_steps at ss_cold is
-0.60% to -0.49% (c2_steps bench).

Slowing the drivers had made things worse on the first landing, and so did faster output inverters and
stronger latch pull-ups in trials here (a driver-only deck of four drivers over two slots: 608 points
with the new driver, 721 to 726 with those changes). Smooth tanh inputs with no breakpoints cut the
points by a quarter but not the iterations, because more steps were rejected.

**Operating point of the channel with NMOS-only parking switches.** The first read with the new
switches failed its operating point with a singular matrix at a C2 group's plate. Newton starts from
zero on every node, where both code lines of a group are low, and then both the group's series switch
and its parking switch are off and the plates float. With transmission gates one PMOS half was always
on. The benches that contain the channel now give ``.nodeset`` on the code complements at vdd, the code
drivers' reset state, and the operating point converges through gmin stepping.

**Solver settings.** reltol 1e-3 in place of 5e-4 took 13% less time on the M = 16 read but moved its gain
from 15.960 to 15.939 (0.13%, read_m16 at tt, with the v2 drivers and the column read at clock 13), more
than the 0.1% allowed, so it was not adopted. On the c2_steps trial, abstol 1e-11 and vntol 1e-5 changed
nothing, trtol 10 cut the iterations by 13% and trapezoidal integration by 19%. Neither has been run
against the gains at tt and ss_cold yet, so both stay out. c2_steps stays at reltol 1e-4: at 5e-4 with KLU its
steps moved from -0.61% to -0.45% to -0.74% to -0.60% (tt), and the time saved was 54 s of 160 s.

**Why a read costs twice a bench-driven slot.** Inside a read's frame a slot cost about 460 accepted
points against about 250 in the c2_steps trial, with restarts at 1 ps after an edge. Bridge edges of
2 ns, 1 fF in place of the 50 fF logic wire, a 1 ns d_cosim delay, 1 ns clock delays and a 0.9 duty
cycle each left the count within a few percent (short M = 16 reads to 16 us at tt, 11,300 to 11,800
points). The cause is ngspice itself: in any deck with an XSPICE device it cuts trtol from 7 to 1
("Reducing trtol to 1 for xspice 'A' devices" in the log), so the truncation error is held seven times
tighter than in a plain analog deck. The same short read with ``set xtrtol=7`` took 21,679 iterations
against 35,842. It was not adopted then, because it moved the gains; these trials ran while the sequencer
still lost clocks, and the reads now run at trtol 7 (Truncation tolerance of the reads, after the clock fix):

.. list-table::
   :header-rows: 1

   * - Run (schematic)
     - trtol 1 (as ngspice sets it)
     - Looser
   * - read_m16, ss_cold
     - 15.994
     - 15.937 (xtrtol 2), 15.942 (3), 15.939 (7)
   * - read_m64, tt
     - 15.964
     - 16.175 (xtrtol 7)
   * - offset at tt, no mismatch
     - -0.01097 mV
     - -0.01110 mV (xtrtol 7)

The read's signal is about 0.5 fC a sample on charges of about 0.6 pC that every edge moves, so a
truncation error that is small against the charges is not small against the signal. The reads keep
trtol 1 then. The halving check at trtol 1 passed on that read: reltol 2.5e-4 gave 15.981 against 15.982 at 5e-4 (read_m16
at tt, 0.01%), and the 2.5e-4 run no longer stops.

**The M = 128 read was slow because of KLU at code 15.** read_m128 ran into its 50 minutes in CI. Its
first 30 us took 528 s against 181 s for the same stretch of an M = 64 read, with only 14% more accepted
points. ``rusage all`` on both cut to 14 us (tt, schematic) showed the cause: 89,272 Newton iterations for
10,386 points at M = 128 against 28,843 for 9,295 at M = 64, so Newton needed 8.6 iterations a point
instead of 3.1. The same M = 128 stretch with ngspice's default solver took 28,813 iterations and 44 s,
and an M = 64 read with the code forced to 15 and KLU took 82,139 iterations. Code 15, where all 16 C2
units are in, is what KLU solves badly, not the sequencer's M = 128 schedule. read_m128 now uses the
default solver. At code 7 KLU and the default solver took the same iterations (28,276 and 27,968 at
ss_cold), so read_m16 and read_m64 keep KLU.

**KLU for the offset samples.** With the extracted core, KLU's operating point converged on all 20 mismatch
samples (the offset deck cut to 0.3 us, tt), where on the schematic it had failed on sample 5. It brings no
speed at tt, though: samples 1 and 2 took 453 s and 435 s with KLU against 474 s and 427 s with the default
solver, and their offsets differed by 20 nV and 13 nV. The offset deck keeps the default solver.

**Trapezoidal integration.** An M = 16 read with ``method=trap`` took 199 s and 36,716 points against
248 s and 48,452 points with gear, and its gain was 15.962 against 15.951 (0.07%, read_m16 copies at tt,
schematic, KLU). The dark read moved from -0.037 mV to -0.061 mV at the output, 1.5 uV at the gate. The
offset mean cannot be held to 0.1% by any solver setting, because it is itself near the numerical floor
(-0.011 mV with mismatch off), and a 20% saving does not bring the check near its budget, so the reads
keep gear.

**A check that fits a 2-core machine.** The clean-clone run of d0afeb5 took 126 CPU minutes on an 8-core
machine with nothing else running and 349 on the machine of the 818972c table, about 690 runs of
int_core_step at tt on either, so on a slow 2-core machine it would need about three hours. The offset
samples were 56% of it. Their row does not name the sequencer, so the offset bench now replays the
sequencer's schedule from bench sources at the logic level into the channel's own drivers
(``benches/replay_phases.spice``, each line through the same 1 kohm and 50 fF as the bridges), and
``tests/test_replay.py`` holds every edge of the replay to the sequencer's own trace in Icarus at M = 16,
64 and 128. With no XSPICE device ngspice keeps its trtol of 7. The settings were compared on three
mismatch samples at tt against the sequencer bench (10 ns maximum step, reltol 5e-4), offsets in uV at
the gate:

.. list-table::
   :header-rows: 1

   * - Setting
     - Sample 1
     - Sample 2
     - Sample 3
     - CPU s a sample
   * - sequencer bench
     - -10.09
     - -8.36
     - -11.15
     - 180 to 184
   * - replay, reltol 5e-4
     - -9.85 (+0.24)
     - -8.90 (-0.54)
     - -11.09 (+0.06)
     - 122 to 127
   * - replay, reltol 1e-3 (adopted)
     - -10.64 (-0.55)
     - -7.50 (+0.86)
     - -11.30 (-0.14)
     - 80 to 82
   * - replay, trapezoidal integration
     - -0.77 (+9.3)
     - -1.70 (+6.7)
     - +0.70 (+11.8)
     - 90 to 91
   * - replay, 20 ns maximum step
     - stopped at 18.55 us
     - +6.85 (+15.2)
     - -11.63 (-0.48)
     - 100 to 102

Each sample and the mean (+0.06 uV) moved by less than 1 uV with the replay at reltol 1e-3, which is
adopted. The margin is thin (0.86 uV on sample 2), but the row's limit is 0.5 mV. The replayed phase
edges agreed with the sequencer bench's within 20 ps at the drivers, the column within a median of
0.7 uV, and the run took 30,000 time points against 65,000. All 20 samples took about 1,680 CPU s against
3,640 s (offset at tt, extracted core, a busy 8-core machine). KLU brought nothing here either: samples 1 to
3 took 91 to 93 s with it against 85 to 86 s without, and moved by 0.05 to 0.33 uV.

read_m128 replays the schedule as well. Its read time stayed at 133.496 us, its output step moved from
16.063 to 16.068 mV and its FD movement from 1.42% to 1.39%, and it took 195 s against 349 s (tt). read_m16
and read_m64 still read through the sequencer.

c2_steps now reads one sample before and one after the packet of each code, in segments of 6 slots
instead of 14. The steps moved by less than 0.08% (code 0 -0.305% to -0.253% at tt, -0.308% to -0.234% at
ss_cold, code 15 +0.254% to +0.260% and +0.221% to +0.226%), because the old mean took later samples, and
the review's group swap still reads -33.25% at code 3. It takes 37 s at tt and 72 s at ss_cold against 80 s
and 146 s. Three samples in 5 slots fitted the row too, but the sample after the packet then fell while
pre still settled.

We tried trapezoidal integration on the reads once more, now that the offset bench has its own settings.
It took about a quarter less time, but moved the gains beyond the 0.1% that a setting may move them:

.. list-table::
   :header-rows: 1

   * - Read (schematic drivers, extracted core)
     - gear
     - trapezoidal
   * - read_m16, tt
     - 15.878
     - 15.877 (-0.005%)
   * - read_m16, ss_cold
     - 15.867
     - 15.887 (+0.125%)
   * - read_m64, tt
     - 15.834
     - 15.905 (+0.45%)
   * - read_m64, ss_cold
     - 15.893
     - 15.901 (+0.05%)

The reads keep gear, so read_m16 and read_m64 cost what they did, and they are now the larger part of
the check. With the old clamp and phi_R drivers and the bridges inverting the two lines, read_m64 at tt
gave 15.819, 0.1% from the new drivers' 15.834.

The clean-clone run of 7df696e on two cores (``taskset -c 0,1``) passed in 40 minutes with 74.5 CPU
minutes, 407 runs of int_core_step at tt (11.0 s in that run), where d0afeb5 took about 690. That is 59%
of it, short of the half we aimed for. The offset samples are 40% of it and read_m16 and read_m64 39%,
and the largest run (read_m64 at ff_hot) is 7.8%. On a slow 2-core machine the benches alone would take
about 100 minutes.

**Truncation tolerance of the reads, after the clock fix.** The trials above that kept the reads at trtol 1
(the table in Why a read costs twice a bench-driven slot) were run while the sequencer still lost clocks,
so a setting that moved the steps could also move the schedule. With every slot at 32 clocks we ran them
again and added the halving check of the plan on the read as it was: trtol 1 at reltol 2.5e-4. ngspice's
``xtrtol`` option gives a deck with XSPICE devices its trtol of 7 back. Gains of read_m16 and read_m64 (``signoff
sim`` at one corner, extracted core, schematic drivers, eight runs side by side on an 8-core machine, so the
CPU seconds are only comparable within a column):

.. list-table::
   :header-rows: 1

   * - Setting
     - M = 16, tt
     - M = 16, ss_cold
     - M = 64, tt
     - M = 64, ss_cold
     - Points, M = 64 at tt
   * - trtol 1, reltol 5e-4 (as landed)
     - 15.8776
     - 15.8670
     - 15.8337
     - 15.8930
     - 127,128
   * - trtol 1, reltol 2.5e-4
     -
     -
     - 15.9061
     -
     - 154,636
   * - trtol 7, reltol 2.5e-4
     -
     - 15.8671
     - 15.9058
     - 15.8929
     - 88,346
   * - trtol 7, reltol 5e-4
     - 15.8766
     - 15.8676
     - 15.9057
     - 15.8933
     - 72,651
   * - trtol 7, reltol 1e-3 (adopted)
     - 15.8767
     - 15.8669
     - 15.9053
     - 15.8925
     - 58,652

The read as it was failed its own halving check at M = 64 and tt: halving reltol moved the gain by 0.45%,
from 15.834 to 15.906. It also explains why the trapezoidal trial above gave 15.905 there; that figure was
right and the gear run at trtol 1 was not. Every trtol 7 run agrees with the halved trtol 1 run within 0.01%,
and halving reltol at trtol 7 moves no gain by more than 0.01%, so the reads now run at xtrtol 7 and reltol
1e-3 (``benches/sequencer_phases.spice``). They take 46% of the time points: read_m64 at tt 193 s against
398 s in the same batch. At ff_hot, trtol 7 at 5e-4 gave 15.912 (M = 64) and 15.881 (M = 16), against 16.05
and 15.97 in the CI run of 7df696e, so the spread of the gains over the corners in that run was mostly this
error. The dark output moves by a few uV at the output (-0.124 to -0.121 mV at M = 64, tt). What does move is
the pedestal that injection builds up over a frame, the same in both frames: the hold levels at M = 64 and tt
sit 1.4 mV lower at reltol 1e-3 than at 2.5e-4 (1.2308 V against 1.2322 V), and no row reads them.

With the preamp and the hold extracted, the clean-clone run of a661498 took 356 runs of the reference, 3%
over the 345 allowed, so we tried reltol 2e-3 on the reads. At tt and ss_cold it gave 15.849 and 15.841
at M = 16 and 15.878 and 15.866 at M = 64, against 15.847, 15.841, 15.876 and 15.866 at 1e-3 in that run
(``signoff sim``, extracted blocks), which the plan's rule for a solver setting accepts, and about a
quarter less time. The clean-clone run with it (8cbf1a9) then read a gain of 8.30 at M = 64 and ff_hot,
with every slot on the sequencer's schedule: the dark read came out at +2.95 mV and the packet read at
11.50 mV, where 1e-3 gives a dark read of -0.57 mV and a gain of 15.875 there. The errors that the common part of the frames
collects (the hold levels moved by 4.8 mV at tt already) no longer cancelled. The reads went back to 1e-3,
which every corner of the run of a661498 read within 0.4% of each other (15.82 to 15.88 at M = 64). A
setting for the reads is now tried at all four corners, not at tt and ss_cold alone.

With the preamp and the hold extracted, the offset samples no longer hold the 1 uV rule at reltol 1e-3.
Samples 1 to 3 at tt, in uV at the gate (``signoff sim``, extracted blocks):

.. list-table::
   :header-rows: 1

   * - reltol
     - Sample 1
     - Sample 2
     - Sample 3
     - Mean
     - CPU s a sample
   * - 2.5e-4
     - -14.14
     - -8.44
     - -9.78
     - -10.79
     - 143 to 148
   * - 5e-4
     - -14.88
     - -8.15
     - -11.81
     - -11.61
     - 121 to 131
   * - 1e-3 (the bench)
     - -15.13
     - -3.69
     - -10.38
     - -9.73
     - 105 to 123 (CI run of a661498)
   * - 2e-3
     - -16.86
     - -11.07
     - -13.13
     - -13.69
     - 89 to 95

No step moves every sample by less than 1 uV: 5e-4 is within 2.0 uV of 2.5e-4 and 1e-3 within 4.8 uV, with
the mean 0.8 and 1.1 uV away. A few uV at the gate is the floor of this read, about 1% of the row's
0.5 mV. The bench keeps 1e-3, because 5e-4 would add about a third to the offset samples, half of the
check, and the item stands open in ``signoff/pending`` (offset_tolerance).

A longer maximum step for the replayed offset samples was tried again (10 ns is needed only with the
sequencer's d_cosim): at 40 ns, samples 1 to 3 took 14% fewer points and moved by -0.26, -0.46 and -0.99 uV
at the gate, -1.14 uV for sample 3 against the sequencer bench, and at 20 ns sample 1 stopped with a time
step too small at 15.5 us. The offset bench keeps 10 ns.

Benches
-------

**The stability bench had its own copy of the networks.** It wired the OTAs into its own C1, C2 bank,
switches and hold, so a change to int_core or preamp did not reach it. The preamp is now split like
int_core into preamp_ota and preamp_network, and the bench instantiates both halves of each cell and
the hold, with the probe between each OTA's output and its network. The copy had matched int_core but
left out the 30 fF wire from int_core to the hold, and had 70 fF on pre where the channel has 50 fF.
With the channel's wires and the first switches the worst margins were 82.9 degrees for the preamp
(clamp) and 68.9 degrees for the integrator (reset at code 0), both at ff_hot. Breaking the loops at
the OTA inputs instead gave the same margins within 0.25 degree at tt. The planted fault that removes
the integrator OTA's output capacitor still drops pm_integrator to 45 to 48 degrees at every corner.

**First operating point of the stability bench.** With every phase source at 0 V, every switch was
open, and the operating point converged only because each switch was a transmission gate with its
PMOS half on. With lone NMOS switches it fell back to a transient solution. The bench now starts in
the reset state with the clamp closed.

**Swing bench operating point.** The swing bench reached its operating point only through ngspice's
transient fallback. C1 floated because phi_1 and phi_1d started low, and the hold capacitors float for
the whole run because both strobes stay open. With those given paths Newton still needed gmin stepping
to find the integrator OTA's cascode bias. phi_1 and phi_1d now start high, the hold outputs start at
vref with ``.ic``, and the OTA has starting points, so Newton converges directly. swing_v moved by
0.08 mV (2.098 V at ss_cold with the first switches), so the reset slots had settled the old start.

**Operating point of some mismatch samples with KLU.** With the new switches, offset sample 5 failed its
operating point with KLU ("trouble with node ibias" after gmin and source stepping). With ngspice's
default sparse solver the operating point of every one of the 20 samples converged (the offset deck
cut to 0.3 us, tt), and with KLU sample 5 failed again; a nodeset on ibias saved sample 5 but failed
samples 14 and 18. The sparse solver is slower, though: an M = 16 read at ss_cold took 657 to 686 s
with it against 424 s with KLU, and the gains agreed within 0.03% (15.941 and 15.945, with the edge
marker). The offset bench, which runs the mismatch samples at tt, uses the default solver, and the
read decks, which run at the nominal corners, add KLU.

**Two dark reads agree after the warm-up read.** With the M = 1 warm-up read first, two consecutive dark
reads at M = 64 gave -0.1504 and -0.1463 mV at the output, 4.0 uV apart against the 16 uV allowed (a
copy of read_m64 with two dark reads, tt, schematic). The gain read one clock earlier than clock 13
(``cms_gain_clock12``) was 0.05% to 0.09% above the gain at clock 13 in every read of the CI run of cb77ec7.

**The FD drift is charge that the simulator loses at the floating gate.** The FD rises by about
0.2 uV/us during a read (fd_move_pct 0.18% to 0.88% at M = 16 and 64, schematic). We split it with a
0 V probe between the FD model and the channel's fd port and the bench model's own currents saved (a
copy of an M = 4 read, tt, first circuit). The bench model puts in about 1e-14 of the charge behind the
rise, and an ``.op`` of the pixel at the read bias gives every gate-current term of the follower as
zero: the kit's hv NMOS has gate tunnelling and gate-induced leakage switched off. In quiet stretches
with no edges the FD does not move at all. Each sampling slot leaves about 1.2e-3 electrons on the
gate, and a pixel-only deck whose column is kicked four times a slot through 0.6 fF showed that this
charge follows the Newton tolerances, not the time step: 0.023 electrons a slot at reltol 5e-4 or
1e-3, 0.003 at reltol 1e-4 with abstol 1e-15 on the same 806 time points, and 0.0003 at reltol 1e-6.
Our reading is that a device's charge from its last Newton evaluation and the accepted node voltages
differ by a little at every edge, and a node with no DC path never gives it back. We did not instrument
ngspice to confirm it. Nothing in the channel or in the FD model causes it, so nothing is changed, and
fd_droop stays open: a figure near 0.01% would need tolerances that a read cannot run in (reltol 1e-4
with abstol 1e-15 did not finish 5 us of a read in 25 CPU minutes).

**Offset sample 15 stopped in Newton, not on close breakpoints.** The stall of the first circuit at
3.28155 us was the clock edge where phi_2 and phi_2d rise, plus the sequencer model's 0.3 ns delay. A
breakpoint is posted where a bridge's ramp starts but not where it ends, and the first step after it
was 0.69 ns, longer than the 0.5 ns ramp, so the drivers' latches had to flip inside one step. A
Verilog-A monitor compiled with OpenVAF showed the phi_2d driver's latch nodes run to tens of kV by the
twelfth iteration and every node to NaN by the thirty-first, and ngspice then cut the step down to
2e-19 s from that NaN start. In sample 14 the first step after each of the 21 edges in 4 us was
rejected too, but stayed finite. A trial that gave every sequencer edge a second breakpoint 20 ps in
(a marker bridge behind a 20 ps buffer) let all 20 samples pass their first 4 us, against 19 of 20
without it, at no extra cost. The read benches now have the marker. It moved the M = 16 gain at tt
from 15.982 to 15.949 (0.21%, read_m16, new circuit, schematic), because the driver edges are now
resolved from their start instead of being crossed in one step, and with it halving reltol to 2.5e-4
moves that gain by 0.06% (15.958). Without the marker the halving check also held (15.982 against
15.981), so the two bench forms disagree by more than either one's own tolerance: the edges carry a
numerical uncertainty of about 0.2% in the gain, which is well inside the 2% of the gain rows but not
inside the 0.1% asked of a solver setting.

Noise by device group
---------------------

The table below splits the channel's .noise estimate at M = 4 and M = 64 by device group at every
corner. It is made by ``make noise-table`` from the noise_groups bench, and the groups add up to the
noise bench's own total. The integrator OTA is 1.8% to 2.2% of the variance at M = 64 (10 to 13 uV)
and mostly white, so it lowers the M = 4 over M = 64 ratio if anything, and it is not changed before
the layout. After the follower, which is 89% of the 1/f at M = 64, the largest 1/f sources are the
preamp's input pair and its PMOS mirror (M8 and M9), then the bias generator and the column load.
The bias generator is also the largest white source after the follower and the kT/C terms.

.. include:: noise_groups.rst


Layout of int_core
------------------

int_core is drawn by ``layout/int_core.py`` (``make layout``) with the kit's PCells and checked in its own
configuration, ``signoff/int_core.toml``. The C1 and C2 units sit in an array of 8 by 5 cap_cmim units with a
ring of dummies, and the 17 live units fill a common-centroid block of 3 by 6 in the middle. The switches sit
under the array in a ptap ring (NMOS) and an ntap ring (the transmission gates' PMOS), and the OTA below them
has its input pair and NMOS cascodes interdigitated ABBA and its PMOS mirror and cascodes in ABBA groups. The
OTA's output unit Cc sits beside it. The core is 209 by 185 um, and the extraction adds 68 fF to vg, 98 fF to
out and 36 to 38 fF to each plate of C1. ``doc/int_core_layout.png`` is written by the same script.

.. image:: int_core_layout.png
   :width: 600

**Fingers cost a third more run time.** Magic extracts every finger of the OTA's devices as a device of its
own, so the core went from 43 PSP instances to 82 and the first 14 us of an M = 64 read took 56 s against
40 s (tt, same iterations). ``make extracted`` therefore merges parallel fingers back into one device with
their summed width, ng and junction areas (``kersamp/merge_fingers.py``) and drops the dummies, whose plates
are both on vss. The channel's configuration names that netlist as the core's own extraction. The kit's
mismatch terms scale with a device's whole area, so a merged device draws the same spread as the
schematic's ng device.

**Inner nets of the extracted core.** The extraction is flat, so the benches' ``.ic`` on C1's plates and
the start-up bench's probes of the OTA's bias failed on their hierarchical names. They now use the flat
names (``xnet_c1l``, ``xota_vcn``), and the crossings configuration runs the extracted core too.

**The swing bench judged the input, not the output.** On the extracted core the swing fell from 2.10 V to
1.54 V at ss_cold. The staircase first falls with packets 0.4 V below vref at pre and then rises with packets
0.4 V above it, and the measure compared the falling steps near the bottom with the rising steps at
mid-scale. The falling steps gain 1.1% more than rising ones at the same output level on the extracted core
(0.44% on the schematic), so the bottom failed on the sign of the packet. That is the sampling switches
injecting a little differently at the two input levels, which matters little in a read, where the packets
at pre are a few mV. The swing is now measured on the rising staircase alone, which crosses the whole range
with one packet, and the falling steps' gain is printed beside it (``falling_gain_pct``). The extracted core
gives 2.090 V and the schematic 2.093 V at ss_cold.

**Extracted against schematic.** In the CI run of 7d14784 (extracted core, all corners) the M = 64 gain
was 15.85 to 15.93 against 15.88 to 15.97 on the schematic in the run of cb77ec7, the M = 16 gain 15.83
to 15.88 against 15.93 to 15.97, and the read noise at M = 64 68.4 to 82.4 uV against 68.6 to 82.5 uV
(.noise estimates). The integrator's worst phase margin rose from 70.3 to 72.5 degrees because the
extracted wiring on vg lowers its unity-gain frequency from 53 to 44 MHz (stability at tt). The dark read
at ff_hot ends 1.09 mV below zero at the output at M = 64 (0.06 to 0.13 mV at the other corners), about
0.08 mV at the gate; the offset row is held at tt, where the residual offset is -0.0099 mV with 3 sigma bounds
of -0.0142 and -0.0055 mV. int_core_step gives -0.45% to +0.17% on the extracted core and -0.07% and -0.05%
on the schematic with its old wire estimates (tt), the difference being the coupling of the bank's wiring.

**The C2 steps were read on the phase edges.** The c2_steps row read the output at the falls of phi_1d and
phi_2d, where the edges kick it, and on the extracted core by up to 1 mV at code 15. It now uses the same
measure as int_core_step, which reads two clocks before each fall. On the c2.dat files of the CI run of
5cd0579 (extracted core) the row went from -1.01% to -0.51% read on the edges to -0.34% to +0.27% read two
clocks before them, and the steps now rise with the code (-0.30% at code 0 to +0.25% at code 15 at tt), as
the bank's wiring capacitance to vg predicts. The two-group swap of the review's case C1 still reads -33%.

**The integrator's planted fault follows the layout.** The fault that leaves out the integrator OTA's output
unit patched only the schematic, which the channel no longer simulates. It now leaves Cc out of the schematic
and the layout script together, as a designer who forgot it would, and the fault check rebuilds the layout
and the extraction in its copy (``make layout extracted``).

Layout of the preamp and the hold
--------------------------------

The preamp and the hold are drawn by ``layout/preamp.py`` and ``layout/hold.py`` with the same primitives as
int_core (``layout/draw.py``), and each is checked in its own configuration (``signoff/preamp.toml``,
``signoff/hold.toml``) with DRC, LVS, the extraction and one row on the block alone at every corner. The
channel simulates both extractions with the fingers merged, as it does int_core's, and the estimated wire
capacitors are gone from both schematics.

In the preamp, Cin1, Cf and Cin2 sit in one row centred on Cf inside a ring of 12 dummy units, with their
top plates on inn. The OTA sits above the array: the input pair and the NMOS cascodes are interdigitated
ABBA, and the PMOS mirror and cascodes share one ABBA grid. The clamp switch sits next to the inn bus with
its gate lines running away from it. The cell is 131 by 124 um (16,217 um2). The extraction puts 38.8 fF
on inn (29.4 fF of it to vss) and 36.4 fF on pre, against the 10 fF and 20 fF the schematic had assumed
inside the cell. On the extracted preamp the stability bench reads a worst phase margin of 82.9 degrees
(ff_hot) and 83.6 degrees at tt, over the four feedback phases (clean-clone CI run of 290f517), where the
schematic preamp gave 82.9 degrees at worst (CI run of 7df696e).

In the hold, the four units form a 2 by 2 block, reset and signal on the diagonals, inside a ring of 12
dummies, with their bottom plates on one vss mesh. The signal gate is a mirror image of the reset gate,
and out runs between the two held nodes. The cell is 109 by 105 um (11,520 um2), and the extraction puts
25.8 fF on vh_rst, 25.6 fF on vh_sig and 0.18 fF between them.

.. image:: preamp_layout.png
   :width: 450

.. image:: hold_layout.png
   :width: 450

**inn five times its estimate.** The first cut took inn down the array in three channels, one for each top
plate, to a 52 um bus between two vss lines, and the extraction gave inn 52.7 fF. The three top plates are
now joined by a TopMetal1 strap along their top edge, and inn leaves the array on one track to a 14 um bus,
which brought it to 38.8 fF. Most of what is left is the top plates' coupling to the dummies around them.
That 39 fF on a 1.5 pF node lowers the feedback factor by about 2.5%. With the preamp's loop gain of about
60 dB the static gain error moves by a few thousandths of a percent, and the loop's bandwidth falls by the
same 2.5%.

**The held nodes coupled to each other.** With reset and signal units interleaved at int_core's pitch, the
extraction found 2.6 fF between vh_rst and vh_sig, mostly between top plates one above the other. vh_sig
moves from the last read's level to the new one at the signal hold while vh_rst is already held, so after a
bright read a dark read would carry about 3.4 mV on vh_rst, some 250 uV at the gate, which the block's row
does not see because its bench starts both nodes at the same level. TopMetal1 vss shields between the rows
and down the inner channels, crossings on Metal5 over vss patches, and out drawn between the two held nodes
brought the coupling to 0.18 fF, at most about 17 uV at the gate, for a fifth more area.

**The stability bench broke the preamp's loop between two subcircuits.** With the preamp extracted flat there
is no preamp_ota or preamp_network to break between. The bench now breaks both loops the same way, at the
gate of the OTA's inverting-input device: it rewrites preamp and int_core into preamp_probed and
int_core_probed, which take the network side (inn, vg) and the gate side (inn_ota, vg_ota) as separate
ports, both on the hierarchical schematic and on the flat extraction, where the fingers gated by the net are
checked against the schematic's input device. On the schematic at tt the new break gave the same margins
as the old one in the clamp and transfer phases (within 0.01 degrees) and up to 0.23 degrees more in the
two phases where C1 ties pre to vref. vref is also the OTA's non-inverting input, through its 100 ohm
source, so the old break at the output counted that second loop and the new one does not; with a stiff
vref the two agree exactly. The model bench finds the preamp's input devices by their gate nets in the same way.

**Start-up stopped at ss_hot with the extracted blocks.** The first clean-clone run with the preamp and the
hold extracted (c2b8829) lost its start-up figure at ss_hot: ngspice's default solver stopped with a time
step too small at 0.61 us, while the preamp's cascode bias came up. KLU and a 5 ns maximum step both ran
through that instant with the same waveforms, and settling times within 20 ns of each other, so the
start-up deck now uses KLU. It settles in 1.05 to 1.10 us at the four corners (signoff sim, one corner each).

**KLU made model_gain four times slower.** In the same run model_gain took 61 runs of the reference against
about 15 before, 23 of them at ff_hot alone. Its transistor read took 178 s at tt with KLU and 41 s with
the default solver, for 30,825 and 25,123 time points, and the gains agreed within 0.02% (15.877 and
15.873). The deck now uses the default solver. We also checked its trtol again, now that the reads run at
7: halving reltol at trtol 7 moved this deck's gain by 0.58% at tt and 0.22% at ss_cold, against 0.05%
and 0.13% at trtol 1, because here the bench's 2 ns edges drive the switches directly. The deck keeps
trtol 1.

Noise model
-----------

**Overlap capacitance left out of G_nSF.** The model's G_nSF = 1 + A Cgs / C_FD came out at 1.74 at tt against
2.14 from the follower's .noise with the FD floating and driven. PSP's operating-point cgs and cgg leave out
the overlap capacitances, which on the hv device are about half the gate's (cgsol 1.18 fF of 3.5 fF). The
model bench now adds cgsol (and cgdol for the OTA inputs), and the two G_nSF agree within 0.3% at every
corner. The bench stops if they differ by more than 10%.

**kT/C1 twice too large.** With the paper's kT/C1 for each opening of C1, the model's white variance at M = 4
was 2820 uV2 from C1 alone at tt, against 1560 uV2 from C1's switches in the .noise estimate, and the
model's ratio was 2.04 at tt against 1.906. C1's switches close their loop through the preamp output (in
sampling) or through vg, C2 and the output load (in transfer), and above the amplifiers' bandwidth those
nodes are held only by their own capacitance. The switches' kT then divides between C1 and that node, so C1
keeps kT / C1 times C_node / (C1 + C_node). With that, the two terms are 744 and 667 uV2 at M = 4 (.noise:
886 and 674), and the model's ratio at tt is 1.989. The model's white variance at M = 4 is still about 20%
above the .noise estimate, mostly in the column current source and the preamp, whose noise the model
band-limits with single poles from gm and capacitance (model bench and noise bench at tt, extracted core).
The model therefore reads the ratio a little high, not low: 1.92 to 2.07 against 1.84 to 1.96 from .noise.

**Model gain 1% above the transistors.** With the finite OTA gains and the parasitics alone, the model's
gain at M = 64 was 16.00 at every corner, 0.8% to 1.1% above the first transistor reads of model_gain. A
read with the waveforms saved (ff_hot) showed the integrator exact to 0.1% (hold step over pre step, 0.12507
for 0.125) and the preamp output 0.5% short of its settled level when phi_1 opens: C1 arrives empty, pulls
pre down by about a fifth of the step, and the recovery has a tail of about 49 ns, slower than the preamp's
single pole of 37 ns, so the paper's single-pole settling gave only 0.2%. The model bench now runs a short
block transient (model_settling: the pixel, the preamp and int_core over six slots, the FD stepped by 12 mV)
and the model takes the share of the step that C1 misses from it (0.49% at tt). Against the final
transistor reads of model_gain (tt 15.918, ss_cold 15.888, ss_hot 15.839, ff_hot 15.849, extracted core,
CI run of 818972c) the model gives 15.927, 15.940, 15.859 and 15.938, that is +0.06%, +0.33%, +0.13% and
+0.56%. The rest at ff_hot is the dark output, which the read does not subtract (0.61% of the step there),
and a 0.5% loss of the preamp's settled gain at that corner that the model does not explain. The settling
share is a small difference of two transient levels and follows the solver: run by hand on the schematic
core at tt it was 0.32% with gear at reltol 1e-4, 0.24% at reltol 2.5e-5 with a 0.25 ns step, and -0.29%
with trapezoidal integration, so the deck sets gear itself.

The transistor read of model_gain has no XSPICE device, so ngspice leaves trtol at its default of 7 there,
while every read deck runs at the 1 that XSPICE forces. At 7 the ss_cold gain moved by 0.8% with the edge
and reltol, and the deck now sets trtol = 1. At ss_cold, halving reltol from 5e-4 moves its gain by 0.11%
(15.888 to 15.905), just over the 0.1% rule, and 1e-4 gives 15.909. The deck keeps read_m64's 5e-4.

**Noise ratio of M = 4 to M = 64, three attempts.** The row asks at least 2.0 at every corner. The channel
noise bench (extracted int_core, a .noise estimate) gives 1.896 at tt, 1.839 at ss_cold, 1.846 at ss_hot and
1.959 at ff_hot. The follower's own 1/f is 76% of the M = 64 variance at tt, and the other 1/f sources (column
load, bias generator, preamp input pair, preamp mirror, integrator OTA) are another 9%. Each attempt below
lowered one of those by a larger gate area at the same W/L and the same current. The group figures come from
the noise_groups bench with every block from its schematic (as the noise table is made), and run about 0.01
above the noise bench in ratio. The attempts were judged on the .noise estimate and were not run through the
model, which reads the ratio 0.08 to 0.11 above the noise bench at the same corner.

The attempts taught us one thing the architecture's noise budget does not say. The ratio rises only if the
white part of the M = 4 variance stays as it is. A larger gate on a mirror's diode node lowers that node's
pole, which filters the mirror's and the bias chain's white noise at M = 4 far more than at M = 64, so the ratio
falls although the 1/f part is cut as intended. A larger gate inside the preamp lowers its phase margin, which
raises the white noise at M = 4, so part of the rise is white noise and not 1/f.

Attempt 1, column load. XM_in_b and XM_out_b went from 1/8 um to 2/16 um (W/L, current and top devices
unchanged). The load's 1/f fell by a factor of 4, but the larger gate area on ib filtered the white noise of
the load and of the bias generator at M = 4 (white at M = 4 from 11990 to 10605 uV2 at tt), and the ratio fell
at every corner. pixel_dc at ss_hot: column time constant 29.3 ns (29.5 ns before), sink change from 1.4 V to
0.5 V -1.05% (-1.30% before), bias currents unchanged. Not adopted.

Attempt 2, bias generator and preamp mirror. In the bias generator every long device was given four times
its area (NMOS 1/8 to 2/16 um, PMOS 1/4 to 2/8 um). Its 1/f fell by a factor of 4, and the ratio fell by
0.005 to 0.007 for the reason of attempt 1 (pgate and ib filter more white noise). Not adopted. In the preamp,
M8 and M9 (the PMOS mirror) went from 16/1 um to 32/2 um. The mirror group's 1/f fell from 141 to 34 uV2 at
M = 64 (tt), the M = 64 noise fell at every corner, and the ratio rose at every corner by 0.026 to 0.030. The
preamp phase margin fell from 82.9 to 75.1 degrees (worst, ff_hot) and its unity-gain frequency by 4% to 6%.
About half of the ratio's rise is the 1/f cut (1.910 to 1.923 at tt with the white parts held at their old
values) and half is white noise at M = 4, which rose by 3.3% at tt with the lower phase margin. A mirror of
22.4/1.4 um (twice the area) gave about half the rise (1.896 to 1.909 at tt, noise bench) at 80.0 degrees.
The 32/2 um mirror raises the ratio at every corner and eases no other row we ran, but half of its rise is
white noise and it costs 8 degrees of phase margin, so it is not adopted either; the read benches were not
run with it. The 22.4/1.4 um mirror is not adopted for the same reason.

Attempt 3, preamp input pair. With the mirror of attempt 2 in place, the largest 1/f source other than the follower is the input
pair (156 uV2 at M = 64, tt). M1 and M2 went from 32/2 um to 44.8/2.8 um on top of the 32/2 um mirror. The
pair's 1/f fell by 41% and the ratio reached 1.881 at ss_cold and 2.009 at ff_hot. Of its rise over attempt
2, only 0.003 is 1/f: the white variance at M = 4 rose by another 3.4% (6.8% over the original at tt) because
the larger input capacitance and the lower loop gain bandwidth (12.1 against 13.8 MHz at tt) reshape the
preamp's noise. The phase margin fell to 74.0 degrees. The gain rows were not run. Not adopted, because the
rise comes mostly from white noise.

.. list-table::
   :header-rows: 1

   * - Run
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
   * - Before (noise bench)
     - 140.2 / 73.9 / 1.896
     - 125.8 / 68.4 / 1.839
     - 152.1 / 82.4 / 1.846
     - 157.3 / 80.3 / 1.959
   * - 1, column load at 2/16 um
     - 134.9 / 73.0 / 1.848
     - 121.8 / 67.7 / 1.799
     - 146.7 / 81.4 / 1.801
     - 150.6 / 79.1 / 1.903
   * - 2, bias generator at four times the area
     - 138.4 / 73.2 / 1.890
     - 124.4 / 67.9 / 1.833
     - 150.2 / 81.6 / 1.841
     - 155.1 / 79.4 / 1.952
   * - 2, preamp mirror at 32/2 um
     - 141.2 / 73.4 / 1.924
     - 126.5 / 67.9 / 1.865
     - 153.0 / 81.7 / 1.872
     - 158.7 / 79.8 / 1.989
   * - 2, preamp mirror at 22.4/1.4 um
     - 140.3 / 73.5 / 1.909
     - 125.9 / 68.0 / 1.851
     - 152.1 / 81.9 / 1.858
     - 157.5 / 79.9 / 1.972
   * - 3, mirror at 32/2 um and input pair at 44.8/2.8 um
     - 142.2 / 73.2 / 1.942
     - 127.3 / 67.7 / 1.881
     - 153.7 / 81.4 / 1.888
     - 160.1 / 79.7 / 2.009


Each cell gives read_noise_m4_uv / read_noise_m64_uv (uVrms) / noise_ratio_m4_m64, from the noise bench with
the extracted core, a .noise estimate.

The 1/f parts of the groups that changed, in uV2 at M = 4 and M = 64, from the noise_groups bench
(schematic, .noise estimate):

.. list-table::
   :header-rows: 1

   * - Run
     - Corner
     - Follower
     - Column load
     - Bias generator
     - Preamp pair
     - Preamp mirror
     - Other 1/f
     - White, total
   * - Before
     - tt
     - 7300 / 4188
     - 113 / 65.7
     - 148 / 104
     - 275 / 156
     - 171 / 141
     - 769 / 501
     - 11990 / 811
   * - Before
     - ss_cold
     - 6388 / 3664
     - 82 / 47.8
     - 110 / 76.5
     - 247 / 141
     - 154 / 127
     - 651 / 425
     - 9088 / 617
   * - Before
     - ss_hot
     - 8967 / 5236
     - 152 / 90.0
     - 200 / 142
     - 357 / 206
     - 220 / 184
     - 1011 / 669
     - 13564 / 915
   * - Before
     - ff_hot
     - 8374 / 4812
     - 151 / 88.0
     - 199 / 139
     - 311 / 176
     - 196 / 162
     - 925 / 603
     - 16029 / 1080
   * - 1
     - tt
     - 7301 / 4188
     - 27 / 16.4
     - 143 / 103
     - 275 / 156
     - 171 / 141
     - 679 / 452
     - 10605 / 724
   * - 1
     - ss_cold
     - 6389 / 3664
     - 20 / 11.9
     - 106 / 76.3
     - 247 / 141
     - 154 / 127
     - 585 / 389
     - 8142 / 558
   * - 1
     - ss_hot
     - 8968 / 5236
     - 38 / 22.8
     - 194 / 141
     - 357 / 206
     - 220 / 184
     - 891 / 602
     - 12023 / 819
   * - 1
     - ff_hot
     - 8375 / 4812
     - 37 / 22.1
     - 192 / 139
     - 310 / 176
     - 196 / 161
     - 804 / 537
     - 14027 / 956
   * - 2, bias generator
     - tt
     - 7299 / 4187
     - 113 / 65.7
     - 36 / 25.5
     - 275 / 156
     - 170 / 141
     - 657 / 423
     - 11599 / 786
   * - 2, bias generator
     - ss_cold
     - 6387 / 3663
     - 82 / 47.8
     - 27 / 18.8
     - 247 / 141
     - 154 / 127
     - 568 / 367
     - 8817 / 600
   * - 2, bias generator
     - ss_hot
     - 8967 / 5235
     - 152 / 90.0
     - 49 / 35.2
     - 357 / 206
     - 220 / 184
     - 861 / 563
     - 13135 / 888
   * - 2, bias generator
     - ff_hot
     - 8372 / 4811
     - 151 / 88.0
     - 48 / 34.4
     - 310 / 176
     - 196 / 161
     - 775 / 499
     - 15471 / 1046
   * - 2, mirror 32/2 um
     - tt
     - 7321 / 4189
     - 113 / 65.7
     - 149 / 104
     - 276 / 156
     - 44 / 33.9
     - 644 / 395
     - 12384 / 835
   * - 2, mirror 32/2 um
     - ss_cold
     - 6406 / 3665
     - 83 / 47.8
     - 110 / 76.6
     - 248 / 141
     - 39 / 30.6
     - 537 / 328
     - 9370 / 634
   * - 2, mirror 32/2 um
     - ss_hot
     - 8991 / 5237
     - 153 / 90.0
     - 200 / 142
     - 358 / 206
     - 55 / 43.5
     - 847 / 529
     - 13982 / 941
   * - 2, mirror 32/2 um
     - ff_hot
     - 8400 / 4814
     - 151 / 88.0
     - 200 / 139
     - 311 / 176
     - 51 / 39.3
     - 782 / 481
     - 16586 / 1115
   * - 2, mirror 22.4/1.4 um
     - tt
     - 7307 / 4188
     - 113 / 65.7
     - 149 / 104
     - 275 / 156
     - 85 / 69.2
     - 684 / 430
     - 12099 / 817
   * - 2, mirror 22.4/1.4 um
     - ss_cold
     - 6394 / 3664
     - 82 / 47.8
     - 110 / 76.6
     - 248 / 141
     - 77 / 62.8
     - 574 / 360
     - 9169 / 622
   * - 2, mirror 22.4/1.4 um
     - ss_hot
     - 8975 / 5236
     - 153 / 90.0
     - 200 / 142
     - 357 / 206
     - 109 / 89.9
     - 900 / 575
     - 13678 / 922
   * - 2, mirror 22.4/1.4 um
     - ff_hot
     - 8382 / 4813
     - 151 / 88.0
     - 199 / 139
     - 311 / 176
     - 98 / 79.5
     - 828 / 521
     - 16178 / 1090
   * - 3
     - tt
     - 7297 / 4188
     - 113 / 65.7
     - 160 / 111
     - 163 / 92.2
     - 60 / 45.1
     - 558 / 349
     - 12806 / 862
   * - 3
     - ss_cold
     - 6384 / 3663
     - 82 / 47.8
     - 119 / 82.0
     - 145 / 82.2
     - 52 / 39.6
     - 454 / 284
     - 9676 / 654
   * - 3
     - ss_hot
     - 8964 / 5236
     - 152 / 90.0
     - 212 / 150
     - 208 / 120
     - 71 / 55.0
     - 725 / 462
     - 14373 / 966
   * - 3
     - ff_hot
     - 8371 / 4812
     - 151 / 88.0
     - 215 / 149
     - 186 / 105
     - 73 / 53.8
     - 693 / 435
     - 17192 / 1153


"Other 1/f" is every 1/f part but the follower's. The integrator OTA's 1/f (62 / 35.6 uV2 at tt) did not
move in any attempt, because int_core is drawn and was not changed.

.. list-table::
   :header-rows: 1

   * - Run
     - Preamp phase margin, worst (corner)
     - Preamp unity-gain frequency, tt
     - Integrator phase margin, worst
   * - Before
     - 82.9 deg (ff_hot)
     - 4.55 to 13.76 MHz
     - 72.5 deg (ff_hot)
   * - 2, mirror 32/2 um
     - 75.1 deg (ff_hot)
     - 4.51 to 13.09 MHz
     - 72.5 deg
   * - 2, mirror 22.4/1.4 um
     - 80.0 deg (ff_hot)
     - 4.54 to 13.61 MHz
     - 72.5 deg
   * - 3
     - 74.0 deg (ff_hot)
     - 4.12 to 12.11 MHz
     - 72.5 deg


These come from the stability bench at every corner (schematic preamp, extracted core). The column time
constant and power were not rerun for the preamp changes, because pixel_dc holds no preamp and no bias current
changed. The read benches (gain, swing through the channel, power) were not run for any attempt.

Why 2.0 is not reached. No attempt was adopted. The best ratio of all attempts is 1.881 at ss_cold (noise
bench, attempt 3, mostly white noise). With every 1/f source but the follower's removed and the white parts as
they were, the noise_groups bench gives at most 1.964 at tt, 1.901 at ss_cold, 1.914 at ss_hot and 2.035 at
ff_hot. Reaching 2.0 with the rest unchanged needs the follower's own 1/f variance cut to 0.79 of its value at
tt and 0.67 at ss_cold, which is the follower geometry and current already ruled out in the architecture's
noise budget and in design review R10 and R11. Raising the white noise at M = 4 would lift the ratio, and is
not done.
