Design review
=============

The plan's review came before any design work and had only the specification and the plan to go on.
It worked concrete cases through the plan by reading and hand calculation, with no simulation, and kept
only faults it could show. Each finding below names its failing case, how serious it is, what was
changed, and the test or run that covers it now.
A cover marked *open* is listed in ``signoff/pending`` until it runs.

Findings on the plan
--------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The hold strobe ended on the clock edge where phi_R, the clamp and the C2 code change. With 1 to 5 ns
       of driver skew the reset switch closes while the hold switch still conducts, and vh_sig loses 2% to
       15% of the 16 mV step at M = 64.
     - serious
     - The strobe is high for the first 14 clocks of its 16-clock slot, also before the return to idle, and
       the code changes only while phi_R is high.
     - Row ``hold_flat``: read_m64 prints ``vh_sig_move_uv``, the movement of vh_sig across the phi_R edge
       after the signal hold (limit 160 uV, 1% of the step). The sequencer's self-checking bench (row
       ``logic_bench``) checks the 14-clock strobe and the two quiet clocks after it.
   * - R2
     - The FD bench model leaked through 1 Tohm: 2.67 fF and 1 Tohm drain 0.67% of the packet over the M = 64
       signal frame (1.3% at M = 128), and a noisy 1 Tohm adds about 165 uV.
     - serious
     - Every leak path from the FD is at least 1e15 ohm and noiseless (behavioural paths with no noise).
     - Row ``fd_droop``: the read benches print ``fd_move_pct``, the FD's movement from 0.5 us after the
       transfer pulse to three clocks before the last signal sample, against the packet (limit 0.01% at
       M = 128). *Open*: 1.34% at M = 128 and 0.19% to 0.85% at M = 16 and 64 (CI run of 7d14784, extracted
       core), charge that the simulator loses at the floating FD at each edge (design notes).
   * - R3
     - The level shifters were never run at 3.6 V with vddl = 1.08 V in sf at -20 C, the bridges drove a fixed
       1.2 V, and the skew rule bounded delays instead of the gap between phases.
     - serious
     - The bridges put out the corner's vddl, every extreme corner has vddl = 1.08 V, and the rule is a
       fall-to-rise gap of at least 15 ns and a phi to phi_d fall gap of at least 5 ns.
     - Rows ``phase_gap`` and ``phase_delayed_fall`` from the phase_driver bench at every corner. The crossing
       run (sf, 3.6 V, vddl 1.08 V, -20 C) is recorded in the design notes.
   * - R4
     - The follower's noise reaches the gate multiplied by G_nSF = 1 + A Cgs / C_FD, about 1.9 at 1 um2, so
       M = 64 read 93 to 95 uV at ss_hot and ff_hot, and a larger gate makes it worse.
     - serious
     - G_nSF is in the budget, and the follower stays near 1 um2 in moderate inversion (2/0.5 um).
     - The noise_pixel bench (pixel_sf, column_load and the FD model) at ss_hot, ff_hot and ss_cold, run
       before the other blocks were sized. Its figures are in the design notes.
   * - R5
     - F_CMS(4) / F_CMS(64) is about 1.82, so the ratio of M = 4 to M = 64 reaches 2.0 only if the white noise
       at M = 64 is at least 0.43 times the 1/f floor. With the corrected floor the ratio at ss_cold was 1.88
       to 2.0.
     - serious
     - Both noise rows are budgeted together, the floor is held to 70 uV, and both are met by lowering the
       floor, never by adding white noise.
     - The ratio is printed by the noise bench (.noise estimate) and by the model bench, whose figure the row
       ``noise_ratio_m4_m64`` holds. The row is *unmet* after three recorded attempts (design notes, Noise
       model) and stays in ``signoff/pending``.
   * - R6
     - At the plan's rate the runs behind the rows needed 120 to 130 CPU minutes, the offset row alone about 40.
     - serious
     - The model bench is split from model_gain, circuit faults aim at short benches, offset may replay the
       sequencer's timing, one read is budgeted at 2 CPU minutes and the whole CI at 100.
     - ``make cputime`` measures every bench run that CI makes and writes the table in ``doc/cpu_time.rst``.
   * - m1
     - col_sig - col_rst is negative while the output step is positive, and abs() would hide a swapped sign.
     - minor
     - The column step is col_rst - col_sig, each the mean at the integrator's sampling instants.
     - ``tests/test_read_measure.py`` checks a swapped sign and a factor of two.
   * - m2
     - 1% of the 16 mV step is 160 uV, close to reltol times the node voltage.
     - minor
     - The read benches tighten reltol and vntol until halving them moves the gain by less than 0.1%.
     - The read benches run at 5e-4: 2.5e-4 gave 15.958 against 15.949 (read_m16 at tt, schematic, 0.06%).
       The same check at ss_cold and M = 64 has not been run.
   * - m3
     - The bootstrapped follower drives the column with about gm / G_nSF, so the column time constant is 45
       to 60 ns, a 0.4% to 1.2% gain error.
     - minor
     - The column time constant is budgeted at 25 ns at ss_hot.
     - The pixel_dc design bench prints the column time constant; the gain rows hold its effect.
   * - m4
     - Offsets and switch injection over 64 reset samples build a pedestal of about 0.15 V at 3 sigma.
     - minor
     - The pedestal is in the swing budget, and Cf stays at 0.5 pF or more.
     - Row ``swing`` at ss_cold.
   * - m5
     - The integrator transfer term lacked 2 / beta_A, and the preamp noise gain is 1.8, not 1.6.
     - minor
     - Both terms are corrected in the budget.
     - The noise bench's transfer term.
   * - m6
     - A reset in the middle of a read dropped busy exactly as a finished read does.
     - minor
     - done is set only by a completed signal hold and cleared by start and rst_n.
     - The sequencer's self-checking bench and its reset test (rows ``logic_bench`` and ``logic_reset``).
   * - m7
     - Phases decoded from a counter glitch at clock edges, which d_cosim cannot show.
     - minor
     - Every phase and code bit comes from a flip-flop.
     - The RTL drives each output from a register. The flow bench traces every output of the routed netlist
       (row ``flow_outputs_from_flop``): clamp and phi_r, which reset high, leave a reset-low flip-flop
       through an inverter, so the row is *unmet* and stands in ``signoff/pending``.
   * - m8
     - The OTAs were sized at their heaviest load.
     - minor
     - The preamp is sized at the clamp phase and the integrator at the reset and holding phases at code 0.
     - Rows ``pm_preamp`` and ``pm_integrator`` from the stability bench, every phase and every C2 code.
   * - m9
     - In the sampling and transfer phases the only DC path around each OTA is an off switch, so .noise and .ac
       would run on a saturated amplifier.
     - minor
     - The decks add a noiseless path of at least 1e15 ohm and check both outputs.
     - The noise and stability benches print the OTA outputs' operating points.
   * - m10
     - The 1/f floor falls only 2% from M = 64 to M = 128, so 70 uV at M = 128 is expected to stay unmet.
     - minor
     - It is a stretch row and gates nothing.
     - Row ``read_noise_m128`` (stretch).

