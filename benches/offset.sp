* Kersamp residual offset at M = 64: a zero-signal read, then a 20-electron transfer that gives the follower's gain
* The phases are replayed from bench sources on the sequencer's schedule (tests/test_replay.py holds them
* to the RTL), so the deck has no XSPICE device and keeps ngspice's default trtol of 7.
.param log2m=6 electrons=20 reads=1 packet=0 calibrate=1
.include read_channel.spice
.include replay_phases.spice
* Against the sequencer bench at reltol 5e-4, reltol 1e-3 moved no sample's offset by more than 0.9 uV at
* the gate (three samples at tt) and takes a third less time. Trapezoidal integration moved it by 7 to 12 uV.
.options reltol=1e-3
