# Finger width between two grid points
[core]
length_um = 0.13
finger_width_um = 2.002
[core.m1]
fingers = 24
[core.m2]
fingers = 24
