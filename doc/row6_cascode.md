Made by `gwatta cascode --jobs 7 --work build/cascode --table build/cascode/table.md`. Each cell is the worst over tt, ss_hot_low, ff_cold_high, ff_hot_high and k_half -0.2, 0, 0.6, with its corner. Peaks are of XMcs and XMcg only, and bold values miss their limit.

### Capacitor from x to vss

| Figure | Limit | unchanged | m=1 | m=2 | m=4 |
|---|---|---|---|---|---|
| x over vss, whole run (V) | 1.5 | 1.274 (ff_cold_high) | 1.266 (ff_cold_high) | 1.261 (ff_cold_high) | 1.254 (ff_cold_high) |
| lv vds, whole run (V) | 1.5 | 1.274 (ff_cold_high) | 1.266 (ff_cold_high) | 1.261 (ff_cold_high) | 1.254 (ff_cold_high) |
| lv vgd, whole run (V) | 1.6 | 1.408 (ff_cold_high) | 1.405 (ff_cold_high) | 1.402 (ff_cold_high) | 1.396 (ff_cold_high) |
| lv vdb, whole run (V) | 1.6 | 1.274 (ff_cold_high) | 1.266 (ff_cold_high) | 1.261 (ff_cold_high) | 1.254 (ff_cold_high) |
| hv vsb, whole run (V) | 1.6 | 1.274 (ff_cold_high) | 1.266 (ff_cold_high) | 1.261 (ff_cold_high) | 1.254 (ff_cold_high) |
| hv vds, whole run (V) | 3 | **4.810** (ff_cold_high) | **4.739** (ff_cold_high) | **4.669** (ff_cold_high) | **4.533** (ff_cold_high) |
| hv vgd, whole run (V) | 3 | **4.117** (ff_cold_high) | **4.037** (ff_cold_high) | **3.959** (ff_cold_high) | **3.810** (ff_cold_high) |
| x over vss, last 4 periods (V) | 1.5 | 1.187 (ff_hot_high) | 1.177 (ff_hot_high) | 1.169 (ff_hot_high) | 1.152 (ff_hot_high) |
| lv vds, last 4 periods (V) | 1.5 | 1.187 (ff_hot_high) | 1.177 (ff_hot_high) | 1.169 (ff_hot_high) | 1.152 (ff_hot_high) |
| lv vgd, last 4 periods (V) | 1.6 | 1.292 (ff_cold_high) | 1.290 (ff_cold_high) | 1.288 (ff_cold_high) | 1.284 (ff_cold_high) |
| lv vdb, last 4 periods (V) | 1.6 | 1.187 (ff_hot_high) | 1.177 (ff_hot_high) | 1.169 (ff_hot_high) | 1.152 (ff_hot_high) |
| hv vsb, last 4 periods (V) | 1.6 | 1.187 (ff_hot_high) | 1.177 (ff_hot_high) | 1.169 (ff_hot_high) | 1.152 (ff_hot_high) |
| hv vds, last 4 periods (V) | 3 | **4.189** (ff_cold_high) | **4.151** (ff_cold_high) | **4.114** (ff_cold_high) | **4.038** (ff_cold_high) |
| hv vgd, last 4 periods (V) | 3 | **3.445** (ff_cold_high) | **3.399** (ff_cold_high) | **3.355** (ff_cold_high) | **3.265** (ff_cold_high) |
| pout (dBm) | ≥ 14 | 19.58 (ss_hot_low) | 19.56 (ss_hot_low) | 19.53 (ss_hot_low) | 19.48 (ss_hot_low) |
| drain efficiency (%) | ≥ 40 | 41.9 (ss_hot_low) | 41.1 (ff_hot_high) | 40.0 (ff_hot_high) | **38.0** (ff_hot_high) |
| PAE (%) | ≥ 25 | 31.7 (ss_hot_low) | 31.2 (ss_hot_low) | 30.7 (ss_hot_low) | 29.8 (ss_hot_low) |
| drain efficiency lost (points) | | 0.0 (tt), 0.0 at ss_hot_low | 1.3 (ff_hot_high), 0.9 at ss_hot_low | 2.5 (ff_hot_high), 1.7 at ss_hot_low | 4.9 (ff_cold_high), 3.3 at ss_hot_low |

