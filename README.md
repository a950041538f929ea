# Kersamp

Kersamp is a column readout channel for a low-light CMOS image sensor in IHP SG13G2. It reads one pixel
column by correlated multiple sampling (CMS): the pixel's source follower drives the column line, a clamped
preamplifier takes the column step with a gain of two, and a switched-capacitor integrator adds M samples
of the reset level and then M samples of the signal level. Each sum is held on its own capacitor and the
column ADC subtracts them. White noise falls as 1/sqrt(M) and the follower's 1/f noise is filtered by the
CMS transfer function. The gain from the column line is G = 2 M C1 / C2, which is 2M up to M = 8 and 16
above. Every MOS device is sg13_hv (3.3 V) and every capacitor is cap_cmim. A SystemVerilog sequencer at
1.2 V drives the phases through level shifters.

```
            sel        VREF          IBIAS (5 uA)                           hold_rst hold_sig
             |           |              |                                        |      |
 FD model -> pixel_sf --col--+-- preamp --pre-- int_core -------------out-------- hold ------ vh_rst, vh_sig -> ADC
 (bench)                     |   Cin = 2 Cf    C1, switches, C2 bank (1..16 C1)
                        column_load            integrator OTA, cascode bias
                             |
                          bias_gen  <- IBIAS: column sink, preamp and integrator tails

 cms_sequencer (RTL) -- 1.2 V phases --> phase_driver x4, phase_driver_n x3, phase_driver_inverting, code_driver x4 -- 3.3 V phases --> every switch
```

