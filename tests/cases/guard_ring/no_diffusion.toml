# A device cell that holds the p+ ring of closed.toml and no diffusion

[place]
at = [10.0, 20.0]

[device]
tap = [[0.0, 0.0, 4.0, 0.29], [0.0, 2.71, 4.0, 3.0], [0.0, 0.29, 0.29, 2.71], [3.71, 0.29, 4.0, 2.71]]
psdm = [[0.0, 0.0, 4.0, 0.29], [0.0, 2.71, 4.0, 3.0], [0.0, 0.29, 0.29, 2.71], [3.71, 0.29, 4.0, 2.71]]
