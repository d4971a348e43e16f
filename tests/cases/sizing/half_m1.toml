# M1 at half width beside a full M2
[core]
length_um = 0.13
finger_width_um = 2.0
[core.m1]
fingers = 12
[core.m2]
fingers = 24
