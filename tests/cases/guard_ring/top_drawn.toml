# An nfet placed mirrored, its p+ ring drawn in the top cell around it

[place]
at = [10.0, 20.0]
mirror = true

[device]
diff = [[1.0, 1.0, 3.0, 2.0]]
nsdm = [[0.875, 0.875, 3.125, 2.125]]

[top]
tap = [[10.0, 17.0, 14.0, 17.29], [10.0, 19.71, 14.0, 20.0], [10.0, 17.29, 10.29, 19.71], [13.71, 17.29, 14.0, 19.71]]
psdm = [[10.0, 17.0, 14.0, 17.29], [10.0, 19.71, 14.0, 20.0], [10.0, 17.29, 10.29, 19.71], [13.71, 17.29, 14.0, 19.71]]
