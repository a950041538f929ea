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

 cms_sequencer (RTL) -- 1.2 V phases --> phase_driver x4, phase_driver_n x4, code_driver x4 -- 3.3 V phases --> every switch
```

## Results

Figures from the schematics (no block is drawn yet), simulated in ngspice 45 with the kit's models. The
noise figures are .noise estimates passed through the CMS transfer function and referred to the
follower gate. Each figure names the bench that made it; "all corners" means tt, ss_cold, ss_hot and ff_hot.
The figures come from one clean-clone run of `make check` on an 8-core machine (commit cb77ec7). The whole table is renewed
by `make check`, whose signoff run writes `build/signoff/kersamp/spec/table.md`.

| Figure | Limit | Result | Run, source |
|---|---|---|---|
| CMS gain at M = 64, typical corner (read_typical) | 15.68 to 16.32 | 15.96 | read_m64 at tt, schematic |
| CMS gain at M = 64, every corner | 15.68 to 16.32 | 15.88 to 15.97 | read_m64 at all corners, schematic |
| CMS gain at M = 16, every corner | 15.68 to 16.32 | 15.93 to 15.97 | read_m16 at all corners, schematic |
| Packet read at M = 64, tt | 20 electrons | 20.02 electrons | read_m64 at tt, schematic |
| Read noise at M = 64 | at most 90 uVrms | 68.6 (ss_cold) to 82.5 (ss_hot) | noise at all corners, schematic, .noise estimate |
| Read noise at M = 4 over M = 64 | at least 2.0 | 1.85 to 1.97 (not met) | noise_groups at all corners, schematic, .noise estimate; the model's row is not built |
| Read noise at M = 128 (stretch) | at most 70 uVrms | 65.4 to 78.7 | noise at all corners, schematic, .noise estimate |
| Integrator swing at ss_cold | at least 1.0 V | 2.10 V | swing at ss_cold, schematic |
| Phase margin, preamp | at least 60 deg | 82.9 deg | stability at all corners, schematic |
| Phase margin, integrator, every code | at least 60 deg | 70.3 deg | stability at all corners, schematic |
| Start-up to 1% | at most 20 us | 1.09 us | startup at all corners, schematic |
| Residual offset at M = 64, mean and 3 sigma | within 0.5 mV | -0.0119 mV mean, 3 sigma bounds -0.0179 and -0.0060 mV; -0.0109 mV with mismatch off | offset, 20 mismatch samples at tt, schematic |
| Channel power at tt, 3.3 V | at most 0.6 mW | 0.285 mW | read_m64 at tt, schematic |
| Model against transistors | within 1% | not built | |
| Full M = 128 read (stretch) | at most 140 us | not measured: the run hit its 50-minute limit; the sequencer's schedule of 352 + 64 M clocks gives 133.5 us | read_m128 at tt, schematic |
| Hold flatness across phi_R (own row) | at most 160 uV | 0.7 uV or less | read_m64 at all corners, schematic |
| FD movement in an M = 128 read (own row) | at most 0.01% | 0.17% to 0.88% in the M = 16 and M = 64 reads (not met, numerical); read_m128 hit its time limit | read_m16 and read_m64 at all corners, schematic |
| Phase gap, fall to next rise (own row) | at least 15 ns | 29.8 ns | phase_driver at all corners, schematic |
| phi to phi_d fall (own row) | at least 5 ns | 14.6 ns | phase_driver at all corners, schematic |
| C2 step against C1 / C2, codes 0 to 15 (own row) | within 2% | -1.02% to -0.42% | c2_steps at all corners, schematic |
| Sequencer bench failures and unknown outputs after reset | 0 and 0 | 0 and 0 | logic, Icarus |
| Sequencer setup and hold slack, 5% derate | at least 0 | 11.18 ns and 0.186 ns | flow, OpenROAD at slow and fast corners |
| Routed sequencer violations | 0 | 0 | flow |

At the five crossings of `make crossings` (sf at 3.6 V with vddl 1.08 V and -20 C, fs and ff at 3.0 V and
85 C, tt with the passives at wcs and bcs) the phase gaps, both phase margins, start-up, swing, the M = 16
gain and hold flatness all held their limits (schematic, `doc/crossings.rst`).

Rows that are not met yet, and parts that are not built yet, are listed in `signoff/pending` with their
reasons and best figures. CI prints that list.

## Using it

Two commands do all the set-up on a fresh machine with the tools below:

- `make read` builds the sequencer's co-simulation library and runs one M = 64 read at the typical corner:
  a warm-up read at M = 1, a dark read, then a 20-electron packet. It prints the packet in electrons
  (`packet_e`), the CMS gain from the column line (`cms_gain`) and the other figures of the read. The read
  takes about 10 minutes on one core of an idle machine.
- `make check` runs what CI runs: the unit tests, then `signoff run signoff/kersamp.toml`, and prints
  the CPU time of every bench run. `make pending` prints the open items, as CI does after the check.
- `make noise-table` writes the read noise by device group at every corner (`doc/noise_groups.rst`), and
  `make crossings` runs each block's shortest bench and read_m16 at the crossings of the specification's
  ranges (`doc/crossings.rst`). Neither is part of CI.

The project needs ngspice 45 with XSPICE and d_cosim, Verilator, Icarus Verilog, Yosys, OpenROAD with
OpenROAD-flow-scripts (`$FLOW_HOME`), the IHP SG13G2 kit in `$PDK_ROOT/ihp-sg13g2`, Python 3.11 with numpy,
scipy and pytest, and the sign-off command `signoff`. `signoff` is the project's sign-off: it runs the
benches at every corner and holds each figure to the specification. Only a last line of SIGNOFF PASS is
signed off; SIGNOFF OPEN means that everything that failed is on the pending list.

## Layout of the project

| Path | Contents |
|---|---|
| `cells/` | one block a file: pixel_sf, column_load, bias_gen, preamp, int_core, hold, phase_driver, phase_driver_n, code_driver; `kersamp.spice` ties them into the channel |
| `rtl/cms_sequencer.sv` | the CMS sequencer |
| `benches/` | ngspice decks; `benches/cosim/` holds the sequencer's bench wrapper for d_cosim |
| `tb/` | the sequencer's self-checking testbench and reset test (Icarus) |
| `flow/` | the sequencer through the kit's OpenROAD flow |
| `kersamp/` | measurement scripts, the noise bench and the CMS transfer function |
| `signoff/` | the sign-off configuration, the locked limits and the open items |
| `doc/` | design review, design notes, CPU time of the benches |

## Benches

| Bench | What it does | Rows |
|---|---|---|
| read_m64, read_m16 | a warm-up read at M = 1, a dark read, then a 20-electron read through the sequencer; gain from the column step col_rst - col_sig, read at clock 13 of each integrated sample | read_typical, cms_gain_m64, read_m16, power, hold_flat |
| read_m128 | a warm-up read, then one M = 128 packet read | read_time_m128 (stretch), fd_droop |
| offset | a warm-up read, then a zero-signal read at M = 64 with 20 mismatch samples, referred to the gate by the nominal gain of 16 and the follower's gain from a transfer after the read | offset_m64 |
| noise | .noise of the sampling and transfer phases through the CMS transfer function | read_noise_m64, read_noise_m128 (stretch) |
| swing | integrator alone at code 7, a staircase of 0.4 V packets | swing |
| stability | loop gain of each OTA in each feedback phase, every C2 code (Tian's method), with the probe between each OTA and its own cell's network | pm_preamp, pm_integrator |
| startup | supply ramp from 0 V, sequencer in reset | startup |
| phase_driver | the drivers of phi_1, phi_1d, phi_2 and phi_2d replaying two sample slots | phase_gap, phase_delayed_fall |
| c2_steps | a few samples at codes 0, 1, 3, 7 and 15 through the channel's code inputs | c2_steps |
| logic, flow | RTL bench with reference model and reset test; OpenROAD flow at slow and fast corners | logic_bench, logic_reset, flow_* |

The design review's findings and their covers are in `doc/design_review.rst`, the failures met on the
way in `doc/design_notes.rst`, and the CPU time of each bench run in `doc/cpu_time.rst`.
