# The sizing's rows at the typical corner only, for the tests.

[[corner]]
name = "tt"
process = "tt"
vdd = 3.3
temp = 27

[[spec]]
name = "bandwidth"
min = 1.0

[[spec]]
name = "bandwidth_gain"
min = 1.3

[[spec]]
name = "s11"
max = -10.0

[[spec]]
name = "pad_leakage"
max = 20.0
