* Kersamp residual offset at M = 64: a zero-signal read, then a 20-electron transfer that gives the follower's gain
.param log2m=6 electrons=20 reads=1 packet=0 calibrate=1
.include read_channel.spice
