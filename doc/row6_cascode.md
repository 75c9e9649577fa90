Made by `gwatta cascode --jobs 2 --work build/cascode --table build/cascode/table.md`. Each cell is the worst over tt, ss_hot_low, ff_cold_high, ff_hot_high and k_half -0.2, 0, 0.6, with its corner. Peaks are of XMcs and XMcg only, and bold values miss their limit.

### Capacitor from x to vss

| Figure | Limit | unchanged | m=1 | m=2 | m=4 |
|---|---|---|---|---|---|
| x over vss, whole run (V) | 1.5 | 1.307 (ff_cold_high) | 1.299 (ff_cold_high) | 1.293 (ff_cold_high) | 1.286 (ff_cold_high) |
| lv vds, whole run (V) | 1.5 | 1.307 (ff_cold_high) | 1.299 (ff_cold_high) | 1.293 (ff_cold_high) | 1.286 (ff_cold_high) |
| lv vgd, whole run (V) | 1.6 | 1.413 (ff_cold_high) | 1.410 (ff_cold_high) | 1.407 (ff_cold_high) | 1.401 (ff_cold_high) |
| lv vdb, whole run (V) | 1.6 | 1.307 (ff_cold_high) | 1.299 (ff_cold_high) | 1.293 (ff_cold_high) | 1.286 (ff_cold_high) |
| hv vsb, whole run (V) | 1.6 | 1.307 (ff_cold_high) | 1.299 (ff_cold_high) | 1.293 (ff_cold_high) | 1.286 (ff_cold_high) |
| hv vds, whole run (V) | 3 | **4.839** (ff_cold_high) | **4.816** (ff_cold_high) | **4.788** (ff_cold_high) | **4.721** (ff_cold_high) |
| hv vgd, whole run (V) | 3 | **4.116** (ff_cold_high) | **4.083** (ff_cold_high) | **4.047** (ff_cold_high) | **3.965** (ff_cold_high) |
| x over vss, last 4 periods (V) | 1.5 | 1.243 (ff_hot_high) | 1.231 (ff_hot_high) | 1.219 (ff_hot_high) | 1.202 (ff_hot_high) |
| lv vds, last 4 periods (V) | 1.5 | 1.243 (ff_hot_high) | 1.231 (ff_hot_high) | 1.219 (ff_hot_high) | 1.202 (ff_hot_high) |
| lv vgd, last 4 periods (V) | 1.6 | 1.288 (ff_cold_high) | 1.286 (ff_cold_high) | 1.285 (ff_cold_high) | 1.282 (ff_cold_high) |
| lv vdb, last 4 periods (V) | 1.6 | 1.243 (ff_hot_high) | 1.231 (ff_hot_high) | 1.219 (ff_hot_high) | 1.202 (ff_hot_high) |
| hv vsb, last 4 periods (V) | 1.6 | 1.243 (ff_hot_high) | 1.231 (ff_hot_high) | 1.219 (ff_hot_high) | 1.202 (ff_hot_high) |
| hv vds, last 4 periods (V) | 3 | **4.361** (ff_cold_high) | **4.326** (ff_cold_high) | **4.295** (ff_cold_high) | **4.240** (ff_cold_high) |
| hv vgd, last 4 periods (V) | 3 | **3.613** (ff_cold_high) | **3.570** (ff_cold_high) | **3.531** (ff_cold_high) | **3.463** (ff_cold_high) |
| pout (dBm) | ≥ 14 | 19.49 (ss_hot_low) | 19.46 (ss_hot_low) | 19.42 (ss_hot_low) | 19.36 (ss_hot_low) |
| drain efficiency (%) | ≥ 40 | 41.6 (ss_hot_low) | 40.7 (ss_hot_low) | **39.9** (ss_hot_low) | **37.8** (ff_hot_high) |
| PAE (%) | ≥ 25 | 29.9 (ss_hot_low) | 29.3 (ss_hot_low) | 28.8 (ss_hot_low) | 27.8 (ss_hot_low) |
| drain efficiency lost (points) | | 0.0 (tt), 0.0 at ss_hot_low | 1.5 (ff_hot_high), 1.1 at ss_hot_low | 2.8 (ff_hot_high), 2.1 at ss_hot_low | 5.3 (ff_cold_high), 4.0 at ss_hot_low |

