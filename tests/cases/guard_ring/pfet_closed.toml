# A closed n+ ring in the n-well around a pfet

[place]
at = [10.0, 20.0]

[device]
diff = [[1.0, 1.0, 3.0, 2.0]]
psdm = [[0.875, 0.875, 3.125, 2.125]]
tap = [[0.0, 0.0, 4.0, 0.29], [0.0, 2.71, 4.0, 3.0], [0.0, 0.29, 0.29, 2.71], [3.71, 0.29, 4.0, 2.71]]
nsdm = [[0.0, 0.0, 4.0, 0.29], [0.0, 2.71, 4.0, 3.0], [0.0, 0.29, 0.29, 2.71], [3.71, 0.29, 4.0, 2.71]]
nwell = [[-0.18, -0.18, 4.18, 3.18]]
