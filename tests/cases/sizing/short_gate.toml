# Gate one grid step below the kit's 0.13 um
[core]
length_um = 0.125
finger_width_um = 2.0
[core.m1]
fingers = 24
[core.m2]
fingers = 24
