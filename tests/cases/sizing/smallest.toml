# The kit's smallest finger, which must be accepted
[core]
length_um = 0.13
finger_width_um = 0.15
[core.m1]
fingers = 1
[core.m2]
fingers = 1
