* Kersamp read at M = 128: one 20-electron packet read, phases replayed on the sequencer's schedule
.param log2m=7 electrons=20 reads=1 packet=1 calibrate=0
.include read_channel.spice
.include replay_phases.spice
* The default solver, not KLU: with all 16 C2 units in (code 15) KLU's Newton took 8.6 iterations a
* time point against 2.8 for the default solver on the same read, three times the run time.
