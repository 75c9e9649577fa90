# Row 6 trade: drain efficiency against drain peak

Each of 120 random draws (seed 6) varies the knobs series_units, c_secondary_pf, centre_units, vcas, lv_fingers, hv_ratio, shunt_units of the sizing point and keeps its driver. It is run in the steady bench at ss_hot_low and ff_hot_high, k_half 0. The drain peak is the peak of vdb_hv over the last 4 periods, which is the drain against vss because the hv bulk is vss. The draws are binned by their drain peak at ff_hot_high in steps of 0.25 V. Each bin keeps the draw of highest drain efficiency at ss_hot_low among those with at least 14 dBm there (120 of 120 draws). The drain must stay below about 4.5 V for vds_hv to meet 3.0 V.

The held knobs are last_stage_um 1471.778, pn_ratio 1.613, taper 3.160, nand_scale 1.500, follow_units 0. The schematic, the steady bench and the sizing file are those of commit fcdd30d, and every run of the sweep used the copies of the schematic and bench in its work folder. The copy of the bench adds `.option abstol=1e-10`, because with the default current tolerance a few runs in a hundred at ss_hot_low stop at the first time step. On six points that pass without it, the option moved no figure by more than 0.001 points of efficiency or 1 mV of peak.

## Trade curve

Front points are numbered from the lowest drain peak, at k_half 0.

| Front | Draw | Bin (V) | series_units | c_secondary_pf | centre_units | vcas | lv_fingers | hv_ratio | shunt_units | drain peak (V), ss_hot_low | drain efficiency (%), ss_hot_low | pout (dBm), ss_hot_low | drain peak (V), ff_hot_high | drain efficiency (%), ff_hot_high | pout (dBm), ff_hot_high |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| 0 | 29 | 3.25 to 3.50 | 3 | 1.734 | 2 | 1.676 | 192 | 4.200 | 3 | 2.64 | 31.2 | 19.71 | 3.44 | 34.1 | 23.39 |
| 1 | 52 | 3.50 to 3.75 | 2 | 1.334 | 1 | 1.682 | 172 | 3.880 | 3 | 2.59 | 34.3 | 19.59 | 3.52 | 35.6 | 22.98 |
| 2 | 34 | 3.75 to 4.00 | 3 | 1.272 | 1 | 1.502 | 248 | 3.876 | 2 | 2.82 | 37.3 | 20.17 | 3.92 | 39.6 | 23.73 |
| 3 | 10 | 4.00 to 4.25 | 3 | 1.112 | 9 | 1.614 | 176 | 5.197 | 3 | 2.81 | 37.8 | 19.91 | 4.22 | 38.6 | 23.37 |
| 4 | 31 | 4.25 to 4.50 | 2 | 1.289 | 1 | 1.806 | 200 | 4.426 | 0 | 3.30 | 39.2 | 20.86 | 4.36 | 41.0 | 24.01 |
| 5 | 115 | 4.50 to 4.75 | 3 | 1.099 | 6 | 1.623 | 204 | 4.824 | 2 | 3.09 | 40.6 | 20.44 | 4.68 | 41.5 | 23.82 |
| 6 | 39 | 4.75 to 5.00 | 2 | 0.881 | 3 | 1.612 | 164 | 3.531 | 3 | 3.14 | 40.9 | 19.28 | 4.79 | 34.9 | 21.97 |
| 7 | 48 | 5.00 to 5.25 | 2 | 0.733 | 6 | 1.437 | 160 | 4.659 | 2 | 3.31 | 40.8 | 18.71 | 5.21 | 46.4 | 22.38 |
| 8 | 103 | 5.25 to 5.50 | 4 | 1.232 | 8 | 1.511 | 204 | 5.991 | 0 | 3.64 | 36.6 | 20.55 | 5.46 | 43.1 | 24.31 |
| 9 | 56 | 5.50 to 5.75 | 2 | 0.706 | 5 | 1.497 | 212 | 5.056 | 1 | 3.83 | 43.6 | 19.70 | 5.73 | 43.3 | 22.73 |
| 10 | 80 | 5.75 to 6.00 | 3 | 0.767 | 9 | 1.575 | 244 | 5.954 | 0 | 3.82 | 42.3 | 20.16 | 5.84 | 37.3 | 23.10 |
| 11 | 86 | 6.00 to 6.25 | 1 | 0.734 | 5 | 1.669 | 168 | 5.321 | 1 | 3.81 | 42.6 | 19.80 | 6.08 | 38.7 | 22.55 |
| 12 | 40 | 6.25 to 6.50 | 1 | 0.826 | 9 | 1.455 | 204 | 4.989 | 0 | 3.91 | 40.3 | 19.62 | 6.25 | 41.0 | 22.61 |
| 13 | 33 | 6.50 to 6.75 | 4 | 1.302 | 8 | 1.809 | 240 | 3.688 | 0 | 4.59 | 34.2 | 21.12 | 6.53 | 40.3 | 24.57 |
| 14 | 108 | 6.75 to 7.00 | 1 | 0.831 | 10 | 1.767 | 184 | 4.764 | 0 | 4.40 | 38.7 | 19.99 | 6.82 | 38.5 | 22.70 |
| 15 | 77 | 7.00 to 7.25 | 4 | 0.760 | 10 | 1.512 | 216 | 4.173 | 0 | 4.72 | 31.3 | 19.40 | 7.12 | 38.4 | 22.72 |
| 16 | 73 | 7.25 to 7.50 | 3 | 0.715 | 4 | 1.714 | 184 | 3.885 | 0 | 5.32 | 23.2 | 18.14 | 7.40 | 25.1 | 20.83 |
| 17 | 107 | 8.00 to 8.25 | 1 | 1.441 | 1 | 1.906 | 280 | 5.636 | 0 | 5.67 | 15.8 | 18.35 | 8.18 | 13.3 | 21.19 |

