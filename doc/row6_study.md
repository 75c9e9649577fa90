# Row 6 study

Row 6 bounds the peak voltage of every terminal pair of every MOS device of `pa_core`, over the whole run from the idle state through RF turn-on to steady state. The limits are 1.5 V drain to source and 1.6 V for every other pair of the lv devices, and 3.0 V for the drain, gate and source pairs and 1.6 V for the bulk pairs of the hv devices. This document records each attempt of the design against row 6, with its design, its figures at the fast corners with +10 % supply and the runs that made them.

## Attempt 1: sub-optimum class E on the stack's own capacitance

### Design

Attempt 1 is the operating point of `design/pa_core.sizing.toml`, chosen for drain efficiency with nothing done yet to limit the peaks.

| Part | Choice |
|---|---|
| Feed | drain feed, one 1 nH bond wire from the power-stage supply to each drain |
| Switch | 200 fingers of 10 um sg13_lv_nmos (L 0.13 um) under 976 fingers of 10 um sg13_hv_nmos (L 0.45 um) per half |
| Shunt | the stack's own drain capacitance, no added capacitor |
| Series tuning | 10.8 pF of cap_cmim between each drain and the primary |
| Secondary tuning | 0.752 pF in series with the load (bench element) |
| Centre tap | 1.35 pF of cap_cmim from the primary centre to vss |
| Cascode gate | vcas 1.611 V at 1.0 × supply, filtered on chip by 54 ohm and 20 pF |
| Driver | four self-biased inverter stages per half, cross-coupled inverters after stages 1 and 2, no enable |

The waveform approach is a sub-optimum class E. The random search of `gwatta size` maximised the drain efficiency at ss_hot_low and ff_hot_high, and took whatever peak that gave. The drain closes well above the supply (`von_drain_pct` 85 to 160 %, `doc/analysis.md`), and in steady state it peaks at about 3.3 × VDD over vss. Without an enable, the self-biased chain parks each switch gate where the trip points of its stages put it. In the chosen schematic both gates sit within 8 mV of vss at every corner, so the idle current is below 0.1 mA.

### Peaks at the fast corners

The first table gives the peak of every pair over the whole run, the largest over k_half = −0.2, 0 and 0.6, for three starts. The ramped drive is the steady bench itself (drive ramped over 10 periods from the DC operating point). The abrupt drive starts at full amplitude. The supply ramp starts at full drive and ramps the power-stage supply from 0 over 10 periods. Bold values miss the limit.

| Figure | Limit (V) | ramped drive, ff_cold_high | ramped drive, ff_hot_high | abrupt drive, ff_cold_high | abrupt drive, ff_hot_high | supply ramp, ff_cold_high | supply ramp, ff_hot_high |
|---|---|---|---|---|---|---|---|
| vds_lv_peak_v | 1.5 | 1.47 | **1.56** | **1.54** | 1.47 | 1.42 | 1.46 |
| vgd_lv_peak_v | 1.6 | 1.52 | 1.48 | **1.64** | 1.52 | 1.49 | 1.46 |
| vgs_lv_peak_v | 1.6 | 1.59 | 1.44 | **1.66** | 1.53 | 1.52 | 1.51 |
| vgb_lv_peak_v | 1.6 | 1.59 | 1.44 | **1.66** | 1.53 | 1.52 | 1.51 |
| vdb_lv_peak_v | 1.6 | 1.47 | 1.56 | 1.54 | 1.47 | 1.42 | 1.46 |
| vsb_lv_peak_v | 1.6 | 0.00 | 0.00 | 0.00 | 0.00 | 0.00 | 0.00 |
| vds_hv_peak_v | 3 | **9.29** | **5.20** | **5.67** | **5.25** | **4.32** | **4.03** |
| vgd_hv_peak_v | 3 | **8.67** | **4.53** | **4.97** | **4.59** | **3.57** | **3.31** |
| vgs_hv_peak_v | 3 | 1.88 | 1.85 | 1.88 | 1.85 | 2.15 | 2.13 |
| vgb_hv_peak_v | 3 | 2.14 | 2.24 | 1.94 | 1.93 | 2.22 | 2.22 |
| vdb_hv_peak_v | 1.6 | **10.47** | **6.15** | **6.63** | **6.25** | **5.61** | **5.30** |
| vsb_hv_peak_v | 1.6 | 1.32 | 1.56 | 1.33 | 1.30 | 1.42 | 1.45 |

The second table gives the peaks of the last 4 periods of the ramped drive, which is the steady state.

