| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| largest on-resistance of a selected mux channel with its input swept from 0 to 3.3 V | <= 120 | 68.8 | ohm | ss_hot | 44 | 68.8 | pass |
| -3 dB bandwidth \| with a bar | >= 1 |  | GHz |  |  |  | open |
| mux_ron at each corner | <= 120 | 68.8 | ohm | ss_hot | 44 | 68.8 | met |