### Cascode gate following the drain (top m=1)

| Figure | Limit | unchanged | bottom m=20 | bottom m=28 | bottom m=40 |
|---|---|---|---|---|---|
| x over vss, whole run (V) | 1.5 | 1.307 (ff_cold_high) | **1.522** (ff_hot_high) | 1.427 (ff_hot_high) | 1.343 (ff_hot_high) |
| lv vds, whole run (V) | 1.5 | 1.307 (ff_cold_high) | **1.522** (ff_hot_high) | 1.427 (ff_hot_high) | 1.343 (ff_hot_high) |
| lv vgd, whole run (V) | 1.6 | 1.413 (ff_cold_high) | 1.520 (ff_hot_high) | 1.426 (ff_hot_high) | 1.404 (ff_cold_high) |
| lv vdb, whole run (V) | 1.6 | 1.307 (ff_cold_high) | 1.522 (ff_hot_high) | 1.427 (ff_hot_high) | 1.343 (ff_hot_high) |
| hv vsb, whole run (V) | 1.6 | 1.307 (ff_cold_high) | 1.522 (ff_hot_high) | 1.427 (ff_hot_high) | 1.343 (ff_hot_high) |
| hv vds, whole run (V) | 3 | **4.839** (ff_cold_high) | **3.700** (ff_cold_high) | **3.837** (ff_cold_high) | **3.945** (ff_cold_high) |
| hv vgd, whole run (V) | 3 | **4.116** (ff_cold_high) | 2.894 (ff_cold_high) | **3.051** (ff_cold_high) | **3.177** (ff_cold_high) |
| x over vss, last 4 periods (V) | 1.5 | 1.243 (ff_hot_high) | **1.522** (ff_hot_high) | 1.427 (ff_hot_high) | 1.343 (ff_hot_high) |
| lv vds, last 4 periods (V) | 1.5 | 1.243 (ff_hot_high) | **1.522** (ff_hot_high) | 1.427 (ff_hot_high) | 1.343 (ff_hot_high) |
| lv vgd, last 4 periods (V) | 1.6 | 1.288 (ff_cold_high) | 1.520 (ff_hot_high) | 1.426 (ff_hot_high) | 1.346 (ff_hot_high) |
| lv vdb, last 4 periods (V) | 1.6 | 1.243 (ff_hot_high) | 1.522 (ff_hot_high) | 1.427 (ff_hot_high) | 1.343 (ff_hot_high) |
| hv vsb, last 4 periods (V) | 1.6 | 1.243 (ff_hot_high) | 1.522 (ff_hot_high) | 1.427 (ff_hot_high) | 1.343 (ff_hot_high) |
| hv vds, last 4 periods (V) | 3 | **4.361** (ff_cold_high) | **3.202** (ff_cold_high) | **3.325** (ff_cold_high) | **3.442** (ff_cold_high) |
| hv vgd, last 4 periods (V) | 3 | **3.613** (ff_cold_high) | 2.382 (ff_cold_high) | 2.527 (ff_cold_high) | 2.662 (ff_cold_high) |
| pout (dBm) | ≥ 14 | 19.49 (ss_hot_low) | 18.57 (ss_hot_low) | 18.79 (ss_hot_low) | 18.95 (ss_hot_low) |
| drain efficiency (%) | ≥ 40 | 41.6 (ss_hot_low) | **36.2** (ss_hot_low) | **37.8** (ss_hot_low) | **39.0** (ss_hot_low) |
| PAE (%) | ≥ 25 | 29.9 (ss_hot_low) | 25.2 (ss_hot_low) | 26.5 (ss_hot_low) | 27.4 (ss_hot_low) |
| drain efficiency lost (points) | | 0.0 (tt), 0.0 at ss_hot_low | 5.7 (ss_hot_low), 5.7 at ss_hot_low | 3.9 (ss_hot_low), 3.9 at ss_hot_low | 3.8 (ff_hot_high), 2.6 at ss_hot_low |