| Figure | Limit (V) | ff_cold_high | ff_hot_high |
|---|---|---|---|
| vds_lv_peak_v | 1.5 | 1.38 | 1.37 |
| vgd_lv_peak_v | 1.6 | 1.50 | 1.39 |
| vgs_lv_peak_v | 1.6 | 1.52 | 1.43 |
| vgb_lv_peak_v | 1.6 | 1.52 | 1.43 |
| vdb_lv_peak_v | 1.6 | 1.38 | 1.37 |
| vsb_lv_peak_v | 1.6 | 0.00 | 0.00 |
| vds_hv_peak_v | 3 | **4.42** | **4.06** |
| vgd_hv_peak_v | 3 | **3.67** | **3.34** |
| vgs_hv_peak_v | 3 | 1.88 | 1.85 |
| vgb_hv_peak_v | 3 | 1.94 | 1.93 |
| vdb_hv_peak_v | 1.6 | **5.61** | **5.27** |
| vsb_hv_peak_v | 1.6 | 1.20 | 1.24 |

Both tables come from `make study` (`gwatta study --jobs 7`) on the schematic and sizing of commit 9f4cafa. The devices that set the peaks of the ramped drive at k_half = 0.6 were read from the same runs with `gwatta.measure.peak_devices`:

- In steady state the hv devices set every hv peak, and the lv peaks come from the driver. The last stage's nmos sets vds_lv (1.37 to 1.38 V) and the first stage sets vgs_lv, because the bounce of vss adds to its input.
- The cascode node x stays at or below 1.24 V over vss in steady state (vsb_hv), with vcas at 1.77 V at both fast corners. It reaches 1.56 V only in the first period of the ramp at ff_hot_high, where it sets vds_lv and vdb_lv over the whole run.
- The whole-run drain peak of the ramped drive at ff_cold_high (10.0 to 10.5 V over vss) falls in period 3 to 4. While the drive is still small, the cross-coupled pair after stage 1 holds its state, so one switch stays on for 1.9 periods. The current in its feed bond wire then rises to 0.76 A, and the drain flies back when the switch opens. The abrupt drive skips that stage of the ramp and peaks at 6.6 V. The supply ramp peaks at 5.6 V, the lowest of the three.

### vdb_hv is out of reach by analysis

Every hv device of `pa_core` has its bulk on vss, the one substrate ground of the block. Its drain is wired to the power-stage supply through the feed bond wire, so at the DC operating point, before any RF, |Vdb| equals the supply: 1.65 V at ff_cold_high and ff_hot_high, above the 1.6 V limit. This holds for any design whose hv drain carries the supply, whatever its tuning, and the RF swing only adds to it. vdb_hv stays a binding row, printed as unmet, with its best figure the steady-state peak of the best attempt (5.27 V at ff_hot_high for attempt 1).

### Rows at schematic level

| Row | Attempt 1, worst over every corner and k_half | Limit | Status |
|---|---|---|---|
| vds_lv | 1.56 V (ff_hot_high, turn-on) | 1.5 V | missed |
| vgd_lv | 1.52 V | 1.6 V | met |
| vgs_lv, vgb_lv | 1.59 V (ff_cold_high) | 1.6 V | met, 6 mV of margin |
| vdb_lv | 1.56 V | 1.6 V | met |
| vsb_lv | 0 V | 1.6 V | met (every lv source is on its bulk) |
| vds_hv | 9.29 V (ff_cold_high, turn-on) | 3.0 V | missed, 4.42 V in steady state |
| vgd_hv | 8.67 V (ff_cold_high, turn-on) | 3.0 V | missed, 3.67 V in steady state |
| vgs_hv | 1.88 V | 3.0 V | met |
| vgb_hv | 2.24 V | 3.0 V | met |
| vdb_hv | 10.47 V (ff_cold_high, turn-on) | 1.6 V | missed, out of reach by analysis |
| vsb_hv | 1.56 V (ff_hot_high, turn-on) | 1.6 V | met |

The worst values are those of `doc/analysis.md` (section "Schematic level", from `make schematic` on the same commit), which also runs tt and ss_hot_low. The tt corner shows the turn-on peak too (7.5 V vds_hv). `signoff/pending` carries the four missed rows under their own keys.

### What attempt 2 must change

- An enable that parks both gates at vss and holds the drive until the chain is at full swing, so that the cross-coupled pair cannot hold one switch on during turn-on, and a soft start of the supply, which gave the lowest whole-run peak.
- A drain peak near 2.6 × VDD or lower in steady state: vds_hv must come down from 4.42 V to 3.0 V, so the drain must stay below about 4.5 V over vss with x at its 1.5 V share. The trade curve of drain efficiency against drain peak decides how much tuning toward a lower peak rows 1 to 3 can pay for, since row 2 has 2.1 points of margin at schematic level.
- The bounce of vss (340 to 780 mV peak to peak) enters row 6 through the first stage's input and the driver's lv devices. A termination of the common-mode second harmonic at the drains would lower it.
