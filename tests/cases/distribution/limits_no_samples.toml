[[spec]]
name = "leg_mismatch"
min = -3
max = 3