Cases from the second review
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - A C2 bank wiring error passes every gating row. With c2_code bits 1 and 2 swapped between the sequencer
       and the 2-unit and 4-unit groups, M = 16 and M = 64 still read right, but M = 32 selects 1 + 1 + 4 units
       and the gain is 10.7 instead of 16. An 8-unit group that never connects gives 32 at M = 128.
     - serious
     - A short channel deck integrates a few samples at codes 0, 1, 3, 7 and 15 through the channel's code
       inputs and holds each step to C1 / C2.
     - Row ``c2_steps`` (within 2%) from the c2_steps bench at every corner.

Findings on the revised plan
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R7
     - The locked reads alone cost about 300 CPU minutes, and solver settings could bring that only to about
       270, over 120 minutes on a 2-core machine.
     - serious
     - The cost of a slot was measured and cut in the circuit: 156 devices instead of 268, phase drivers of
       8 devices with two stages, lone NMOS switches at vref, and bare latches for the code bits. read_m128
       makes one packet read at tt.
     - The CPU table of the CI run with a budget line for each bench (``doc/cpu_time.rst``): 274 CPU minutes
       and 44.5 minutes on 8 cores for the CI run of 7d14784, with the extracted core and a finished
       read_m128 (default solver, 12.6 CPU minutes), and 344 CPU minutes and 57 minutes for the run of
       dc72f9a on the same machine three hours later. *Open*: the CPU total is over its 200 minutes and
       read_m64 over its 15 minutes a run (``ci_time`` in ``signoff/pending``). model_gain reads one
       200-electron packet with no dark read. Its dark output, run once at three corners, is 0.09% of the step
       at tt and 0.07% at ss_cold but 0.61% at ff_hot (the same leakage that gives read_m64 its -1.09 mV dark
       output there), and gain_error_pct includes it.
   * - R8
     - The dark read was the first frame after the operating point, which can differ from later frames.
     - serious
     - Every read deck starts with a warm-up read at M = 1.
     - The warm-up in ``benches/read_channel.spice``. Two dark reads after it differed by 4.0 uV at the
       output (-0.1504 and -0.1463 mV, M = 64 at tt, schematic), against 16 uV allowed; the run is in the
       design notes.
   * - R9
     - reltol 1e-3 moved the M = 16 gain by 0.16%, and trapezoidal integration rings at the stiff nodes.
     - serious
     - A solver setting is adopted only where the M = 16 and M = 64 gains and the offset mean stay within
       0.1% at tt and ss_cold.
     - The comparisons in the design notes. None was adopted: reltol 1e-3 moved the M = 16 gain by 0.13%,
       ngspice's trtol of 7 in place of the 1 it forces on XSPICE decks moved it by 0.34% at ss_cold, and
       trapezoidal integration (0.07% at tt) cannot be shown to hold the offset mean, which sits near the
       numerical floor.
   * - R10
     - Removing every 1/f source but the follower's lifts the noise ratio only from 1.84 to about 1.89.
     - serious
     - The follower's geometry is at its optimum; the other 1/f sources are tried in turn.
     - The model's table of 1/f and white variance by device group beside the .noise estimate
       (``doc/noise_model.rst``, ``make datasheet``), the .noise table by device group
       (``doc/noise_groups.rst``, ``make noise-table``), and three recorded attempts in the design notes.
       None reached 2.0.
   * - R11
     - At 2 uA the follower's column time constant is 63 to 83 ns against 25 ns.
     - serious
     - The follower's current is not a lever.
     - The column time constant printed by the pixel_dc design bench.
   * - m11
     - Moving the column reading instant changed the gain, because phase edges kick the column.
     - minor
     - The column is read at clock 13 of each integrated sample, where it is quiet.
     - ``tests/test_read_measure.py`` with a column kicked at every phi_1d edge; the read benches print
       ``cms_gain_clock12``, which was 0.05% to 0.09% above ``cms_gain`` (read_m16 and read_m64 at every corner in the CI runs of cb77ec7, schematic, and 7d14784, extracted core).
   * - m12
     - The offset's 3 sigma is near the numerical floor of a read.
     - minor
     - The offset bench is also run once with mismatch off.
     - -0.0110 mV with mismatch off (offset at tt, schematic), recorded in the design notes.
   * - m13
     - A change to the integrator OTA after it is drawn means drawing it again.
     - minor
     - The noise table by device group is made before int_core is drawn.
     - ``doc/noise_groups.rst``: the integrator OTA is 1.8% to 2.2% of the M = 64 variance.

