* Kersamp read at M = 128: one 20-electron packet read through the sequencer
.param log2m=7 electrons=20 reads=1 packet=1 calibrate=0
.include read_channel.spice
