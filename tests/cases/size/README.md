# Sizing cases

Hand-written stand-ins for the extracted cells, for `tests/test_size.py`. Each folder holds a
`padesd.spice` and a `tgmux2.spice` with the ports of the real cells.

| folder | what the pad sees at 1 MHz with the test's spiral (d_out 214 um, 4 turns, w 12 um, s 1.6 um, Rs 6.24 ohm at tt) |
|---|---|
| `r95` | 95 ohm: RT of 88.76 ohm behind the spiral, and a branch of 95 ohm and L/R^2 from PAD to VT that holds the termination at 95 ohm with frequency; S11 about -10.2 dB, inside the -10 dB row |
| `r97` | 97 ohm, the same with RT of 90.76 ohm; S11 -9.9 dB for every spiral (the case of DR17) |

The mux stand-in buffers A or B (by SEL) onto OUT through 300 ohm, so that the
output has a pole near 1 GHz with the 0.5 pF load and does not load PAD.
`tt.toml` is a specification with the four rows that the sizing reads and the
typical corner only.