Findings on the built channel
-----------------------------

A later review read the built channel, its read waveforms and the CPU tables of its clean-clone runs.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R14
     - The co-simulated sequencer lost clocks: 255 of 258 slots of read_m64 at ss_cold were 31 clocks long,
       with phi_2 high for 12 clocks, so the gains at ss_cold were read on a schedule the sequencer never
       makes. The logs had "XSPICE time is behind vtime" about once a slot.
     - serious
     - d_cosim cut back steps that ended past its output delay and then ran clocks twice. The read body's
       maximum step is now 10 ns and the sequencer's output delay 10 ns, so no step is cut back.
     - Every read post (read_m16, read_m64, read_m128, offset, model_gain) holds every sample slot and hold
       strobe to the sequencer's schedule and fails the run on a quarter clock. ``tests/test_read_measure.py``
       and ``tests/test_model_gain_read.py`` each fail a trace with one 31-clock slot.
   * - R15
     - Machines here differ by up to 2.7 times in speed, and the check took 349 CPU minutes on the slower one,
       about three hours on a 2-core machine against CI's 120 minutes.
     - serious
     - The offset samples replay the sequencer's schedule from bench sources into the channel's own drivers,
       with no XSPICE device, c2_steps reads one sample before and one after each packet, and read_m128
       replays the schedule too. Budgets are counted in runs of int_core_step at tt, the machine's speed
       reference, 345 for the whole check.
     - The CPU table (``doc/cpu_time.rst``) of the 2-core clean-clone run of 290f517, with each bench's
       budget and each run's share of the total: 39 minutes and 338 runs of the reference, where the check
       before took about 690, with the reads at trtol 7 and the preamp and the hold extracted. The same check
       took 356 runs in another run, and 54% of the check's earlier CPU minutes, so the item stays open in
       ``signoff/pending`` (ci_time).
       ``tests/test_replay.py`` holds the replay to the sequencer's own trace, edge for edge.
   * - R16
     - The specification builds the sampling switches as transmission gates, and the channel uses lone NMOS
       switches wherever both nodes sit at vref, without saying so.
     - minor
     - The departure is listed in ``signoff/pending`` with its reason and figures, and stated in the
       README and the datasheet.
     - The gain, c2_steps and offset rows, all met with the NMOS switches.
   * - R17
     - fd_droop measures charge that the simulator loses at the floating FD, which no tolerance that a read
       can run at brings near 0.01%.
     - minor
     - The row is marked out of reach with its three recorded tolerance runs, and stays printed and pending.
     - The row's ``out_of_reach`` entries in ``signoff/kersamp.toml`` and the design notes.
   * - R18
     - clamp and phi_r reset high, so the flow built them from a reset-low flip-flop and an inverter.
     - minor
     - The sequencer sends them active low (clamp_n, phi_r_n) and the channel's drivers invert them.
     - Row ``flow_outputs_from_flop``, and ``tests/test_sequencer_build.py``, which checks that every output
       flip-flop resets to 0.
   * - R19
     - read_channel.spice gated the FD transfer only with time after the packet read's start, so a read after
       the packet read would carry the packet again.
     - minor
     - The transfer is gated to the packet read alone.
     - No bench has a read after its packet read yet. The packet reads' ``packet_e`` shows that the
       gated transfer still arrives.
