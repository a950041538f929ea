* Kersamp read at M = 64: dark read, then a 20-electron packet, through the sequencer
.param log2m=6 electrons=20 reads=2 packet=2 calibrate=0
.include read_channel.spice
.include sequencer_phases.spice
* KLU: 1.5 times faster than the sparse solver at ss_cold, and its operating point holds at the
* nominal corners (it failed on one of the offset bench's mismatch samples)
.options klu
