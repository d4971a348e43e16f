[core
length_um = 0.13
