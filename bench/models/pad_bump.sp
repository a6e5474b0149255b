* Pad and flip-chip bump

.subckt pad_bump chip outside
C1 chip 0 40f
L1 chip outside 60p
.ends pad_bump
