# M2 with no fingers
[core]
length_um = 0.13
finger_width_um = 2.0
[core.m1]
fingers = 24
[core.m2]
fingers = 0
