include = "limits.toml"
[[spec]]
name = "mux_ron_corners"
figure = "ron.ron_ohm"
max = 120.0
about = "mux_ron at each corner"

[[bench]]
name = "ron"
deck = "build/benches/ron.spice"
post = "python3 -m gibbon_coil.measure ron"
