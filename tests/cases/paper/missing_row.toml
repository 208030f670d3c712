# A data file whose Table 3 lacks inductor 2
source = "Methodology to improve the model of series inductance in CMOS integrated inductors"

[table1]
title = "Table 1. Integrated inductors sizing"
columns = ["inductor", "s_um", "w_um", "d_out_um", "n"]
rows = [
  [1, 3.0, 15.0, 145, 3.25],
  [2, 5.0, 5.0, 160, 2.5],
  [3, 5.0, 5.0, 190, 6.5],
  [4, 3.0, 10.0, 200, 3.0],
]

[table2]
title = "Table 2. Inductance values in nH"
columns = ["inductor", "MW_nH", "MC_nH", "J_nH", "A_nH", "measured_nH"]
rows = [
  [1, 1.02, 1.03, 0.93, 1.05, 1.5],
  [2, 1.84, 1.88, 1.83, 1.95, 2.1],
  [3, 7.11, 7.06, 6.13, 7.11, 11.5],
  [4, 2.70, 2.69, 2.89, 2.70, 3.0],
]

[table3]
title = "Table 3. Estimated,initial error in %"
columns = ["inductor", "MW_pct", "MC_pct", "J_pct", "A_pct"]
rows = [
  [1, 31.49, 31.25, 37.68, 29.74],
  [3, 38.11, 38.58, 46.64, 38.14],
  [4, 9.78, 10.1, 3.41, 9.71],
]

[table4]
title = "Table 4. Error after the optimization in %"
columns = ["inductor", "MW_pct", "MC_pct", "J_pct", "A_pct"]
rows = [
  [1, 0.00, 0.00, 0.00, 0.00],
  [2, 0.00, 2.15, 0.00, 1.03],
  [3, 6.06, 0.00, 0.00, 0.00],
  [4, 4.38, 2.79, 5.96, 0.00],
]

[table5]
title = "Table 5. Optimized adjustment factors"
columns = ["model", "ds", "dw", "dn", "ddout"]
rows = [
  ["MW", 1.2092, 7.2173, 0.0770, 0.7609],
  ["MC", 0.3744, 1.6050, 0.2941, 0.7445],
  ["J", 0.1097, 0.4182, 1.0815, 0.7762],
  ["A", -1.2247, 1.1708, 0.5534, 0.9646],
]
