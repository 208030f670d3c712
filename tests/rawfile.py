"""ngspice raw files for the post scripts' tests"""

import struct


def write_raw(path, vectors, plot="Transient Analysis", points=None):
    """An ngspice binary raw file of one real plot, the vectors in the order given.

    points, when given, is the count that the header declares, for a file cut short.
    """
    names = list(vectors)
    rows = len(vectors[names[0]])
    lines = ["Title: a test plot", "Date: none", f"Plotname: {plot}", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {rows if points is None else points}", "Variables:"]
    lines += [f"\t{index}\t{name}\t{'time' if name == 'time' else 'voltage'}" for index, name in enumerate(names)]
    values = [vectors[name][k] for k in range(rows) for name in names]
    path.write_bytes(("\n".join(lines) + "\nBinary:\n").encode() + struct.pack(f"<{len(values)}d", *values))