### Cascode gate following the drain (top m=1)

| Figure | Limit | unchanged | bottom m=20 | bottom m=28 | bottom m=40 |
|---|---|---|---|---|---|
| x over vss, whole run (V) | 1.5 | 1.274 (ff_cold_high) | 1.466 (ff_hot_high) | 1.374 (ff_hot_high) | 1.293 (ff_hot_high) |
| lv vds, whole run (V) | 1.5 | 1.274 (ff_cold_high) | 1.466 (ff_hot_high) | 1.374 (ff_hot_high) | 1.293 (ff_hot_high) |
| lv vgd, whole run (V) | 1.6 | 1.408 (ff_cold_high) | 1.465 (ff_hot_high) | 1.404 (ff_cold_high) | 1.401 (ff_cold_high) |
| lv vdb, whole run (V) | 1.6 | 1.274 (ff_cold_high) | 1.466 (ff_hot_high) | 1.374 (ff_hot_high) | 1.293 (ff_hot_high) |
| hv vsb, whole run (V) | 1.6 | 1.274 (ff_cold_high) | 1.466 (ff_hot_high) | 1.374 (ff_hot_high) | 1.293 (ff_hot_high) |
| hv vds, whole run (V) | 3 | **4.810** (ff_cold_high) | **3.523** (ff_cold_high) | **3.703** (ff_cold_high) | **3.864** (ff_cold_high) |
| hv vgd, whole run (V) | 3 | **4.117** (ff_cold_high) | 2.728 (ff_cold_high) | 2.927 (ff_cold_high) | **3.104** (ff_cold_high) |
| x over vss, last 4 periods (V) | 1.5 | 1.187 (ff_hot_high) | 1.466 (ff_hot_high) | 1.374 (ff_hot_high) | 1.293 (ff_hot_high) |
| lv vds, last 4 periods (V) | 1.5 | 1.187 (ff_hot_high) | 1.466 (ff_hot_high) | 1.374 (ff_hot_high) | 1.293 (ff_hot_high) |
| lv vgd, last 4 periods (V) | 1.6 | 1.292 (ff_cold_high) | 1.465 (ff_hot_high) | 1.373 (ff_hot_high) | 1.296 (ff_hot_high) |
| lv vdb, last 4 periods (V) | 1.6 | 1.187 (ff_hot_high) | 1.466 (ff_hot_high) | 1.374 (ff_hot_high) | 1.293 (ff_hot_high) |
| hv vsb, last 4 periods (V) | 1.6 | 1.187 (ff_hot_high) | 1.466 (ff_hot_high) | 1.374 (ff_hot_high) | 1.293 (ff_hot_high) |
| hv vds, last 4 periods (V) | 3 | **4.189** (ff_cold_high) | **3.100** (ff_cold_high) | **3.215** (ff_cold_high) | **3.318** (ff_cold_high) |
| hv vgd, last 4 periods (V) | 3 | **3.445** (ff_cold_high) | 2.288 (ff_cold_high) | 2.422 (ff_cold_high) | 2.542 (ff_cold_high) |
| pout (dBm) | ≥ 14 | 19.58 (ss_hot_low) | 18.55 (ss_hot_low) | 18.82 (ss_hot_low) | 19.02 (ss_hot_low) |
| drain efficiency (%) | ≥ 40 | 41.9 (ss_hot_low) | **36.0** (ss_hot_low) | **37.9** (ss_hot_low) | **39.3** (ss_hot_low) |
| PAE (%) | ≥ 25 | 31.7 (ss_hot_low) | 26.4 (ss_hot_low) | 27.9 (ss_hot_low) | 29.0 (ss_hot_low) |
| drain efficiency lost (points) | | 0.0 (tt), 0.0 at ss_hot_low | 6.4 (ss_hot_low), 6.4 at ss_hot_low | 4.4 (ss_hot_low), 4.4 at ss_hot_low | 3.2 (ff_cold_high), 2.9 at ss_hot_low |