### Cascode bias

| Figure | Limit | unchanged | vcas 1.70 V | vcas 1.80 V | vcas 1.90 V |
|---|---|---|---|---|---|
| x over vss, whole run (V) | 1.5 | 1.307 (ff_cold_high) | 1.388 (ff_cold_high) | 1.479 (ff_cold_high) | **1.569** (ff_cold_high) |
| lv vds, whole run (V) | 1.5 | 1.307 (ff_cold_high) | 1.388 (ff_cold_high) | 1.479 (ff_cold_high) | **1.569** (ff_cold_high) |
| lv vgd, whole run (V) | 1.6 | 1.413 (ff_cold_high) | 1.409 (ff_cold_high) | 1.453 (ff_hot_high) | 1.563 (ff_hot_high) |
| lv vdb, whole run (V) | 1.6 | 1.307 (ff_cold_high) | 1.388 (ff_cold_high) | 1.479 (ff_cold_high) | 1.569 (ff_cold_high) |
| hv vsb, whole run (V) | 1.6 | 1.307 (ff_cold_high) | 1.388 (ff_cold_high) | 1.479 (ff_cold_high) | 1.569 (ff_cold_high) |
| hv vds, whole run (V) | 3 | **4.839** (ff_cold_high) | **4.808** (ff_cold_high) | **4.755** (ff_cold_high) | **4.695** (ff_cold_high) |
| hv vgd, whole run (V) | 3 | **4.116** (ff_cold_high) | **4.073** (ff_cold_high) | **4.010** (ff_cold_high) | **3.940** (ff_cold_high) |
| x over vss, last 4 periods (V) | 1.5 | 1.243 (ff_hot_high) | 1.341 (ff_hot_high) | 1.450 (ff_hot_high) | **1.558** (ff_hot_high) |
| lv vds, last 4 periods (V) | 1.5 | 1.243 (ff_hot_high) | 1.341 (ff_hot_high) | 1.450 (ff_hot_high) | **1.558** (ff_hot_high) |
| lv vgd, last 4 periods (V) | 1.6 | 1.288 (ff_cold_high) | 1.343 (ff_hot_high) | 1.453 (ff_hot_high) | 1.563 (ff_hot_high) |
| lv vdb, last 4 periods (V) | 1.6 | 1.243 (ff_hot_high) | 1.341 (ff_hot_high) | 1.450 (ff_hot_high) | 1.558 (ff_hot_high) |
| hv vsb, last 4 periods (V) | 1.6 | 1.243 (ff_hot_high) | 1.341 (ff_hot_high) | 1.450 (ff_hot_high) | 1.558 (ff_hot_high) |
| hv vds, last 4 periods (V) | 3 | **4.361** (ff_cold_high) | **4.295** (ff_cold_high) | **4.276** (ff_cold_high) | **4.294** (ff_cold_high) |
| hv vgd, last 4 periods (V) | 3 | **3.613** (ff_cold_high) | **3.536** (ff_cold_high) | **3.506** (ff_cold_high) | **3.510** (ff_cold_high) |
| pout (dBm) | ≥ 14 | 19.49 (ss_hot_low) | 19.58 (ss_hot_low) | 19.63 (ss_hot_low) | 19.64 (ss_hot_low) |
| drain efficiency (%) | ≥ 40 | 41.6 (ss_hot_low) | 41.5 (ff_hot_high) | 40.0 (ff_hot_high) | **38.5** (ff_hot_high) |
| PAE (%) | ≥ 25 | 29.9 (ss_hot_low) | 30.1 (ss_hot_low) | 29.9 (ss_hot_low) | 29.3 (ff_hot_high) |
| drain efficiency lost (points) | | 0.0 (tt), 0.0 at ss_hot_low | 1.5 (ff_cold_high), -0.1 at ss_hot_low | 3.1 (ff_cold_high), 0.4 at ss_hot_low | 5.0 (ff_cold_high), 1.3 at ss_hot_low |
