# limits with one matching row
kind = "models"

[[corner]]
name = "tt"
vdd = 3.3

[[spec]]
name = "leg_current_typ"
figure = "bias.ileg_ua"
min = 9.5
max = 10.5

[[spec]]
name = "leg_mismatch"
figure = "mismatch.leg_delta_pct"
min = -3
max = 3
samples = 40
statistic = "3sigma"