### Cascode bias

| Figure | Limit | unchanged | vcas 1.70 V | vcas 1.80 V | vcas 1.90 V |
|---|---|---|---|---|---|
| x over vss, whole run (V) | 1.5 | 1.274 (ff_cold_high) | 1.388 (ff_cold_high) | 1.479 (ff_cold_high) | **1.569** (ff_cold_high) |
| lv vds, whole run (V) | 1.5 | 1.274 (ff_cold_high) | 1.388 (ff_cold_high) | 1.479 (ff_cold_high) | **1.569** (ff_cold_high) |
| lv vgd, whole run (V) | 1.6 | 1.408 (ff_cold_high) | 1.402 (ff_cold_high) | 1.440 (ff_hot_high) | 1.551 (ff_hot_high) |
| lv vdb, whole run (V) | 1.6 | 1.274 (ff_cold_high) | 1.388 (ff_cold_high) | 1.479 (ff_cold_high) | 1.569 (ff_cold_high) |
| hv vsb, whole run (V) | 1.6 | 1.274 (ff_cold_high) | 1.388 (ff_cold_high) | 1.479 (ff_cold_high) | 1.569 (ff_cold_high) |
| hv vds, whole run (V) | 3 | **4.810** (ff_cold_high) | **4.786** (ff_cold_high) | **4.722** (ff_cold_high) | **4.703** (ff_cold_high) |
| hv vgd, whole run (V) | 3 | **4.117** (ff_cold_high) | **4.079** (ff_cold_high) | **4.003** (ff_cold_high) | **3.976** (ff_cold_high) |
| x over vss, last 4 periods (V) | 1.5 | 1.187 (ff_hot_high) | 1.324 (ff_hot_high) | 1.431 (ff_hot_high) | **1.539** (ff_hot_high) |
| lv vds, last 4 periods (V) | 1.5 | 1.187 (ff_hot_high) | 1.324 (ff_hot_high) | 1.431 (ff_hot_high) | **1.539** (ff_hot_high) |
| lv vgd, last 4 periods (V) | 1.6 | 1.292 (ff_cold_high) | 1.329 (ff_hot_high) | 1.440 (ff_hot_high) | 1.551 (ff_hot_high) |
| lv vdb, last 4 periods (V) | 1.6 | 1.187 (ff_hot_high) | 1.324 (ff_hot_high) | 1.431 (ff_hot_high) | 1.539 (ff_hot_high) |
| hv vsb, last 4 periods (V) | 1.6 | 1.187 (ff_hot_high) | 1.324 (ff_hot_high) | 1.431 (ff_hot_high) | 1.539 (ff_hot_high) |
| hv vds, last 4 periods (V) | 3 | **4.189** (ff_cold_high) | **4.031** (ff_cold_high) | **3.963** (ff_cold_high) | **3.963** (ff_cold_high) |
| hv vgd, last 4 periods (V) | 3 | **3.445** (ff_cold_high) | **3.271** (ff_cold_high) | **3.193** (ff_cold_high) | **3.178** (ff_cold_high) |
| pout (dBm) | ≥ 14 | 19.58 (ss_hot_low) | 19.71 (ss_hot_low) | 19.75 (ss_hot_low) | 19.76 (ss_hot_low) |
| drain efficiency (%) | ≥ 40 | 41.9 (ss_hot_low) | 40.5 (ff_hot_high) | **38.9** (ff_hot_high) | **37.2** (ff_hot_high) |
| PAE (%) | ≥ 25 | 31.7 (ss_hot_low) | 31.8 (ss_hot_low) | 31.0 (ff_hot_high) | 29.9 (ff_hot_high) |
| drain efficiency lost (points) | | 0.0 (tt), 0.0 at ss_hot_low | 2.3 (ff_cold_high), 0.2 at ss_hot_low | 4.2 (ff_cold_high), 1.0 at ss_hot_low | 6.1 (ff_cold_high), 2.1 at ss_hot_low |
