# Hand-written ESD case: the specification's hbm_peak row raised to 12 V, so that a
# reverse diode's breakdown sets the limit.

[[spec]]
name = "hbm_peak"
max = 12.0
unit = "V"
