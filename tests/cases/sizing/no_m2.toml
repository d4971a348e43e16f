# M2 missing
[core]
length_um = 0.13
finger_width_um = 2.0
[core.m1]
fingers = 24
