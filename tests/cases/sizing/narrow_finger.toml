# Finger one grid step below the kit's 0.15 um
[core]
length_um = 0.13
finger_width_um = 0.145
[core.m1]
fingers = 24
[core.m2]
fingers = 24
