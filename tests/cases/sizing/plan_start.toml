# The plan's starting point, M1 and M2 of 24 fingers each, which the guard ring cases are drawn from

[core]
length_um = 0.13
finger_width_um = 2.0

[core.m1]
fingers = 24

[core.m2]
fingers = 24