The specification builds the sampling switches as CMOS transmission gates. The channel departs from it
wherever both nodes of a switch sit at vref while it conducts: C1's vg-side and vref-side switches, the
integrator reset switch and the vg-side and parking switches of every C2 group are lone NMOS devices,
with 1.8 V of gate drive at every corner, so their phase drivers need no complement. Only the switches
whose node moves with the signal (C1 to pre, the C2 groups' output side and the holds) are transmission
gates. The departure is listed in `signoff/pending`, and every gain, step and offset row is met with it.
The sequencer's outputs all come from flip-flops that reset low, so the clamp and phi_R, closed while
idle, arrive active low (`clamp_n_l`, `phi_r_n_l`) and their drivers invert them.

## Results

The preamp, int_core (the integrator OTA, its switches, C1 and the C2 bank) and the hold are drawn, each
clean in DRC and LVS in its own configuration, and every channel figure below simulates their extractions
(capacitance only, with the fingers merged, see `make extracted`). The pixel follower, the column load, the
bias generator and the drivers are simulated from their schematics. Simulations are ngspice 45 with the
kit's models. The noise figures are .noise estimates passed through the CMS transfer function and referred to
the follower gate. Each figure names the bench that made it, and "all corners" means tt, ss_cold, ss_hot and
ff_hot. "Extracted blocks" means the preamp, int_core and the hold. The figures come from one clean-clone run
of `.ci/run` made as a 2-core machine would make it (commit 290f517, `taskset -c 0,1`, 39 minutes). `make
check` renews the whole table in `build/signoff/NAME/spec/table.md` for the channel and each drawn block.

| Figure | Limit | Result | Run, source |
|---|---|---|---|
| CMS gain at M = 64, typical corner (read_typical) | 15.68 to 16.32 | 15.88 | read_m64 at tt, extracted blocks |
| CMS gain at M = 64, every corner | 15.68 to 16.32 | 15.82 to 15.88 | read_m64 at all corners, extracted blocks |
| CMS gain at M = 16, every corner | 15.68 to 16.32 | 15.79 to 15.85 | read_m16 at all corners, extracted blocks |
| Packet read at M = 64, tt | 20 electrons | 19.98 electrons | read_m64 at tt, extracted blocks |
| Read noise at M = 64, worst corner | at most 90 uVrms | 82.5 (ss_hot); 68.5 at ss_cold | noise at all corners, extracted preamp and core, .noise estimate |
| Read noise at M = 4 over M = 64 | at least 2.0 | 1.920 (ss_cold) to 2.065 (ff_hot), 1.988 at tt: not met at three corners, out of reach after three recorded attempts | model at all corners, extracted preamp and core; the .noise estimate gives 1.839 to 1.958 |
| Read noise at M = 128 (stretch) | at most 70 uVrms | 65.3 to 78.7 | noise at all corners, extracted preamp and core, .noise estimate |
| Integrator swing at ss_cold | at least 1.0 V | 2.09 V | swing at ss_cold, extracted core |
| Phase margin, preamp | at least 60 deg | 82.9 deg | stability at all corners, extracted blocks |
| Phase margin, integrator, every code | at least 60 deg | 72.3 deg | stability at all corners, extracted blocks |
| Start-up to 1% | at most 20 us | 1.10 us | startup at all corners, extracted blocks |
| Residual offset at M = 64, mean and 3 sigma | within 0.5 mV | -0.0104 mV mean, 3 sigma bounds -0.0195 and -0.0013 mV | offset, 20 mismatch samples at tt, phases replayed, extracted blocks |
| Channel power at tt, 3.3 V | at most 0.6 mW | 0.285 mW | read_m64 at tt, extracted blocks |
| Model against transistors, CMS gain at M = 64 | within 1% | +0.39% to +0.70% | model_gain at all corners, extracted blocks |
| Read noise at M = 64 from the model (own row) | at most 90 uVrms | 69.2 to 83.4 uVrms | model at all corners, extracted preamp and core |
| Full M = 128 read (stretch) | at most 140 us | 133.5 us | read_m128 at tt, phases replayed, extracted blocks |
| Hold flatness across phi_R (own row) | at most 160 uV | 31.4 uV or less | read_m64 at all corners, extracted blocks |
| FD movement in an M = 128 read (own row) | at most 0.01% | 1.220% (not met, numerical, out of reach after three tolerance runs); 0.17% to 0.81% in the M = 16 and M = 64 reads | read_m128 at tt, phases replayed, extracted blocks |
| Phase gap, fall to next rise (own row) | at least 15 ns | 29.8 ns | phase_driver at all corners, schematic |
| phi to phi_d fall (own row) | at least 5 ns | 14.6 ns | phase_driver at all corners, schematic |
| C2 step against C1 / C2, codes 0 to 15 (own row) | within 2% | -0.28% to +0.28% | c2_steps at all corners, extracted blocks |
| int_core alone, step against C1 / C2 at codes 0 and 15 (own row) | within 2% | -0.43% to +0.17% | int_core_step at all corners, extracted core |
| Preamp alone, closed-loop gain against 2 (own row) | within 1% | -0.18% to -0.14% | preamp_step at all corners, extracted preamp |
| Hold alone, vh_sig - vh_rst error at the gate (own row) | within 37 uV | -0.90 to +1.33 uV | hold_match at all corners, extracted hold |
| int_core DRC and LVS | clean, match | clean, match; 209 by 185 um (38,725 um2) | signoff/int_core.toml |
| Preamp DRC and LVS | clean, match | clean, match; 131 by 124 um (16,217 um2) | signoff/preamp.toml |
| Hold DRC and LVS | clean, match | clean, match; 109 by 105 um (11,520 um2) | signoff/hold.toml |
| Sequencer bench failures and unknown outputs after reset | 0 and 0 | 0 and 0 | logic, Icarus |
| Sequencer setup and hold slack, 5% derate | at least 0 | 11.27 ns and 0.187 ns | flow, OpenROAD at slow and fast corners |
| Routed sequencer violations | 0 | 0 | flow |
| Sequencer outputs not straight from a flip-flop (own row) | 0 | 0 of 16 | flow, routed netlist |

With the preamp and the hold extracted, the gains fell by about 0.2% (read_m64 at tt 15.906 with their
schematics, 15.876 extracted), and the hold flatness rose from under 1 uV to 17 to 31 uV, because out now
couples to the held nodes through the drawn hold (0.5 fF) when phi_R pulls it back to vref.

The planted faults are all caught in that run: the integrator OTA without its output capacitor, drawn and
in the schematic (pm_integrator), the follower drawn a tenth as wide, which lifts the model's M = 64 noise
(model_noise_m64), the hold strobe held for a whole slot in the sequencer (logic_bench), a C2 unit of the
8-unit group wired to the 4-unit group's plates in the layout (LVS of int_core), one Cin unit's bottom plate
drawn on vss (LVS of the preamp), and both hold gates drawn on the wrong strobe lines (LVS of the hold).

The datasheet (`doc/datasheet.rst`) gives every row with its lowest, typical and highest figure over the
corners from the same run, and `doc/noise_model.rst` the model's noise by device group beside the .noise
estimate.

At the five crossings of `make crossings` (sf at 3.6 V with vddl 1.08 V and -20 C, fs and ff at 3.0 V and
85 C, tt with the passives at wcs and bcs) the phase gaps, the preamp's and the hold's own rows, both phase
margins, start-up, swing, the M = 16 gain and hold flatness all held their limits, with the preamp, int_core
and the hold extracted (`doc/crossings.rst`, run on the sources of c2b8829). The M = 16 gain there was 15.83
to 15.92, and every read kept the sequencer's schedule.

Rows that are not met yet, and parts that are not built yet, are listed in `signoff/pending` with their
reasons and best figures. CI prints that list.

## Using it

Two commands do all the set-up on a fresh machine with the tools below:

- `make read` builds the sequencer's co-simulation library, draws and extracts the drawn blocks (preamp,
  int_core and hold), and runs one M = 64
  read at the typical corner: a warm-up read at M = 1, a dark read, then a 20-electron packet. It prints the
  packet in electrons (`packet_e`), the CMS gain from the column line (`cms_gain`) and the other figures of
  the read. The read took 199 CPU s at tt in the CI run of 290f517, and about 2.7 times that on the
  slowest machine seen.
