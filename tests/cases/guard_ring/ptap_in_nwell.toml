# The nfet of closed.toml beside an n-well that covers the right side of its p+ ring

[place]
at = [10.0, 20.0]

[device]
diff = [[1.0, 1.0, 3.0, 2.0]]
nsdm = [[0.875, 0.875, 3.125, 2.125]]
tap = [[0.0, 0.0, 4.0, 0.29], [0.0, 2.71, 4.0, 3.0], [0.0, 0.29, 0.29, 2.71], [3.71, 0.29, 4.0, 2.71]]
psdm = [[0.0, 0.0, 4.0, 0.29], [0.0, 2.71, 4.0, 3.0], [0.0, 0.29, 0.29, 2.71], [3.71, 0.29, 4.0, 2.71]]
nwell = [[3.71, -0.5, 6.0, 3.5]]
