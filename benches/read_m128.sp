* Kersamp read at M = 128: one 20-electron packet read through the sequencer
.param log2m=7 electrons=20 reads=1 packet=1 calibrate=0
.include read_channel.spice
* KLU: 1.5 times faster than the sparse solver at ss_cold, and its operating point holds at the
* nominal corners (it failed on one of the offset bench's mismatch samples)
.options klu