- `make check` runs what CI runs: it draws and extracts the preamp, int_core and the hold (`make layout
  extracted`), runs the unit tests, then `signoff run` on `signoff/int_core.toml`, `signoff/preamp.toml` and
  `signoff/hold.toml` (DRC, LVS and each block's own row) and on `signoff/kersamp.toml` (the channel), and
  prints the CPU time of every bench run.
  `make pending` prints the open items, as CI does after the check.
- `make datasheet RUN="..."` writes the generated parts of `doc/datasheet.rst` from the last whole signoff
  run: the table of characteristics (`doc/datasheet_table.rst`), the model's noise by group beside the
  .noise estimate (`doc/noise_model.rst`) and the plots. It needs matplotlib.
- `make noise-table` writes the .noise estimate by device group at every corner, on the schematic
  (`doc/noise_groups.rst`), and `make crossings` runs each block's shortest bench and read_m16 at the
  crossings of the specification's ranges (`doc/crossings.rst`). Neither is part of CI.

The project needs ngspice 45 with XSPICE and d_cosim, Verilator, Icarus Verilog, Yosys, OpenROAD with
OpenROAD-flow-scripts (`$FLOW_HOME`), KLayout with its Python module (`$PYTHON_EXE`), Magic and Netgen, the
IHP SG13G2 kit in `$PDK_ROOT/ihp-sg13g2`, Python 3.11 with numpy, scipy and pytest (and matplotlib for the
datasheet's plots), and the sign-off command
`signoff`. `signoff` is the project's sign-off: it runs the
benches at every corner and holds each figure to the specification. Only a last line of SIGNOFF PASS is
signed off; SIGNOFF OPEN means that everything that failed is on the pending list.

## Layout of the project

| Path | Contents |
|---|---|
| `cells/` | one block a file: pixel_sf, column_load, bias_gen, preamp, int_core, hold, phase_driver, phase_driver_n, phase_driver_inverting, code_driver; `kersamp.spice` ties them into the channel |
| `layout/` | the layouts of int_core, the preamp and the hold, klayout.db scripts with the kit's PCells on shared primitives (`draw.py`); each writes `build/layout/CELL.gds` and `doc/CELL_layout.png` |
| `rtl/cms_sequencer.sv` | the CMS sequencer |
| `benches/` | ngspice decks; `benches/cosim/` holds the sequencer's bench wrapper for d_cosim |
| `tb/` | the sequencer's self-checking testbench and reset test (Icarus) |
| `flow/` | the sequencer through the kit's OpenROAD flow |
| `kersamp/` | the CMS noise model (`cms_model.py`) and its benches, measurement scripts, the noise and stability benches, the finger merge of the extracted core, the CMS transfer function, and the generators of the documents' tables and plots |
| `signoff/` | the sign-off configurations of the channel and of the three drawn blocks, the locked limits and the open items |
| `doc/` | datasheet, design review, design notes, CPU time of the benches, noise tables |

## Benches

| Bench | What it does | Rows |
|---|---|---|
| read_m64, read_m16 | a warm-up read at M = 1, a dark read, then a 20-electron read through the sequencer (d_cosim); gain from the column step col_rst - col_sig, read at clock 13 of each integrated sample | read_typical, cms_gain_m64, read_m16, power, hold_flat |
| read_m128 | a warm-up read, then one M = 128 packet read, with the phases replayed from bench sources on the sequencer's schedule | read_time_m128 (stretch), fd_droop |
| offset | a warm-up read, then a zero-signal read at M = 64 with 20 mismatch samples, phases replayed as in read_m128, referred to the gate by the nominal gain of 16 and the follower's gain from a transfer after the read | offset_m64 |
| noise | .noise of the sampling and transfer phases (plain decks `benches/noise_*.sp`) through the CMS transfer function | read_noise_m64, read_noise_m128 (stretch) |
| model | block simulations at the corner (`benches/model_sampling.sp`, `model_transfer.sp`, `model_settling.sp`: .op, .ac, .noise split into white and 1/f, a short sampling transient) feed the CMS model, which prints the read noise at M = 1 to 128, its terms by group and the CMS gain | noise_ratio_m4_m64, model_noise_m64 |
| model_gain | the model's CMS gain at M = 64 against one 200-electron read at M = 64 with the phases from bench sources through 1 kohm and no dark read (`benches/model_gain.sp`) | model_gain |
| swing | int_core alone at code 7, a staircase of 0.4 V packets down to the bottom and then up; the swing is read on the rising steps | swing |
| stability | loop gain of each OTA in each feedback phase, every C2 code (Tian's method); each loop is broken inside its simulated cell at the gate of the OTA's inverting-input device | pm_preamp, pm_integrator |
| startup | supply ramp from 0 V, sequencer in reset | startup |
| phase_driver | the drivers of phi_1, phi_1d, phi_2 and phi_2d replaying two sample slots | phase_gap, phase_delayed_fall |
| c2_steps | one sample before and one after a packet at codes 0, 1, 3, 7 and 15 through the channel's code inputs | c2_steps |
| logic, flow | RTL bench with reference model and reset test; OpenROAD flow at slow and fast corners, and a trace of every output of the routed netlist back to a flip-flop | logic_bench, logic_reset, flow_* |
| int_core_step (int_core's own configuration) | the extracted core alone, phases from sources through 1 kohm, seven samples at code 0 and at code 15 | int_core_step |
| preamp_step (the preamp's own configuration) | the extracted preamp alone with C1 on its output, a 100 mV column step through Cin with the clamp open, read 500 ns later | preamp_step |
| hold_match (the hold's own configuration) | the extracted hold alone, both strobes on the sequencer's M = 64 schedule, vh_sig - vh_rst against a 16 mV step, referred to the follower gate | hold_match |

Every read post (read_m16, read_m64, read_m128, offset and model_gain) holds each sample slot to the
sequencer's schedule, 32 clocks a slot with every phase its number of clocks wide, and fails the run on a
departure of a quarter clock; it prints `schedule_slots` and the largest departure, `schedule_error_ps`.
The replayed phases of read_m128 and offset are held to the sequencer's own trace in Icarus, edge for
edge, by `tests/test_replay.py`.

The design review's findings and their covers are in `doc/design_review.rst`, the failures met on the
way in `doc/design_notes.rst`, and the CPU time of each bench run in `doc/cpu_time.rst`.
