kind = "analog"
[[spec]]
name = "mux_ron"
figure = "ron.ron_ohm"
max = 120.0
about = "largest on-resistance of a selected mux channel with its input swept from 0 to 3.3 V"
[[spec]]
name = "bandwidth"
figure = "rf.bw_ghz"
min = 1.0
about = "-3 dB bandwidth | with a bar"