## Worst over every corner and k_half

Each front point was run at every corner and at k_half -0.2, 0, 0.6. Each cell gives the worst value and its corner and k_half. Names that begin with `steady.` are peaks of the last 4 periods, the others are over the whole run. Bold values miss the limit.

| Figure | Limit | front 0 | front 1 | front 2 | front 3 | front 4 | front 5 | front 6 | front 7 | front 8 | front 9 | front 10 | front 11 | front 12 | front 13 | front 14 | front 15 | front 16 | front 17 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| pout_dbm | ≥ 14 | 19.71 (ss_hot_low, +0.0) | 19.55 (ss_hot_low, -0.2) | 20.07 (ss_hot_low, -0.2) | 19.49 (ss_hot_low, +0.6) | 20.71 (ss_hot_low, -0.2) | 19.93 (ss_hot_low, +0.6) | 18.82 (ss_hot_low, +0.6) | 17.97 (ss_hot_low, +0.6) | 19.77 (ss_hot_low, +0.6) | 18.83 (ss_hot_low, +0.6) | 18.92 (ss_hot_low, +0.6) | 19.07 (ss_hot_low, +0.6) | 19.01 (ss_hot_low, +0.6) | 20.29 (ss_hot_low, +0.6) | 19.23 (ss_hot_low, +0.6) | 18.06 (ss_hot_low, +0.6) | 18.14 (ss_hot_low, +0.0) | 18.06 (ss_hot_low, -0.2) |
| drain_eff_pct | ≥ 40 | **31.16** (ss_hot_low, +0.0) | **33.97** (ss_hot_low, -0.2) | **36.61** (ss_hot_low, -0.2) | **31.55** (ff_hot_high, +0.6) | **38.77** (ss_hot_low, -0.2) | **33.88** (ff_hot_high, +0.6) | **34.94** (ff_hot_high, +0.0) | **36.82** (ss_hot_low, +0.6) | **34.77** (ff_hot_high, +0.6) | **34.24** (ff_hot_high, +0.6) | **24.58** (ff_hot_high, +0.6) | **33.05** (ff_hot_high, +0.6) | **32.95** (ff_hot_high, +0.6) | **34.24** (ss_hot_low, +0.0) | **31.38** (ff_hot_high, +0.6) | **31.26** (ss_hot_low, +0.0) | **23.16** (ss_hot_low, +0.0) | **12.82** (ff_hot_high, -0.2) |
| pae_pct | ≥ 25 | **24.28** (ss_hot_low, +0.0) | 25.85 (ss_hot_low, -0.2) | 27.86 (ss_hot_low, -0.2) | **24.93** (ff_hot_high, +0.6) | 30.41 (ss_hot_low, -0.2) | 26.88 (ff_hot_high, +0.6) | 26.27 (ff_hot_high, +0.0) | **24.73** (ss_hot_low, +0.6) | 26.61 (ss_hot_low, +0.6) | 25.41 (ff_hot_high, +0.6) | **19.34** (ff_hot_high, +0.6) | **24.76** (ff_hot_high, +0.6) | **24.33** (ff_hot_high, +0.6) | 27.40 (ss_hot_low, +0.6) | **23.49** (ff_hot_high, +0.6) | **22.01** (ss_hot_low, +0.6) | **17.60** (ss_hot_low, +0.0) | **10.91** (ff_hot_high, -0.2) |
| von_drain_pct |  | 192.55 (ff_cold_high, +0.0) | 214.91 (ff_cold_high, +0.0) | 203.75 (ff_cold_high, -0.2) | 214.41 (ff_cold_high, -0.2) | 216.22 (ff_cold_high, -0.2) | 234.82 (ff_cold_high, +0.6) | 185.22 (tt, +0.6) | 199.18 (ff_cold_high, +0.6) | 224.39 (ff_cold_high, +0.6) | 252.15 (ff_cold_high, +0.6) | 266.25 (ff_cold_high, -0.2) | 274.06 (ff_cold_high, +0.6) | 283.27 (ff_cold_high, +0.6) | 229.88 (ff_cold_high, +0.6) | 298.23 (ff_cold_high, +0.6) | 218.93 (ff_cold_high, +0.6) | 138.43 (ff_cold_high, +0.0) | 541.18 (ff_cold_high, -0.2) |
| vds_lv_peak_v | ≤ 1.5 | 1.42 (ff_cold_high, +0.6) | 1.43 (ff_hot_high, -0.2) | 1.43 (ff_hot_high, -0.2) | 1.43 (ff_hot_high, +0.0) | 1.49 (ff_cold_high, -0.2) | 1.44 (ff_cold_high, -0.2) | 1.45 (ff_cold_high, +0.6) | 1.47 (ff_cold_high, +0.6) | 1.44 (ff_cold_high, -0.2) | 1.47 (ff_cold_high, +0.6) | 1.46 (ff_cold_high, -0.2) | 1.46 (ff_cold_high, +0.6) | 1.46 (ff_cold_high, +0.6) | 1.49 (ff_cold_high, -0.2) | 1.46 (ff_cold_high, +0.6) | 1.47 (ff_cold_high, -0.2) | **1.51** (ff_cold_high, +0.6) | **1.83** (ff_cold_high, +0.0) |
| vgd_lv_peak_v | ≤ 1.6 | 1.40 (ff_cold_high, +0.6) | 1.41 (ff_hot_high, -0.2) | 1.41 (ff_cold_high, +0.0) | 1.41 (ff_cold_high, +0.0) | 1.46 (tt, +0.6) | 1.43 (tt, +0.0) | 1.49 (ff_cold_high, +0.0) | 1.49 (ff_cold_high, +0.0) | 1.50 (ff_cold_high, +0.0) | 1.50 (tt, +0.0) | 1.54 (ff_cold_high, +0.0) | 1.55 (ff_cold_high, +0.0) | 1.53 (ff_cold_high, +0.0) | 1.59 (ff_cold_high, +0.0) | 1.58 (tt, +0.0) | **1.65** (ff_cold_high, -0.2) | **1.60** (ff_cold_high, -0.2) | **2.07** (ff_cold_high, +0.0) |
| vgs_lv_peak_v | ≤ 1.6 | 1.44 (ss_hot_low, +0.0) | 1.43 (ff_hot_high, -0.2) | 1.43 (ff_hot_high, -0.2) | 1.43 (ff_hot_high, +0.0) | 1.50 (tt, +0.6) | 1.46 (tt, +0.0) | 1.54 (ff_cold_high, +0.0) | 1.51 (ff_cold_high, +0.0) | 1.52 (ff_cold_high, +0.0) | 1.54 (tt, +0.0) | 1.59 (ff_hot_high, +0.0) | 1.58 (ff_cold_high, +0.0) | 1.56 (ff_cold_high, +0.0) | **1.64** (ff_cold_high, +0.0) | **1.63** (ff_hot_high, -0.2) | **1.69** (ff_cold_high, -0.2) | **1.64** (ff_cold_high, -0.2) | **2.11** (ff_cold_high, +0.0) |
| vgb_lv_peak_v | ≤ 1.6 | 1.46 (ff_cold_high, +0.6) | 1.46 (ff_cold_high, +0.6) | 1.46 (ff_cold_high, +0.0) | 1.50 (ff_cold_high, +0.0) | 1.55 (tt, +0.6) | 1.54 (ff_hot_high, +0.0) | 1.54 (ff_cold_high, +0.0) | 1.51 (ff_cold_high, +0.0) | 1.53 (tt, -0.2) | 1.58 (ff_hot_high, -0.2) | **1.67** (ff_hot_high, +0.0) | **1.63** (ff_hot_high, -0.2) | **1.62** (ff_hot_high, -0.2) | **1.64** (ff_cold_high, +0.0) | **1.70** (ff_hot_high, -0.2) | **1.69** (ff_cold_high, -0.2) | **1.65** (tt, -0.2) | **2.15** (ff_cold_high, +0.0) |
| vdb_lv_peak_v | ≤ 1.6 | 1.42 (ff_cold_high, +0.6) | 1.43 (ff_hot_high, -0.2) | 1.43 (ff_hot_high, -0.2) | 1.43 (ff_hot_high, +0.0) | 1.49 (ff_cold_high, -0.2) | 1.44 (ff_cold_high, -0.2) | 1.45 (ff_cold_high, +0.6) | 1.47 (ff_cold_high, +0.6) | 1.44 (ff_cold_high, -0.2) | 1.47 (ff_cold_high, +0.6) | 1.46 (ff_cold_high, -0.2) | 1.46 (ff_cold_high, +0.6) | 1.46 (ff_cold_high, +0.6) | 1.49 (ff_cold_high, -0.2) | 1.46 (ff_cold_high, +0.6) | 1.47 (ff_cold_high, -0.2) | 1.51 (ff_cold_high, +0.6) | **1.83** (ff_cold_high, +0.0) |
| vsb_lv_peak_v | ≤ 1.6 | 1.25 (ff_cold_high, +0.6) | 1.25 (ff_cold_high, +0.6) | 1.25 (ff_cold_high, +0.6) | 1.25 (ff_cold_high, +0.6) | 1.25 (ff_cold_high, +0.6) | 1.25 (ff_cold_high, +0.6) | 1.25 (ff_cold_high, +0.6) | 1.25 (ff_cold_high, +0.6) | 1.25 (ff_cold_high, +0.6) | 1.25 (ff_cold_high, +0.6) | 1.25 (ff_cold_high, +0.6) | 1.25 (ff_cold_high, +0.6) | 1.25 (ff_cold_high, +0.6) | 1.25 (ff_cold_high, +0.6) | 1.25 (ff_cold_high, +0.6) | 1.25 (ff_cold_high, +0.6) | 1.25 (ff_cold_high, +0.6) | 1.25 (ff_cold_high, +0.6) |
| vds_hv_peak_v | ≤ 3 | **3.66** (ff_cold_high, -0.2) | **3.10** (ff_cold_high, +0.6) | **3.76** (ff_cold_high, +0.6) | **3.71** (ff_cold_high, +0.0) | **4.16** (ff_cold_high, +0.6) | **4.07** (ff_cold_high, +0.0) | **4.30** (ff_cold_high, +0.0) | **4.65** (ff_cold_high, +0.0) | **4.99** (ff_cold_high, +0.0) | **5.02** (ff_cold_high, +0.0) | **5.01** (ff_cold_high, +0.0) | **5.23** (ff_cold_high, +0.0) | **5.54** (ff_cold_high, +0.0) | **5.93** (ff_cold_high, +0.0) | **5.85** (ff_cold_high, +0.0) | **6.63** (ff_cold_high, +0.0) | **7.15** (ff_cold_high, -0.2) | **8.14** (ff_cold_high, +0.6) |
| vgd_hv_peak_v | ≤ 3 | 2.90 (ff_cold_high, -0.2) | 2.36 (ff_cold_high, +0.6) | **3.05** (ff_cold_high, +0.6) | 2.99 (ff_cold_high, +0.0) | **3.40** (ff_cold_high, +0.6) | **3.34** (ff_cold_high, +0.0) | **3.57** (ff_cold_high, +0.0) | **3.94** (ff_cold_high, +0.0) | **4.27** (ff_cold_high, +0.0) | **4.31** (ff_cold_high, +0.0) | **4.31** (ff_cold_high, +0.0) | **4.50** (ff_cold_high, +0.0) | **4.82** (ff_cold_high, +0.0) | **5.18** (ff_cold_high, +0.0) | **5.09** (ff_cold_high, +0.0) | **5.93** (ff_cold_high, +0.0) | **6.42** (ff_cold_high, -0.2) | **7.43** (ff_cold_high, +0.6) |
| vgs_hv_peak_v | ≤ 3 | 1.83 (ff_cold_high, -0.2) | 1.79 (ff_cold_high, +0.0) | 1.66 (ff_cold_high, +0.6) | 1.78 (ff_cold_high, +0.0) | 2.03 (ff_cold_high, +0.6) | 1.84 (ff_cold_high, +0.0) | 1.78 (ff_cold_high, -0.2) | 1.63 (ff_cold_high, +0.0) | 1.72 (ff_cold_high, +0.0) | 1.76 (ff_cold_high, +0.0) | 1.89 (ff_cold_high, +0.0) | 1.96 (ff_cold_high, -0.2) | 1.74 (ff_cold_high, -0.2) | 2.12 (ff_cold_high, +0.0) | 2.11 (ff_cold_high, -0.2) | 1.82 (ff_cold_high, +0.0) | 2.03 (ff_cold_high, -0.2) | 2.47 (ff_cold_high, +0.0) |
| vgb_hv_peak_v | ≤ 3 | 1.95 (ff_cold_high, -0.2) | 1.91 (ff_cold_high, +0.0) | 1.74 (ff_cold_high, +0.6) | 1.88 (ff_cold_high, +0.0) | 2.13 (ff_cold_high, +0.6) | 1.93 (ff_cold_high, +0.0) | 1.87 (ff_cold_high, -0.2) | 1.70 (ff_cold_high, +0.0) | 1.83 (ff_cold_high, +0.0) | 1.83 (ff_hot_high, +0.0) | 1.96 (ff_hot_high, +0.0) | 2.05 (ff_hot_high, +0.0) | 1.81 (ff_hot_high, -0.2) | 2.22 (ff_cold_high, +0.0) | 2.19 (ff_hot_high, -0.2) | 1.89 (ff_cold_high, +0.0) | 2.11 (ff_cold_high, +0.0) | 2.54 (ff_cold_high, +0.0) |
| vdb_hv_peak_v | ≤ 1.6 | **4.76** (ff_cold_high, -0.2) | **4.11** (ff_cold_high, +0.6) | **4.60** (ff_cold_high, +0.6) | **4.69** (ff_cold_high, +0.0) | **5.33** (ff_cold_high, +0.6) | **5.09** (ff_cold_high, +0.0) | **5.30** (ff_cold_high, +0.0) | **5.56** (ff_cold_high, +0.0) | **5.96** (ff_cold_high, +0.0) | **6.03** (ff_cold_high, +0.0) | **6.11** (ff_cold_high, +0.0) | **6.44** (ff_cold_high, +0.0) | **6.61** (ff_cold_high, +0.0) | **7.20** (ff_cold_high, +0.0) | **7.23** (ff_cold_high, +0.0) | **7.69** (ff_cold_high, +0.0) | **8.40** (ff_cold_high, -0.2) | **9.90** (ff_cold_high, +0.6) |
| vsb_hv_peak_v | ≤ 1.6 | 1.37 (ff_cold_high, -0.2) | 1.38 (ff_cold_high, -0.2) | 1.21 (ff_cold_high, +0.6) | 1.31 (ff_cold_high, +0.0) | 1.49 (ff_cold_high, -0.2) | 1.32 (ff_cold_high, -0.2) | 1.32 (ff_cold_high, +0.0) | 1.15 (ff_cold_high, -0.2) | 1.22 (ff_cold_high, -0.2) | 1.20 (ff_cold_high, -0.2) | 1.27 (ff_cold_high, -0.2) | 1.36 (ff_cold_high, +0.6) | 1.17 (ff_cold_high, -0.2) | 1.49 (ff_cold_high, -0.2) | 1.46 (ff_hot_high, -0.2) | 1.26 (ff_cold_high, -0.2) | 1.42 (ff_cold_high, -0.2) | **1.83** (ff_cold_high, +0.0) |
| steady.vds_lv_peak_v | ≤ 1.5 | 1.36 (ff_cold_high, +0.0) | 1.36 (ff_cold_high, -0.2) | 1.36 (ff_cold_high, -0.2) | 1.37 (ff_cold_high, +0.6) | 1.42 (ff_hot_high, -0.2) | 1.37 (ff_cold_high, +0.6) | 1.37 (ff_cold_high, +0.0) | 1.37 (ff_cold_high, +0.6) | 1.37 (ff_cold_high, +0.6) | 1.37 (ff_cold_high, +0.6) | 1.37 (ff_cold_high, +0.6) | 1.37 (ff_cold_high, +0.6) | 1.37 (ff_cold_high, +0.6) | 1.45 (ff_hot_high, +0.0) | 1.46 (ff_hot_high, -0.2) | 1.38 (ff_cold_high, +0.0) | 1.38 (ff_cold_high, -0.2) | **1.83** (ff_cold_high, +0.0) |
| steady.vgd_lv_peak_v | ≤ 1.6 | 1.36 (ff_cold_high, -0.2) | 1.35 (ff_cold_high, -0.2) | 1.35 (ff_cold_high, -0.2) | 1.35 (ff_cold_high, +0.6) | 1.41 (ff_hot_high, +0.0) | 1.35 (ff_cold_high, +0.0) | 1.49 (ff_cold_high, +0.0) | 1.49 (ff_cold_high, +0.0) | 1.50 (ff_cold_high, +0.0) | 1.49 (ff_cold_high, +0.0) | 1.54 (ff_cold_high, +0.0) | 1.55 (ff_cold_high, +0.0) | 1.53 (ff_cold_high, +0.0) | 1.59 (ff_cold_high, +0.0) | 1.57 (ff_cold_high, +0.0) | **1.65** (ff_cold_high, -0.2) | **1.60** (ff_cold_high, -0.2) | **2.07** (ff_cold_high, +0.0) |
| steady.vgs_lv_peak_v | ≤ 1.6 | 1.39 (ff_cold_high, -0.2) | 1.36 (ff_cold_high, -0.2) | 1.36 (ff_cold_high, -0.2) | 1.37 (ff_hot_high, +0.0) | 1.40 (ff_cold_high, +0.6) | 1.39 (ff_hot_high, +0.0) | 1.54 (ff_cold_high, +0.0) | 1.51 (ff_cold_high, +0.0) | 1.52 (ff_cold_high, +0.0) | 1.50 (ff_cold_high, +0.0) | 1.59 (ff_hot_high, +0.0) | 1.58 (ff_cold_high, +0.0) | 1.56 (ff_cold_high, +0.0) | **1.64** (ff_cold_high, +0.0) | **1.61** (ff_cold_high, +0.0) | **1.69** (ff_cold_high, -0.2) | **1.64** (ff_cold_high, -0.2) | **2.11** (ff_cold_high, +0.0) |
| steady.vgb_lv_peak_v | ≤ 1.6 | 1.39 (ff_cold_high, -0.2) | 1.40 (ff_hot_high, +0.6) | 1.41 (ff_hot_high, +0.6) | 1.46 (ff_hot_high, +0.0) | 1.47 (ff_hot_high, +0.6) | 1.49 (ff_hot_high, +0.0) | 1.54 (ff_cold_high, +0.0) | 1.51 (ff_cold_high, +0.0) | 1.52 (ff_cold_high, +0.0) | 1.55 (ff_hot_high, -0.2) | **1.67** (ff_hot_high, +0.0) | **1.61** (ff_hot_high, -0.2) | **1.61** (ff_hot_high, -0.2) | **1.64** (ff_cold_high, +0.0) | **1.67** (ff_hot_high, -0.2) | **1.69** (ff_cold_high, -0.2) | **1.64** (ff_cold_high, -0.2) | **2.15** (ff_cold_high, +0.0) |
| steady.vdb_lv_peak_v | ≤ 1.6 | 1.36 (ff_cold_high, +0.0) | 1.36 (ff_cold_high, -0.2) | 1.36 (ff_cold_high, -0.2) | 1.37 (ff_cold_high, +0.6) | 1.42 (ff_hot_high, -0.2) | 1.37 (ff_cold_high, +0.6) | 1.37 (ff_cold_high, +0.0) | 1.37 (ff_cold_high, +0.6) | 1.37 (ff_cold_high, +0.6) | 1.37 (ff_cold_high, +0.6) | 1.37 (ff_cold_high, +0.6) | 1.37 (ff_cold_high, +0.6) | 1.37 (ff_cold_high, +0.6) | 1.45 (ff_hot_high, +0.0) | 1.46 (ff_hot_high, -0.2) | 1.38 (ff_cold_high, +0.0) | 1.38 (ff_cold_high, -0.2) | **1.83** (ff_cold_high, +0.0) |
| steady.vsb_lv_peak_v | ≤ 1.6 | 0.10 (ff_hot_high, +0.0) | 0.10 (ff_hot_high, -0.2) | 0.10 (ff_hot_high, -0.2) | 0.10 (ff_hot_high, +0.6) | 0.10 (ff_hot_high, -0.2) | 0.10 (ff_hot_high, +0.6) | 0.10 (ff_hot_high, +0.6) | 0.10 (ff_hot_high, +0.6) | 0.10 (ff_hot_high, +0.6) | 0.10 (ff_hot_high, +0.6) | 0.10 (ff_hot_high, +0.6) | 0.10 (ff_hot_high, +0.6) | 0.10 (ff_hot_high, +0.6) | 0.10 (ff_hot_high, +0.6) | 0.10 (ff_hot_high, +0.6) | 0.10 (ff_hot_high, +0.6) | 0.10 (ff_hot_high, -0.2) | 0.11 (ff_hot_high, +0.6) |
| steady.vds_hv_peak_v | ≤ 3 | **3.50** (ff_cold_high, -0.2) | 2.90 (ff_cold_high, -0.2) | **3.33** (ff_cold_high, +0.6) | **3.38** (ff_cold_high, +0.0) | **3.56** (ff_cold_high, +0.6) | **3.80** (ff_cold_high, +0.0) | **4.11** (ff_cold_high, +0.0) | **4.52** (ff_cold_high, +0.0) | **4.76** (ff_cold_high, +0.0) | **4.90** (ff_cold_high, +0.0) | **4.89** (ff_cold_high, +0.0) | **5.16** (ff_cold_high, +0.0) | **5.53** (ff_cold_high, +0.0) | **5.58** (ff_cold_high, +0.0) | **5.82** (ff_cold_high, +0.0) | **6.38** (ff_cold_high, +0.0) | **6.77** (ff_cold_high, -0.2) | **8.05** (ff_cold_high, +0.0) |
| steady.vgd_hv_peak_v | ≤ 3 | 2.74 (ff_cold_high, -0.2) | 1.97 (ff_cold_high, +0.6) | 2.58 (ff_cold_high, +0.6) | 2.63 (ff_cold_high, +0.0) | 2.77 (ff_cold_high, +0.6) | **3.05** (ff_cold_high, +0.0) | **3.36** (ff_cold_high, +0.0) | **3.81** (ff_cold_high, +0.0) | **4.02** (ff_cold_high, +0.0) | **4.18** (ff_cold_high, +0.0) | **4.16** (ff_cold_high, +0.0) | **4.41** (ff_cold_high, +0.0) | **4.82** (ff_cold_high, +0.0) | **4.81** (ff_cold_high, +0.0) | **5.06** (ff_cold_high, +0.0) | **5.66** (ff_cold_high, +0.0) | **6.02** (ff_cold_high, -0.2) | **7.34** (ff_cold_high, +0.0) |
| steady.vgs_hv_peak_v | ≤ 3 | 1.83 (ff_cold_high, -0.2) | 1.79 (ff_cold_high, +0.0) | 1.66 (ff_cold_high, +0.6) | 1.78 (ff_cold_high, +0.0) | 2.03 (ff_cold_high, +0.6) | 1.84 (ff_cold_high, +0.0) | 1.78 (ff_cold_high, -0.2) | 1.63 (ff_cold_high, +0.0) | 1.72 (ff_cold_high, +0.0) | 1.76 (ff_cold_high, +0.0) | 1.89 (ff_cold_high, +0.0) | 1.96 (ff_cold_high, -0.2) | 1.74 (ff_cold_high, -0.2) | 2.12 (ff_cold_high, +0.0) | 2.11 (ff_cold_high, -0.2) | 1.82 (ff_cold_high, +0.0) | 2.03 (ff_cold_high, -0.2) | 2.47 (ff_cold_high, +0.0) |
| steady.vgb_hv_peak_v | ≤ 3 | 1.95 (ff_cold_high, -0.2) | 1.91 (ff_cold_high, +0.0) | 1.74 (ff_cold_high, +0.6) | 1.88 (ff_cold_high, +0.0) | 2.13 (ff_cold_high, +0.6) | 1.93 (ff_cold_high, +0.0) | 1.87 (ff_cold_high, -0.2) | 1.70 (ff_cold_high, +0.0) | 1.83 (ff_cold_high, +0.0) | 1.83 (ff_hot_high, +0.0) | 1.96 (ff_hot_high, +0.0) | 2.05 (ff_hot_high, +0.0) | 1.81 (ff_hot_high, -0.2) | 2.22 (ff_cold_high, +0.0) | 2.19 (ff_hot_high, -0.2) | 1.89 (ff_cold_high, +0.0) | 2.11 (ff_cold_high, +0.0) | 2.54 (ff_cold_high, +0.0) |
| steady.vdb_hv_peak_v | ≤ 1.6 | **4.68** (ff_cold_high, -0.2) | **3.85** (ff_cold_high, +0.6) | **4.31** (ff_cold_high, +0.6) | **4.51** (ff_cold_high, +0.0) | **4.88** (ff_cold_high, +0.6) | **4.97** (ff_cold_high, +0.0) | **5.19** (ff_cold_high, +0.0) | **5.51** (ff_cold_high, +0.0) | **5.84** (ff_cold_high, +0.0) | **5.99** (ff_cold_high, +0.0) | **6.11** (ff_cold_high, +0.0) | **6.43** (ff_cold_high, +0.0) | **6.61** (ff_cold_high, +0.0) | **7.01** (ff_cold_high, +0.0) | **7.23** (ff_cold_high, +0.0) | **7.54** (ff_cold_high, +0.0) | **8.13** (ff_cold_high, -0.2) | **9.88** (ff_cold_high, +0.0) |
| steady.vsb_hv_peak_v | ≤ 1.6 | 1.24 (ff_hot_high, +0.0) | 1.26 (ff_hot_high, +0.0) | 1.11 (ff_hot_high, +0.0) | 1.21 (ff_hot_high, +0.0) | 1.42 (ff_hot_high, -0.2) | 1.23 (ff_hot_high, -0.2) | 1.20 (ff_hot_high, -0.2) | 1.04 (ff_hot_high, +0.6) | 1.13 (ff_hot_high, +0.0) | 1.15 (ff_hot_high, +0.6) | 1.26 (ff_hot_high, +0.0) | 1.32 (ff_hot_high, +0.0) | 1.13 (ff_hot_high, +0.6) | 1.45 (ff_hot_high, +0.0) | 1.46 (ff_hot_high, -0.2) | 1.19 (ff_hot_high, +0.0) | 1.38 (ff_hot_high, -0.2) | **1.83** (ff_cold_high, +0.0) |

## Run

The tables and `doc/row6_trade.png` were made by:

```
gwatta row6 --draws 120 --seed 6 --jobs 3 --work build/row6 --table build/row6/trade.md --plot doc/row6_trade.png
```
