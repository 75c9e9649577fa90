# Row 6 study

Row 6 limits the voltage across every terminal pair of every MOS device of `pa_core`, over the whole run from the idle state through RF turn-on to steady state. Each device is held to the maxima that the kit states for its own type, which for the lv devices are 1.5 V drain to source and 1.6 V for every other pair. The specification states row 6 as six lv peak rows and six room rows (`steady.v??_room_v`, at least 0 V). A device's room is its type's maximum less its largest voltage across the pair, and each room row is the least room over every MOS of the block.

The switch of `pa_core` is attempt 4 of this study, with the changes that its starts forced (section "Starts and bias order"), the chosen point of `design/pa_core.spice` and `design/pa_core.sizing.toml`. Each half is a stack of three sg13_lv_nmos: the common-source device `XMcs` on vss, and above it `XMcg1` and `XMcg2`, each in its own isolated p-well with its bulk on its own source. The supply feeds the primary's centre tap, there is no series capacitor, and the block holds no hv device. The study reached it in steps. It measured what the stack's own charge costs in drain efficiency, tried two ways to hold the cascode node, gave the block an enable and a soft start, and recorded three attempts with the plan's cascode of an lv device under an hv device. It then searched the stack topologies at random, each under its own devices' limits, and made attempt 4 on the one topology whose best point found cleared 40 % with room.

The commands of the earlier runs (`gwatta row6`, `gwatta cascode`, `gwatta attempt4` and the cascode sizing of attempts 1 to 3) left the tree when attempt 4 became `pa_core`. Commit 17f0e83 holds their code, and `design/row6/README.md` lists the records they wrote. Each command below is given as it was run, with its commit.

## Result

The chosen design, attempt 4 with the changes of the section "Starts and bias order", meets every binding row at every corner and k_half on the schematic. The table gives the worst figure of each row over every corner and k_half = −0.2, 0 and 0.6, over the whole run, from `signoff run signoff/pa_core.toml -D variant=schematic -D layout=` on commit da9e320, whose verdict is OPEN because `pa_core` is not laid out yet. Edge and duty come from the gate bench at k_half 0, and duty over 20 mismatch samples at tt. The device and instant that set each row 6 figure are taken from the comment lines that `benches/post.py` printed in the same run. The sizing file, `design/pa_core.sizing.toml`, was written by `make sizing` (`gwatta size --points 0 --rounds 0 --seed 5 --jobs 6 --start design/row6/attempt4.toml --set vcas=1.992 --set g1_ratio=0.584 --set follow=0.155 --set en_um=24`), and every nominal figure of the sign-off run is the same as in that file.

| Row | Limit | Worst | Corner, k_half | Set by |
|---|---|---|---|---|
| pout | ≥ 14 dBm | 15.65 dBm | ss_hot_low, −0.2 | |
| drain_eff | ≥ 40 % | 40.88 % | ss_hot_low, −0.2 | |
| pae | ≥ 25 % | 28.34 % | ss_hot_low, −0.2 | |
| gate_edge | ≤ 50 ps | 38.54 ps | ss_hot_low, 0 | |
| duty_p | 47 to 53 % | 51.34 % | tt, 0 | sample 16 of 20 |
| duty_n | 47 to 53 % | 51.38 % | tt, 0 | sample 10 of 20 |
| vds_lv | ≤ 1.5 V | 1.414 V | ff_cold_high, −0.2 | `XMcg1_n`, the middle device, at 8.75 ns |
| vgd_lv | ≤ 1.6 V | 1.483 V | ff_cold_high, −0.2 | `XMcg2_n`, the top device, in steady state |
| vgs_lv | ≤ 1.6 V | 1.493 V | ff_cold_high, −0.2 | `XMcg2_n` in steady state |
| vgb_lv | ≤ 1.6 V | 1.493 V | ff_cold_high, −0.2 | `XMcg2_n` in steady state (bulk on its source) |
| vdb_lv | ≤ 1.6 V | 1.446 V | ff_cold_high, −0.2 | `XMn2_p`, stage 2, at 1.53 ns as `en` rises |
| vsb_lv | ≤ 1.6 V | 1.145 V | ff_cold_high, 0 | `XMn3_p`, stage 3, at 1.26 ns |
| vds_room | ≥ 0 V | 0.086 V | ff_cold_high, −0.2 | `XMcg1_n` |
| vgd_room | ≥ 0 V | 0.117 V | ff_cold_high, −0.2 | `XMcg2_n` |
| vgs_room | ≥ 0 V | 0.107 V | ff_cold_high, −0.2 | `XMcg2_n` |
| vgb_room | ≥ 0 V | 0.107 V | ff_cold_high, −0.2 | `XMcg2_n` |
| vdb_room | ≥ 0 V | 0.154 V | ff_cold_high, −0.2 | `XMn2_p` |
| vsb_room | ≥ 0 V | 0.455 V | ff_cold_high, 0 | `XMn3_p` |

The drain efficiency at ss_hot_low is read while the network still settles after the soft start, which ends later at the slow corner: run 20 periods longer, the same schematic gives 41.45 % there (`gwatta.bench.simulate` on the steady deck extended by `gwatta.starts.extended`, a run not repeated by any command).

The same run judges the project's rows of the two starts and the turn-off of `signoff/pa_core.toml`. `start_en` (full drive, `en` raised 5 periods in) holds all twelve at both fast corners, with 82 mV of vds room at least (`XMfp` at 0.10 ns, ff_cold_high, k_half −0.2). `stop_en` (`en` lowered under full drive 20 periods in) holds all twelve, with 83 mV of vgs room at least (`XMcg2_p` at 25.75 ns, ff_cold_high, k_half 0), and both switch gates sit within 14 mV of vss at its end. `start_rf` (full drive with `en` already high) breaks vds, vgd and vdb of `XMcg2_n` by up to 0.84 V, and these six items stand in `signoff/pending` (section "Starts and bias order").

The same command on commit 0c114e4, which adds the benches `start_en_quarter` and `start_en_three_quarters` (`en` raised 5.25 and 5.75 periods into full drive), gave the same figure for every row above. Both new benches hold all twelve rows at both fast corners and every k_half, with 75 and 72 mV of vds room at least (`XMsr`, the enable network's pull-up, at 3.06 and 3.34 ns, ff_cold_high, k_half 0), before the switches start (section "Instant of en").

Every MOS of `pa_core` is an lv device, so each room row is the lv maximum less the lv peak of the same pair, and the two sets of rows agree. The wells have no row of their own. The upper well of the p half rises 0.119 V above its n-side, its own drain, at ff_cold_high with k_half 0.6, and 0.118 V at tt with k_half 0.6 (`well_over_nside_v` of the sizing file), past the 0.1 V that the design holds each well to, and that figure stands in `signoff/pending`. The lower wells stay within 45 mV of vcg1.

Against attempt 4 as chosen (42.07 % at ss_hot_low, 23 mV of vgs room at ff_cold_high on the bench), the design gave up 1.2 points of drain efficiency on the bench for room. Part of the old room was not real: attempt 4's gate bias had not settled within the bench (section "Starts and bias order").

The three attempts with the plan's cascode each missed rows vds_hv, vgd_hv and vdb_hv of the specification of their time (section "Attempt 2").

## Trade curve

The trade curve asks how much drain efficiency a lower drain peak costs with the plan's cascode of kit devices. `gwatta row6` (then `make row6`) drew 120 points at random (seed 6) over the series, secondary and centre-tap capacitors, a shunt capacitor from each drain to vss, the cascode bias, the lv finger count and the hv-to-lv ratio, with the driver held. Each draw ran the steady bench at ss_hot_low and ff_hot_high, k_half 0. The draws were binned by their steady drain peak over vss at ff_hot_high in steps of 0.25 V, and each bin kept its draw of highest drain efficiency at ss_hot_low. Every kept point was then run at every corner and k_half. The run took 18.5 min on three cores, on the schematic and benches of commit fcdd30d (attempt 1's driver with the enable, stage-3 pull-down at 1.5).

![Drain efficiency and output power against the steady drain peak at ff_hot_high](row6_trade.png)

| Front point | Drain peak at ff_hot_high (V) | Drain efficiency at ss_hot_low (%) | Drain efficiency at ff_hot_high (%) | pout at ss_hot_low (dBm) | Worst drain efficiency (%) | Worst vds_hv, whole run (V) | Worst vgd_hv, whole run (V) |
|---|---|---|---|---|---|---|---|
| 0 | 3.44 | 31.2 | 34.1 | 19.7 | 31.2 | 3.66 | 2.90 |
| 1 | 3.52 | 34.3 | 35.6 | 19.6 | 34.0 | 3.10 | 2.36 |
| 2 | 3.92 | 37.3 | 39.6 | 20.2 | 36.6 | 3.76 | 3.05 |
| 3 | 4.22 | 37.8 | 38.6 | 19.9 | 31.6 | 3.71 | 2.99 |
| 4 | 4.36 | 39.2 | 41.0 | 20.9 | 38.8 | 4.16 | 3.40 |
| 5 | 4.68 | 40.6 | 41.5 | 20.4 | 33.9 | 4.07 | 3.34 |
| 7 | 5.21 | 40.8 | 46.4 | 18.7 | 36.8 | 4.65 | 3.94 |
| 9 | 5.73 | 43.6 | 43.3 | 19.7 | 34.2 | 5.02 | 4.31 |

The full tables, with the knobs of every point and each row 6 peak at its worst corner, are in `doc/row6_trade.md`, a copy of the table that the command wrote. The curve reads as follows:

- Between 3.5 and 4.75 V of drain peak, drain efficiency at ss_hot_low rises by about 2.5 points for each 0.5 V. From 5.5 to 6.5 V it stays between 40 and 44 %, and above 6.5 V it falls. Output power stays at 19 to 21 dBm at ss_hot_low.
- The drain must stay below about 4.5 V over vss for vds_hv to meet 3.0 V with x at 1.5 V. Every front point below 4.5 V at ff_hot_high is below 40 % at ss_hot_low, and below 39 % at its worst corner.
- ff_cold_high sets the highest drain peak of every front point, 0.3 to 0.5 V above ff_hot_high.
- Only front point 1 meets vds_hv in steady state (2.90 V), at 34 % drain efficiency, and its whole-run peak is 3.10 V.
- The low-peak points carry a drain shunt of 2 or 3 units and a secondary capacitor of 1.1 to 1.7 pF. Points with more than one centre-tap unit swing with k_half, which is why their worst efficiency falls far below their ss_hot_low value.
- Tightening the simulator's relative tolerance to 1e-4 moved the efficiency at ff_hot_high by up to 0.5 points, so the bench's default tolerance carries about that error in efficiency.

## Cascode node

The cascode node x is set by the drain edges through the hv device's capacitances, not by vcas. `gwatta cascode` (then `make cascode`) ran three ways to hold it on attempt 2's point, each at three sizes, at every corner and k_half −0.2, 0 and 0.6 (120 runs, 135 s on seven cores, commit efa7d95). The peaks below are of the switch devices alone (`XMcs` and `XMcg`), because the driver sets the lv peaks of the whole block. The source and both bulks of the switch are on vss, so lv vds, lv vdb and hv vsb all equal x over vss.

| Way to hold x | Size | x over vss, whole run (V) | hv vds, whole run / steady (V) | hv vgd, whole run (V) | Drain efficiency, worst (%) | pout at ss_hot_low (dBm) |
|---|---|---|---|---|---|---|
| none (attempt 2) | | 1.27 | **4.81** / **4.19** | **4.12** | 41.9 | 19.6 |
| cap_cmim from x to vss | 1 unit | 1.27 | **4.74** / **4.15** | **4.04** | 41.1 | 19.6 |
| | 2 units | 1.26 | **4.67** / **4.11** | **3.96** | 40.0 | 19.5 |
| | 4 units | 1.25 | **4.53** / **4.04** | **3.81** | **38.0** | 19.5 |
| cascode gate following the drain, 1 unit over N units | N = 20 | 1.47 | **3.52** / **3.10** | 2.73 | **36.0** | 18.6 |
| | N = 28 | 1.37 | **3.70** / **3.22** | 2.93 | **37.9** | 18.8 |
| | N = 40 | 1.29 | **3.86** / **3.32** | **3.10** | **39.3** | 19.0 |
| cascode bias | 1.70 V | 1.39 | **4.79** / **4.03** | **4.08** | 40.5 | 19.7 |
| | 1.80 V | 1.48 | **4.72** / **3.96** | **4.00** | **38.9** | 19.8 |
| | 1.90 V | **1.57** | **4.70** / **3.96** | **3.98** | **37.2** | 19.8 |

Each figure is the worst over every corner and k_half, and bold values miss the limit of that time (the hv rows were then 3.0 V for vds_hv and vgd_hv). Every lv peak of the switch stays below its limit except x at vcas 1.90 V. The full tables, with the corner of each worst value, are in `doc/row6_cascode.md`, a copy of the table that the command wrote.

- With the kit's stacks x stays below its 1.5 V share in steady state (1.19 V at most), so the overshoot of x that an earlier coarse search saw does not appear. x does not limit row 6. The drain does, through vds_hv = drain − x.
- A capacitor from x to vss slows x on the drain edge, which is the wrong way: x should rise toward 1.5 V while the drain peaks. Four units take 0.28 V off vds_hv for 3.3 to 4.9 points of drain efficiency.
- A cascode gate that follows the drain lifts x toward 1.5 V and takes the gate up with the drain. It takes 0.95 to 1.3 V off vds_hv, and with 20 or 28 units it meets vgd_hv. It costs 2.9 to 6.4 points of drain efficiency and 0.6 to 1.0 dB of output power at ss_hot_low, so no size meets row drain_eff. Attempt 3 searched the tuning around it.
- A higher vcas lifts x in steady state but barely moves the whole-run drain peak, and it costs efficiency.

## Idle and turn-on

### Enable

`pa_core` has an enable input `en` (vdd logic). While `en` is low, both switch gates sit at vss and the block draws almost nothing from the power-stage supply. The enable came with attempt 2. The enable network below is the one that the turn-off under drive forced (section "Starts and bias order").

| Part | Instances | Action |
|---|---|---|
| Input filter | `XRenq` (rppd, 2 um) and `XCenq` (cmim, 10 um square) into the inverter `XMbp`, `XMbn`, which gives enb | `en` is driven against the board ground while the block's vss bounces by up to 0.8 V peak to peak at 3.6 GHz, so every device is timed from enb against vss |
| Stage 3 | `XMn3_p/n` on the shared footer `XMe3`, pull-up `XMpe3_p/n` | stage 3 is a NAND of a3 and en_s, so a low en_s holds a4 high and stage 4 holds g at vss |
| Soft start and soft stop | en_s rises through `XMsr` and `XRen` (rppd, 24 um), and falls through `XMsf` and `XRsf` (rppd, 72 um) | the duty of the switch gates grows and shrinks over several periods as en_s crosses the footer's threshold |
| Accelerator | the inverter `XMtp`, `XMtn` on en_s into `XMsa2`, in series with `XMsa1` on enb | once en_s passes the inverter's trip, it is taken to vdd, so stage 3 reaches full strength soon after the soft start; off while `en` is low |
| Footer of stage 2 and the cross-coupled inverters | `XMe12`, gate en_f, from the NOR `XMkp1`, `XMkp2`, `XMkn1`, `XMkn2` of en_q and en_s into `XMfp`, `XMfn` | en_f rises with `en`, before stage 3 pulls down, and falls only once en_s has parked stage 3; while it is low, the outputs of stage 2 and the cross-coupled inverters float up to vdd and the self-biased stages draw no current |

The stage-3 footer is shared by the halves, which pull down in turn, and is four times as wide as one half's stage-3 nmos. `XMkn2` is 16 times `XMkp1` and `XMkp2` in series, so the NOR trips below stage 3's threshold at both fast corners. Stage 1 has no footer (section "Starts and bias order").

The idle state is the DC operating point of the steady bench with `en` low (`tests/test_design.py`, `test_enable_low_parks_both_gates_at_vss`). On attempt 2's schematic it gave:

| Corner | Switch gates over vss | Power-stage supply current | Driver supply current |
|---|---|---|---|
| tt | 0.27 mV | 0.2 uA | 1.07 mA |
| ss_hot_low | 0.33 mV | 1.6 uA | 0.86 mA |
| ff_cold_high | 0.27 mV | 0.06 uA | 1.32 mA |
| ff_hot_high | 0.39 mV | 52 uA | 1.39 mA |

The driver's idle current is that of the last feedback resistors, which see a4 high and g low (1.1 mA for both halves at tt). Without the first-stage footer the self-biased stages drew 15 mA at tt and 46 mA at ff_hot_high while idle. On attempt 4 the power-stage supply draws 0.08 uA at tt, 0.52 uA at ss_hot_low, 0.02 uA at ff_cold_high and 16 uA at ff_hot_high while idle (`idle_ma` of `design/pa_core.sizing.toml`).

### Turn-on

Every bench starts from the idle state. The drive ramps over 10 periods, and in the steady bench `en` rises 2.5 periods into the ramp, once the chain swings rail to rail (the gate bench raises it at its first instant, `doc/benches.md`). The rest of this subsection is attempt 2's enable, a single filter on each footer. The stage-3 footer then opens over about two periods: on the start point of attempt 2 at ff_cold_high, the power-stage current reached 70 % of its final value in the first period after the gates started to switch. The filter time constant was chosen from three values on the start point of attempt 2:

| XRen length (rppd, w 1 um) | Whole-run vds_hv, ff_cold_high, k_half 0.6 | Steady vds_hv | Gate-bench edge, ss_hot_low |
|---|---|---|---|
| 1 um (0.33 kohm) | 9.10 V | 3.84 V | 40.5 ps |
| 2 um (0.59 kohm) | 5.41 V | 3.79 V | 40.4 ps |
| 4 um (1.1 kohm) | 4.22 V | 3.74 V | 44.8 ps |

A slower start lowers the turn-on peak, and a faster one lets the gate bench, which measures only 6 periods after the ramp, settle. The chosen 3 um with a stage-3 footer of four (against two) held the 4 um peak (4.22 V) and took 1.8 ps off the edge. These runs were made with `gwatta.bench.simulate` on edited copies of the schematic, and are not repeated by any command of the project.

`make study` (`gwatta study`) runs four starts on the chosen point at both fast corners and every k_half, and reports every lv peak and room. The table below is attempt 2's, from the time when its peak rows held the hv pairs. Attempt 4's is in the section "Attempt 4", subsection "Starts at the fast corners". The ramped drive is the steady bench. The early enable raises `en` at the first instant, before any drive. The abrupt start has full drive and `en` from the first instant. The supply ramp is the abrupt start with the power-stage supply ramped from 0 over 10 periods. Each cell is the largest over k_half, over the whole run, and bold values miss the limit.

| Figure | Limit (V) | ramped drive, ff_cold_high | ramped drive, ff_hot_high | early enable, ff_cold_high | early enable, ff_hot_high | abrupt start, ff_cold_high | abrupt start, ff_hot_high | supply ramp, ff_cold_high | supply ramp, ff_hot_high |
|---|---|---|---|---|---|---|---|---|---|
| vds_lv_peak_v | 1.5 | 1.49 | 1.47 | 1.46 | 1.47 | 1.50 | 1.48 | 1.43 | 1.44 |
| vgd_lv_peak_v | 1.6 | 1.47 | 1.44 | 1.44 | 1.44 | **1.70** | **1.71** | **1.69** | **1.70** |
| vgs_lv_peak_v | 1.6 | 1.49 | 1.47 | 1.46 | 1.47 | **1.72** | **1.74** | **1.71** | **1.74** |
| vgb_lv_peak_v | 1.6 | 1.52 | 1.50 | 1.46 | 1.47 | **1.95** | **1.90** | **1.95** | **1.90** |
| vdb_lv_peak_v | 1.6 | 1.49 | 1.47 | 1.46 | 1.47 | 1.50 | 1.48 | 1.43 | 1.44 |
| vsb_lv_peak_v | 1.6 | 1.27 | 1.18 | 1.27 | 1.17 | 1.28 | 1.19 | 1.28 | 1.19 |
| vds_hv_peak_v | 3 | **4.81** | **4.20** | **4.98** | **4.74** | **4.64** | **4.25** | **4.13** | **3.86** |
| vgd_hv_peak_v | 3 | **4.12** | **3.53** | **4.29** | **4.08** | **3.94** | **3.57** | **3.38** | **3.15** |
| vgs_hv_peak_v | 3 | 1.81 | 1.79 | 1.81 | 1.79 | 1.81 | 1.79 | 2.09 | 2.09 |
| vgb_hv_peak_v | 3 | 1.87 | 1.87 | 1.87 | 1.88 | 1.87 | 1.88 | 2.17 | 2.19 |
| vdb_hv_peak_v | 1.6 | **5.66** | **5.19** | **5.83** | **5.76** | **5.57** | **5.22** | **5.39** | **5.12** |
| vsb_hv_peak_v | 1.6 | 1.27 | 1.24 | 1.27 | 1.24 | 1.27 | 1.25 | 1.38 | 1.44 |

The table comes from `make study` (`gwatta study --jobs 2`) on attempt 2's schematic and sizing, commit 0ee5593.

The runs read as follows. The device named below was read with `gwatta.measure.peak_devices` from the abrupt start at ff_cold_high, k_half 0.

- In the ramped drive the whole-run hv peaks exceed those of steady state (section "Figures" of attempt 2) by 0.62 V at ff_cold_high and 0.31 V at ff_hot_high. In the confirming runs of the sizing they fall 3.4 to 5.1 ns into the run, two to six periods after the footer opens.
- Raising `en` before any drive costs up to 0.54 V of vds_hv at ff_hot_high, so the bench holds `en` until the chain swings rail to rail.
- Full drive into the idle block breaks the lv gate pairs of stage 1 (vgb_lv up to 1.95 V in `XMn1_p`, within 0.5 ns of the start). While idle, the stage-1 input sits near vdd, because its feedback resistor ties it to a2, which floats up while the first footer is off, and the drive swings it further. The drive must therefore stay small while `en` is low. The bench raises `en` at 25 % of full amplitude, and there vgb_lv stays at 1.52 V.
- The supply ramp gives the lowest hv peaks of the four (vds_hv 4.13 V at ff_cold_high), but it is also a full drive into the idle block, with the same stage-1 peaks.

### Gate duty and edge

The enable's NAND and footers change the gate bench. With the sizes of attempt 1 held (stage-3 pull-down at its own width), the gate bench gave:

| Corner | Edge without enable (ps) | Edge with enable (ps) | Duty without enable (%) | Duty with enable (%) |
|---|---|---|---|---|
| tt | 24.0 | 28.5 | 50.9 / 51.1 | 50.7 / 50.5 |
| ss_hot_low | 33.4 | 41.3 | 49.8 / 49.8 | 49.0 / 48.5 |
| ff_cold_high | 18.0 | 21.5 | 51.2 / 51.4 | 51.1 / 51.0 |
| ff_hot_high | 21.5 | 25.8 | 50.9 / 50.9 | 50.5 / 50.5 |

The enable slows the gate edge by 3.5 to 8 ps, most at ss_hot_low, and shortens the duty by up to 1.3 points. Part of the slower edge at ss_hot_low is settling: 6 periods after the ramp the soft start and the driver's self-bias have not quite settled, and the steady bench, which measures 14 periods after the ramp, read 33.0 ps at ss_hot_low on the schematic of commit 29237df. The sizing of attempt 2 therefore judges the edge and duty on the gate bench itself, and its gate edge is 40.1 ps at ss_hot_low. These gate runs were made with edited copies of the schematic and benches of commits ac6113f (without) and eaede0c (with), and are not repeated by any command of the project.

## Attempt 1: sub-optimum class E on the stack's own capacitance

### Design

Attempt 1 is the first operating point, chosen for drain efficiency with nothing done yet to limit the peaks. Its schematic and sizing are kept as `design/row6/attempt1.spice` and `design/row6/attempt1.sizing.toml` (`gwatta size --points 100 --seed 4 --jobs 6` on commit 9f4cafa).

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

The waveform approach is a sub-optimum class E. The random search of `gwatta size` maximised the drain efficiency at ss_hot_low and ff_hot_high, and took whatever peak that gave. The drain closes well above the supply (`von_drain_pct` 85 to 160 %, `doc/analysis.md`), and in steady state it peaks at about 3.3 × VDD over vss. Without an enable, the self-biased chain parks each switch gate where the trip points of its stages put it. In its schematic the DC operating point puts both gates within 8 mV of vss at every corner, but only because the cross-coupled inverters rest at their balanced point, where the driver draws 36 mA at tt. A real start can leave the pairs on either side.

### Figures

From `design/row6/attempt1.sizing.toml`: the worst over k_half of each figure at each corner, over the whole run, with the edge and duty of the steady bench. Bold values miss the limit.

| Figure | Limit | tt | ss_hot_low | ff_cold_high | ff_hot_high |
|---|---|---|---|---|---|
| pout (dBm) | ≥ 14 | 21.5 | 19.4 | 23.0 | 22.5 |
| drain efficiency (%) | ≥ 40 | 45.7 | 42.1 | 46.2 | 43.0 |
| PAE (%) | ≥ 25 | 34.0 | 30.2 | 34.8 | 31.8 |
| gate edge (ps) | ≤ 50 | 23.3 | 32.7 | 17.9 | 21.4 |
| duty (%) | 47 to 53 | 51.2 | 49.6 | 51.4 | 51.0 |
| vds_lv (V) | 1.5 | 1.35 | 1.17 | 1.47 | **1.56** |
| vgd_lv (V) | 1.6 | 1.50 | 1.37 | 1.52 | 1.48 |
| vgs_lv (V) | 1.6 | 1.54 | 1.40 | 1.59 | 1.44 |
| vgb_lv (V) | 1.6 | 1.54 | 1.40 | 1.59 | 1.44 |
| vdb_lv (V) | 1.6 | 1.35 | 1.17 | 1.47 | 1.56 |
| vsb_lv (V) | 1.6 | 0.00 | 0.00 | 0.00 | 0.00 |
| vds_hv (V) | 3.0 | **7.53** | **4.10** | **9.29** | **5.20** |
| vgd_hv (V) | 3.0 | **6.83** | **3.33** | **8.67** | **4.53** |
| vgs_hv (V) | 3.0 | 1.66 | 1.43 | 1.88 | 1.85 |
| vgb_hv (V) | 3.0 | 1.96 | 1.71 | 2.14 | 2.24 |
| vdb_hv (V) | 1.6 | **8.48** | **4.75** | **10.47** | **6.15** |
| vsb_hv (V) | 1.6 | 1.35 | 1.10 | 1.32 | 1.56 |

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

The two tables above come from `make study` (`gwatta study --jobs 7`) on the schematic and sizing of commit 9f4cafa, whose abrupt drive had full drive from the first instant and no enable. The devices that set the peaks of the ramped drive at k_half = 0.6 were read from the same runs with `gwatta.measure.peak_devices`:

- In steady state the hv devices set every hv peak, and the lv peaks come from the driver. The last stage's nmos sets vds_lv (1.37 to 1.38 V) and the first stage sets vgs_lv, because the bounce of vss adds to its input.
- The cascode node x stays at or below 1.24 V over vss in steady state (vsb_hv), with vcas at 1.77 V at both fast corners. It reaches 1.56 V only in the first period of the ramp at ff_hot_high, where it sets vds_lv and vdb_lv over the whole run.
- The whole-run drain peak of the ramped drive at ff_cold_high (10.0 to 10.5 V over vss) falls in period 3 to 4. While the drive is still small, the cross-coupled pair after stage 1 holds its state, so one switch stays on for 1.9 periods. The current in its feed bond wire then rises to 0.76 A, and the drain flies back when the switch opens. The abrupt drive skips that stage of the ramp and peaks at 6.6 V. The supply ramp peaks at 5.6 V, the lowest of the three.

## Attempt 2: enable, soft start and a search for the least stress

### Design

Attempt 2 keeps the topology of attempt 1 and adds the enable and soft start of section "Idle and turn-on". Its sizing search asks for the least row 6 stress that leaves every other binding row with margin. `gwatta size` scores each point first on its misses of these design targets, judged on the worst of the steady bench at ss_hot_low (k_half −0.2), ff_cold_high (k_half 0.6) and ff_hot_high (k_half −0.2) and the gate bench at ss_hot_low:

| Target | Value |
|---|---|
| drain efficiency | at least 42 % |
| output power | at least 17 dBm |
| gate edge | at most 40 ps |
| gate duty | 49 to 51 % |
| every row 6 peak but vds_hv, vgd_hv and vdb_hv | at its limit, one miss for each tenth over |

Among points with equal misses it takes the lowest stress, the largest ratio of a row 6 peak to its limit with vdb_hv left out, and then the higher drain efficiency. The search ran in two steps:

1. `gwatta size --points 40 --rounds 14 --seed 9 --jobs 5` with a drain efficiency target of 41.5 %, ff_hot_high at k_half 0 and the edge of the steady bench, on commit fcdd30d. Its point is `design/row6/attempt2_start.sizing.toml`. It reached a stress of 1.41 (vds_hv 4.22 V, vgd_hv 3.49 V), but left 0.6 points of drain efficiency at ff_hot_high, k_half −0.2, and a gate-bench edge of 44.8 ps at ss_hot_low.
2. `gwatta size --points 30 --rounds 16 --seed 12 --jobs 6 --start design/row6/attempt2_start.sizing.toml` (then `make sizing`), with the targets above, on commit ae76aec. It wrote the sizing file of that time, kept as `design/row6/attempt2.sizing.toml`.

Each step draws its points at random and then takes rounds of six steps around the best point so far.

| Part | Choice |
|---|---|
| Switch | 200 lv fingers under 1080 hv fingers of 10 um per half |
| Series tuning | 16.2 pF of cap_cmim (3 units of 60 um) between each drain and the primary |
| Secondary tuning | 0.837 pF |
| Centre tap | 1.35 pF |
| Cascode bias | vcas 1.573 V at 1.0 × supply |
| Driver | last stage 1200 um of nmos, P/N 1.465, taper 3.151, stage-3 pull-down at 1.228 times its width |
| Enable | NAND in stage 3, two footers, soft start near 3 ns |

### Figures

From `design/row6/attempt2.sizing.toml`: the worst over k_half of each figure at each corner, over the whole run, edge and duty from the gate bench. Bold values miss the limit of that time.

| Figure | Limit | tt | ss_hot_low | ff_cold_high | ff_hot_high |
|---|---|---|---|---|---|
| pout (dBm) | ≥ 14 | 21.7 | 19.6 | 23.2 | 22.8 |
| drain efficiency (%) | ≥ 40 | 45.3 | 41.9 | 45.7 | 42.3 |
| PAE (%) | ≥ 25 | 35.4 | 31.7 | 36.3 | 33.1 |
| gate edge (ps) | ≤ 50 | 25.8 | 40.1 | 19.7 | 23.4 |
| duty (%) | 47 to 53 | 50.8 | 50.3 | 51.0 | 50.9 |
| vds_lv (V) | 1.5 | 1.35 | 1.18 | 1.49 | 1.47 |
| vgd_lv (V) | 1.6 | 1.50 | 1.41 | 1.47 | 1.44 |
| vgs_lv (V) | 1.6 | 1.53 | 1.43 | 1.49 | 1.47 |
| vgb_lv (V) | 1.6 | 1.55 | 1.46 | 1.52 | 1.50 |
| vdb_lv (V) | 1.6 | 1.35 | 1.18 | 1.49 | 1.47 |
| vsb_lv (V) | 1.6 | 1.14 | 1.00 | 1.27 | 1.18 |
| vds_hv (V) | 3.0 | **4.11** | **3.14** | **4.81** | **4.20** |
| vgd_hv (V) | 3.0 | **3.36** | 2.37 | **4.12** | **3.53** |
| vgs_hv (V) | 3.0 | 1.58 | 1.36 | 1.81 | 1.79 |
| vgb_hv (V) | 3.0 | 1.66 | 1.46 | 1.87 | 1.87 |
| vdb_hv (V) | 1.6 | **4.91** | **3.73** | **5.66** | **5.19** |
| vsb_hv (V) | 1.6 | 1.13 | 1.00 | 1.27 | 1.24 |

The hv device sets all three misses, at the first periods after turn-on. In steady state the worst vds_hv is 4.19 V and vgd_hv 3.45 V (ff_cold_high, k_half 0.6). Against attempt 1, the enable and soft start took vds_hv from 9.29 to 4.81 V and vds_lv from 1.56 to 1.49 V, and the search kept 1.9 points of drain efficiency and 9.9 ps of gate edge. The start point of the search shows what 1.3 points of efficiency and 3 to 5 ps of edge buy: 0.6 V off vds_hv and vgd_hv.

### The hv rows

When attempt 2 was made, the specification held six hv peak rows beside the lv rows, 3.0 V for vds_hv, vgd_hv, vgs_hv and vgb_hv and 1.6 V for vdb_hv and vsb_hv. Attempt 2 met every other binding row at every corner and missed three of these, all on the hv device. The last column gives the lowest figure that any run of the study reached, with what it cost.

| Row | Limit | Attempt 2, worst | Lowest figure of the study |
|---|---|---|---|
| vds_hv | 3.0 V | 4.81 V (ff_cold_high, k_half 0.6) | 3.10 V at 34 % drain efficiency (trade curve, front 1); 4.22 V with every other binding row met (the start point of attempt 2) |
| vgd_hv | 3.0 V | 4.12 V (ff_cold_high, k_half 0.6) | 2.36 V at 34 % drain efficiency (front 1); 2.73 V with the cascode-gate follower of 20 units at 36 % (section "Cascode node"); 3.49 V with every other binding row met (the start point of attempt 2) |
| vdb_hv | 1.6 V | 5.66 V (ff_cold_high, k_half 0.6) | 1.65 V before any RF for any design with the hv bulk on vss; 4.11 V over the whole run (front 1) |

No run of the study met vds_hv or vgd_hv with drain efficiency at or above 40 % at every corner. Over the whole run vds_hv stays above 3.0 V even where the steady-state peak meets it (front 1: 2.90 V in steady state, 3.10 V over the run), because the first periods after turn-on overshoot by 0.2 to 0.6 V. Among the attempts with the plan's cascode, attempt 2 was the only one that met every binding row but these three at every corner, with 1.9 points of drain efficiency, 6.7 of PAE, 9.9 ps of gate edge and 1.5 points of duty to spare over 20 mismatch samples (`doc/analysis.md` at commit e341061). The search over the stack topologies then found no stack with an hv device that reached 40 % with every pair held (section "Search over the stack topologies"), which led to attempt 4.

## Attempt 3: a cascode gate that follows the drain

### Design

Attempt 3 puts each half's hv gate on its own node, driven from its drain by a divider of one cap_cmim unit over `follow_units` units to vss and biased from vcas_f through an rppd of 54 ohm (section "Cascode node", variant b). The gate then rises with the drain, which lifts x toward its 1.5 V share and takes vgd_hv down. `gwatta size --points 40 --rounds 14 --seed 11 --jobs 5 --range follow_units=16,60 --start build/attempt2b/pa_core.sizing.toml --set follow_units=40` searched it from the start point of attempt 2 (the file that is now `design/row6/attempt2_start.sizing.toml`), with the first step's targets, on commit fcdd30d. It chose 44 units, and its record is `design/row6/attempt3.sizing.toml`. Edge and duty below are of the steady bench.

| Figure | Limit | tt | ss_hot_low | ff_cold_high | ff_hot_high |
|---|---|---|---|---|---|
| pout (dBm) | ≥ 14 | 21.1 | 19.1 | 22.5 | 22.1 |
| drain efficiency (%) | ≥ 40 | 44.1 | 41.2 | 44.1 | 41.1 |
| PAE (%) | ≥ 25 | 32.7 | 29.4 | 33.2 | 30.2 |
| gate edge (ps) | ≤ 50 | 29.7 | 42.0 | 22.5 | 27.2 |
| duty (%) | 47 to 53 | 50.1 | 48.8 | 50.6 | 50.3 |
| vds_lv (V) | 1.5 | 1.36 | 1.20 | 1.49 | 1.49 |
| vgd_lv (V) | 1.6 | 1.40 | **1.61** | 1.46 | 1.46 |
| vgs_lv (V) | 1.6 | 1.41 | **1.64** | 1.49 | 1.49 |
| vgb_lv (V) | 1.6 | 1.46 | **1.66** | 1.49 | 1.49 |
| vdb_lv (V) | 1.6 | 1.36 | 1.20 | 1.49 | 1.49 |
| vsb_lv (V) | 1.6 | 1.13 | 1.00 | 1.25 | 1.19 |
| vds_hv (V) | 3.0 | **3.73** | **4.62** | **3.93** | **3.82** |
| vgd_hv (V) | 3.0 | 2.95 | **3.81** | **3.16** | **3.10** |
| vgs_hv (V) | 3.0 | 1.44 | 1.30 | 1.56 | 1.55 |
| vgb_hv (V) | 3.0 | 1.85 | 1.70 | 2.11 | 2.09 |
| vdb_hv (V) | 1.6 | **4.79** | **5.51** | **5.22** | **5.15** |
| vsb_hv (V) | 1.6 | 1.21 | 1.07 | 1.36 | 1.36 |

The follower brings the peaks of the fast corners down (vds_hv 3.82 to 3.93 V, vgd_hv 3.10 to 3.16 V) but fails at ss_hot_low. There the drain overshoots at turn-on to 5.5 V over vss (vds_hv 4.62 V at 4.8 ns, against 2.47 V in steady state). The search's own run at ss_hot_low, k_half −0.2, already showed 4.42 V. The cause of the overshoot was not traced. The first stage also breaks vgs_lv and vgd_lv at ss_hot_low (1.64 and 1.61 V). At equal drain efficiency the follower costs 1.2 to 1.4 dB of output power against attempt 2's start point, and its steady-bench gate edge (42.0 ps at ss_hot_low) is the slowest of the three attempts.

## Search over the stack topologies

The three attempts keep the plan's cascode, whose hv bulk sits on vss. With that bulk the hv drain is at the supply over the substrate before any RF (1.65 V at the fast corners), so vdb_hv can never hold 1.6 V. An hv device in an isolated p-well (nBuLay under a hole in NWell, with an NWell ring) can take its bulk from its own source, which makes vdb_hv equal vds_hv and lets a stack of such devices share the drain swing. The topology search looks, for each stack, for the most drain efficiency that it can find once every device holds its own pairs. It is a random search, so each figure below is the best that a search of so many draws and rounds reached, and a longer search can find a better point or a point where this one found none.

### Method

`make topologies` (`gwatta topologies --draws 200 --rounds 4 --seed 17`, with `JOBS` runs at once) runs `benches/bound.sp` on every topology: both halves of a kit stack in the stated output network, with the supply and vss on bond wires as in the steady bench, the gate biases ideal and decoupled on chip, and the gates driven by ideal pulses of the driver's edges (40 ps from 20 to 80 % at ss_hot_low, 20 ps at ff_cold_high). The drive starts from the idle state and its amplitude ramps over five periods, which stands in for the enable's soft start, so every whole-run peak carries the turn-on overshoot of its own node. Each point is a topology, a feed (drain or centre tap), the lv width, the width of each upper device, each gate's bias and the fraction of the drain swing that a capacitor couples onto it, the n-side net of each well, and the series, secondary, centre-tap and shunt capacitors. The search draws 200 points of each topology and then takes 4 rounds of 6 steps around the best point at each ceiling of the drain peak, with every limit and again on the drain alone. A point is screened at ss_hot_low, where the efficiency is judged, and at ff_cold_high, where the drain peaked in each of 28 random stacks run at all four corners, each with k_half −0.2, 0 and 0.6. Up to three of the best screened points at each ceiling are confirmed at ss_hot_low, ff_cold_high and ff_hot_high, each at every k_half, and the first that still holds is taken.

A point holds a ceiling when, over the whole run at every confirming corner and k_half, the drain stays below the ceiling, every device holds each pair that its topology can meet, no well rises more than 0.1 V above its n-side, and the output power at ss_hot_low is at least 14 dBm. Each pair is held to the maximum that the kit's model card states for the device's own type. The figure of a topology is the drain efficiency at ss_hot_low, the least over k_half, of the best point found that holds. On the drain alone the pair limits are dropped, so every point that holds every limit also holds the drain alone, and that figure is usually the higher. The kit's isolbox model stands between each well, its n-side and vss, because neither extraction carries these junctions.

The figures come from the run of commit c4267c5, made before the command took its present name as `gwatta bound --draws 200 --rounds 4 --seed 17 --jobs 7`. It took 86 minutes on seven cores, and its report `doc/row6_bound.md` and plot `doc/row6_bound.png` keep the file names of that command. The report took the present wording at commit 9e6e782 with its figures unchanged.

![Drain efficiency against the drain ceiling for each topology](row6_bound.png)

### Topologies

| Topology | Pairs it can meet | Holds | Over 1.65 V | Best found | Best found on the drain alone | Cost in area and layout |
|---|---|---|---|---|---|---|
| lv under hv, bulks on vss (the plan's cascode) | all but vdb_hv, which sits at the supply before any RF | 4.5 V | 2.73 × VDD | 38.9 % | 39.5 % | no well; 4,590 µm² of devices a half at the best point found; one gate bias (vcas) |
| lv under hv, hv bulk on x in an isolated p-well | all | 3.1 V | 1.88 × VDD | none | 30.3 % | one well a half, with its p+ tap ring, NWell ring and nBuLay; the well's n-side needs a net that stays above x |
| lv under two hv, each in its own isolated p-well | all | 4.7 V | 2.85 × VDD | 7.8 % | 41.8 % | two wells a half; the upper gate needs a bias of 2.3 to 3.5 V, above every supply of the block, so a pin or an on-chip source; 17,000 to 27,000 µm² a half |
| lv under three hv, each in its own isolated p-well | all | 6.3 V | 3.82 × VDD | none | 29.0 % | three wells a half; two gate biases up to 3.4 V; 28,000 µm² a half |
| lv under two lv, the upper ones each in its own isolated p-well | every lv pair; the stack has no hv device | 4.5 V | 2.73 × VDD | none in the run of all six; 45.6 % in its own run | 49.0 %; 51.4 % | two wells a half; gate biases of 1.09 V and 1.77 V with a follower, the second above vdd, so the cascode bias pin; 2,629 µm² a half at the best point found |
| lv under three lv, the upper ones each in its own isolated p-well | every lv pair; the stack has no hv device | 6.0 V | 3.64 × VDD | 39.7 % | 41.3 % | three wells a half; gate biases of 0.9, 2.0 and 1.7 V with followers, the 2.0 V above vdd; 6,900 µm² a half |

Each figure is at the topology's own capacity, from `doc/row6_bound.md`, and for the stack of three thin-oxide devices also from `doc/row6_bound_lv_two.md`. A plain stack of two hv devices with their bulks on vss is not run, because the upper device's source rises above 1.6 V over its bulk and so fails vsb_hv as well as vdb_hv. The two stacks of thin-oxide devices are not in the plan's table. They are run because a thin-oxide device needs about a third of the hv width for the same on-resistance (621 against 1892 Ω·µm) and `switch_array` draws it in 0.60 against 1.01 µm² per µm, so it brings about a fifth of the isolation junction's charge for each ohm.

### What the search found

- In the run of all six topologies, no topology reached 40 % with every pair it can meet. The best were the four thin-oxide devices (39.7 %) and the plan's cascode (38.9 %), both before the driver's real edges, the wiring and the block's own turn-on take their share. With the pair limits dropped, the same search reached 41.3 % and 39.5 %. A figure on the drain alone is itself the best of a random search, not a ceiling, so it does not limit what a longer search under every limit can find. The stack of three thin-oxide devices reached 49.0 % on the drain alone but no point found held every pair, so it was searched again on its own (below).
- The plan's cascode with vds_hv and vgd_hv held runs its drain to 4.14 V at ff_cold_high, against 5.66 V for attempt 2, and reaches 38.9 % with ideal drive, against attempt 2's 41.9 % with its real driver. This agrees with the trade curve, whose front points below 4.5 V stay below 39 % at their worst corner.
- The isolated hv wells cost their junction. The kit's isolbox card gives 0.97 fF/µm² between the well and nBuLay at zero bias, so a well around `switch_array`'s hv rows adds about 1 fF per µm of hv width, 2.6 times the device's own off-state drain capacitance (0.37 fF/µm). With the n-side on the cascode bias this charge loads x. With the n-side on the drain above, it couples x upward, and the best two-hv stack found on the drain alone (41.8 %) puts 2.58 V across its lv device. The best stacks of two and three hv devices found with every pair held reach 7.8 % and none.
- With the hv bulk on x, the stack holds 3.1 V, which is 1.88 × VDD at 1.65 V. The drain averages the supply over a period and sits near 0 V for about half of it, so it must average about twice the supply while the switch is off, and a peak of 1.88 × VDD leaves no room for the stack's edges. On the drain alone the best point found at 3.1 V gives 30.3 %, and no point found held every pair.
- The best points found have 0.9 to 1.3 Ω a half at tt for the plan's cascode and for the four thin-oxide devices (section "On-resistance" of `doc/row6_bound.md`).

A focused run of the stack of three thin-oxide devices searched it with 300 draws and 16 rounds, where the run of all six had 200 and 4. It was made as `gwatta bound --topology lv_two --draws 300 --rounds 16 --seed 31 --jobs 7` on commit 69965a4 (41 minutes on seven cores, `doc/row6_bound_lv_two.md`), and today's form is `gwatta topologies --topology lv_two --draws 300 --rounds 16 --seed 31`. It found 45.6 % at ss_hot_low where the run of all six found none: every lv pair held over the whole run at every confirming corner and k_half, 43.5 % at the lowest of all confirming runs, 16.16 dBm, a drain peak of 3.81 V and 1.80 Ω a half. Its point has 650 µm of lv under 1433 and 1479 µm, the middle gate on a plain 1.09 V bias that is also the n-side of its well, the top gate at 1.77 V plus 0.09 of its drain, the top well's n-side on its own drain, the supply on the centre tap, 0.70 pF of secondary and 2.80 pF from the centre tap, and 2,629 µm² of devices and wells a half. Its thinnest margins were vds_lv 1.475 V and vgd_lv 1.467 V. It is the only point of the search that clears 40 % with room for turn-on and wiring, so attempt 4 is made on it.

### The isolation junction in ngspice

At 80 °C and above, ngspice settles the kit's isolbox on operating points that break Kirchhoff's current law. With the well fed through a resistor, the solver reports the well some 8 V below its n-side and milliamperes through the junction, from the operating point and from a transient started with `uic` alike. The junction diode with its breakdown and the reverse-leakage diode beside it in `dpwdnw` produce it together, and neither does alone. The topology search keeps to the real solution in three ways. It gives every well a first guess of 0.5 V, integrates with Gear's rule (which moved no figure of three test stacks by more than 0.01 points or 2 mV, and ran the stacks that stopped at "timestep too small" with the trapezoidal rule), and refuses a run whose stage draws more than 5 mA before any drive or whose reverse-biased junction carries more than 1 mA on average. The on-resistance deck leaves the junctions out, because they carry no DC in the on state. Between 2.0 % and 6.6 % of each isolated topology's screened points still failed one of these checks or stopped, against 0.5 % of the plan's cascode, and `doc/row6_bound.md` counts them. The benches of `pa_core` take the same care (`doc/benches.md`, section "Network").

## Attempt 4: three thin-oxide devices a half, the upper two in isolated p-wells

### Design

Attempt 4 is made on the only point of the topology search that cleared 40 % with room: an lv device under two lv devices, each upper one with its bulk on its own source in an isolated p-well. Its schematic is now `design/pa_core.spice`. The driver is that of attempt 2 with stages 3 and 4 scaled to the smaller switch. The middle gates sit on vcg1, a divider of the filtered cascode bias vcas_f that is also the n-side of the lower wells. The top gate of each half follows its drain through a cap_cmim divider about vcas_f, and the upper well's n-side is the device's own drain. The supply feeds the centre tap through one bond wire, so the drains drive the primary directly and there is no series capacitor. `pa_core` lost its ports out_p and out_n, because the drains now take their place.

Neither extraction carries the isolation junctions, so both benches add the kit's isolbox between each well, its n-side and vss, as a stand-in outside the block. Each junction takes the area of its device's rows with a 2 µm rim, as in the topology search. At ff_cold_high the first runs settled vcg1 near 10 V on its divider with the lower wells 8 V below it, the isolbox fault of the section "The isolation junction in ngspice" on the n-side. The benches therefore give vcg1 a first guess of 1.1 V beside the wells' 0.5 V, and gwatta's own runs refuse a run whose stage draws more than 1 mA before any drive.

The runs below were made on the attempt's own schematic and benches, `design/row6/attempt4.spice`, `design/row6/attempt4_steady.sp` and `design/row6/attempt4_gate.sp`. Commit 2af9ed2 moved them into `design/pa_core.spice`, `benches/steady.sp` and `benches/gate.sp`, and the old files are in git at commit 17f0e83 (`design/row6/README.md`).

### Search

`gwatta attempt4` searched eleven knobs: the three device counts, the top-gate bias, the vcg1 fraction, the follower's fraction and total capacitance, the secondary and centre-tap capacitors, the last driver stage (stage 3 and its footer follow it at fixed ratios) and the length of the enable's rppd, which sets the soft start. Each point ran the steady bench at ss_hot_low (k_half −0.2), ff_cold_high (0.6), ff_hot_high (−0.2) and tt (0), and was judged on the worst of the four against targets with room for the wiring: 15 dBm, 42 % drain efficiency, 27 % PAE, 40 ps of edge, 49 to 51 % duty, and every lv pair 30 mV below its limit with each well at most 0.1 V above its n-side. `gwatta size` now searches the same knobs against the same targets, with the room rows added.

| Run | Command | Commit | Points | Time | Best, worst of the four runs |
|---|---|---|---|---|---|
| 1 | `gwatta attempt4 --points 120 --rounds 20 --seed 4 --jobs 6` | the code of 1e22c75 with the enable's rppd searched from 3 to 20 µm, before that range was widened | 241 | 26 min | 42.2 %, vds_lv 1.59 V at ff_cold_high at turn-on; record `design/row6/attempt4_start.toml` |
| 2 | `make attempt4` of that time (`gwatta attempt4 --knobs design/row6/attempt4_start.toml --points 40 --rounds 15 --seed 5 --jobs 6`) | 1e22c75, the enable's rppd from 3 to 40 µm | 131 | 17 min | 42.1 %, every lv pair held; record `design/row6/attempt4.toml` |

Run 1's best point met every figure but vds_lv, which XMcg1 broke by 0.09 V in the first periods after the enable (1.59 V at 4.3 ns against 1.49 V in steady state). A slower soft start took it away. With the enable's rppd at 20 µm the same point held 1.488 V over the whole run, and the steady-state efficiency did not move. Run 2 widened that knob and started from run 1's best. It chose 15, 35 and 24 instances of four 10 µm fingers (600, 1400 and 960 µm), a top gate at 1.842 V plus 0.131 of its drain (9.8 pF in all), vcg1 at 0.636 of vcas_f (1.17 V nominal), 0.692 pF of secondary and 2.47 pF from the centre tap, a last driver stage of 9 nmos and 13 pmos instances, and an enable's rppd of 18 µm (about 4.7 kΩ).

### Figures

Steady bench at every corner and k_half −0.2, 0 and 0.6, worst of the three, with edge and duty from the gate bench at k_half 0 and every peak over the whole run from idle through the soft start. The figures are those of `design/row6/attempt4.toml`, written by run 2, and `design/pa_core.sizing.toml` holds the same figures from the present schematic and benches (section "Result").

| Figure | Limit | tt | ss_hot_low | ff_cold_high | ff_hot_high |
|---|---|---|---|---|---|
| pout (dBm) | ≥ 14 | 17.68 | 15.70 | 19.02 | 18.58 |
| drain efficiency (%) | ≥ 40 | 45.0 | 42.1 | 46.0 | 43.3 |
| PAE (%) | ≥ 25 | 33.8 | 30.0 | 34.9 | 32.2 |
| gate edge (ps) | ≤ 50 | 26.4 | 39.1 | 19.5 | 20.2 |
| duty (%) | 47 to 53 | 50.2 | 49.2 | 50.5 | 50.2 |
| vds_lv (V) | 1.5 | 1.29 | 1.13 | 1.45 | 1.43 |
| vgd_lv (V) | 1.6 | 1.42 | 1.39 | 1.57 | 1.54 |
| vgs_lv (V) | 1.6 | 1.43 | 1.42 | 1.58 | 1.56 |
| vgb_lv (V) | 1.6 | 1.43 | 1.44 | 1.58 | 1.56 |
| vdb_lv (V) | 1.6 | 1.31 | 1.15 | 1.48 | 1.43 |
| vsb_lv (V) | 1.6 | 1.14 | 1.00 | 1.27 | 1.18 |
| well over its n-side (V) | 0.1 | 0.10 | 0.08 | 0.09 | 0.07 |

Attempt 4 holds rows pout, drain_eff, pae, gate_edge, duty_p and duty_n and every lv pair at every corner and k_half, with 2.1 points of drain efficiency over 40 % for the wiring. Its thinnest margins are on the top device of the n half at ff_cold_high in steady state, vgs_lv 1.577 V and vgd_lv 1.567 V (23 and 33 mV), and vds_lv 1.453 V on XMcg1 at turn-on (47 mV). The upper well of the p half rises 0.100 V above its own drain for a moment at turn-on (tt, k_half 0.6, 4.7 ns). The lower wells stay within 35 mV of vcg1 (`well_xiso1_p_over_nside_v` and `well_xiso1_n_over_nside_v` of `design/row6/attempt4.toml`). At 0.1 V the kit's isolbox passes 7 nA in a 150 µm well at 125 °C (`tests/test_topologies.py`, `test_the_forward_allowance_passes_nanoamperes`), so the junction does not conduct, but it is at the allowance and has no margin. The driver takes 26 to 48 mW against attempt 2's larger stages 3 and 4, which is where the PAE comes from.

Against the best point of the topology search, attempt 4 loses 3.5 points at ss_hot_low (42.1 against 45.6 %), for the driver's real edges, the gate biases from on-chip dividers and the block's own soft start. The ideal-drive bench of the search is the optimistic side of a kit-level attempt where it is judged. On attempt 2's switch and tuning it gives 42.7 % at ss_hot_low, k_half −0.2, against 41.9 % in the steady bench with the real driver (`tests/test_topologies.py`, `test_ideal_drive_bench_is_optimistic_where_the_search_judges`). At ff_cold_high, k_half 0.6, its efficiency is 0.5 points below the steady bench's, which is a listed miss of the test that expected it higher at every corner (`test_ideal_drive_bench_tracks_the_steady_bench_on_the_start_point`, `tests/misses.txt`).

The duty rows on 20 mismatch samples at tt and every row of the specification on the schematic were run later by sign-off (section "Result").

### Starts at the fast corners

These runs are of attempt 4 as it was chosen, before the changes of the section "Starts and bias order". `gwatta study --jobs 4` ran the four starts of the section "Turn-on" on attempt 4 as `pa_core` (the schematic, benches and sizing of commit 2af9ed2), at both fast corners and every k_half. Each cell is the worst over k_half over the whole run, the largest peak or the least room, and bold values miss the row.

| Figure | Limit (V) | ramped drive, ff_cold_high | ramped drive, ff_hot_high | early enable, ff_cold_high | early enable, ff_hot_high | abrupt start, ff_cold_high | abrupt start, ff_hot_high | supply ramp, ff_cold_high | supply ramp, ff_hot_high |
|---|---|---|---|---|---|---|---|---|---|
| vds_lv_peak_v | ≤ 1.5 | 1.453 | 1.433 | 1.451 | 1.427 | 1.441 | 1.431 | **1.514** | 1.443 |
| vgd_lv_peak_v | ≤ 1.6 | 1.567 | 1.539 | 1.570 | 1.542 | **1.748** | **1.757** | **2.006** | **1.987** |
| vgs_lv_peak_v | ≤ 1.6 | 1.577 | 1.558 | 1.580 | 1.561 | **1.769** | **1.785** | **2.006** | **1.987** |
| vgb_lv_peak_v | ≤ 1.6 | 1.577 | 1.558 | 1.580 | 1.561 | **1.952** | **1.904** | **2.006** | **1.987** |
| vdb_lv_peak_v | ≤ 1.6 | 1.475 | 1.433 | 1.494 | 1.427 | 1.441 | 1.431 | 1.514 | 1.443 |
| vsb_lv_peak_v | ≤ 1.6 | 1.272 | 1.177 | 1.272 | 1.172 | 1.283 | 1.186 | 1.283 | 1.186 |
| vds_room_v | ≥ 0 | 0.047 | 0.067 | 0.049 | 0.073 | 0.059 | 0.069 | **-0.014** | 0.057 |
| vgd_room_v | ≥ 0 | 0.033 | 0.061 | 0.030 | 0.058 | **-0.148** | **-0.157** | **-0.406** | **-0.387** |
| vgs_room_v | ≥ 0 | 0.023 | 0.042 | 0.020 | 0.039 | **-0.169** | **-0.185** | **-0.406** | **-0.387** |
| vgb_room_v | ≥ 0 | 0.023 | 0.042 | 0.020 | 0.039 | **-0.352** | **-0.304** | **-0.406** | **-0.387** |
| vdb_room_v | ≥ 0 | 0.125 | 0.167 | 0.106 | 0.173 | 0.159 | 0.169 | 0.086 | 0.157 |
| vsb_room_v | ≥ 0 | 0.328 | 0.423 | 0.328 | 0.428 | 0.317 | 0.414 | 0.317 | 0.414 |

The ramped drive and the early enable hold every row. The abrupt start and the supply ramp do not:

- With full drive from the first instant, stage 1 breaks its gate pairs within 0.5 ns (XMn1_p and XMn1_n: vgb room −0.35 V, vgs room −0.17 V at ff_cold_high, k_half 0), because its input floats to vdd while the enable's footer is still off and the full drive swings about that level.
- With the power-stage supply ramped from 0 and vcas already up, the top gate of each half sits about 2.0 V over its own source, drain and well at the start (XMcg2_p: vgd, vgs and vgb room −0.41 V at 0.11 ns), and XMcg1_n reaches 1.512 V of Vds later in the ramp (room −0.012 V at 8.2 ns).

Neither start is a row of the specification's benches, and the locked bench's own start holds every row. They are the cases of findings 31 and 35 of `doc/design_review.rst`, whose mend (the idle state of the first stages, the order of the bias and the supply) comes with the issue of the starts.

### What it meets, and what it leaves open

The specification now judges every MOS against the maxima of its own type. Its six room rows take each device's room under its own type's maximum and the least over every MOS, and a device whose type has no maxima fails them. A variant that holds an sg13_hv_nmos adds the six hv peak rows beside these. The question of a row for a device type that the block does not use is therefore settled by the lock, and no hv row remains for `pa_core`.

Attempt 4 meets all twelve rows of row 6, the six lv peak rows and the six room rows, at every corner and k_half on the schematic, with the worst figures of the section "Result". What it leaves open is the room that the wiring, the extraction and the starts will take:

- The top device's vgs has 23 mV at ff_cold_high, XMcg1's vds has 47 mV at turn-on, and the upper well of the p half sits at its 0.1 V allowance.
- The figures hold for the bench's start, with `en` raised under a ramped drive. The other starts and the loss of the cascode bias are rows 31, 32 and 35 of `doc/design_review.rst`, taken up in the section "Starts and bias order", which also found that attempt 4's bias network had not settled within the bench.
- Nothing yet checks the net that each well's n-side lands on after layout (row 34 of `doc/design_review.rst`).

## Starts and bias order

A transmitter does not always start `pa_core` the way the steady bench does. It can raise `en` under full drive, hold `en` high before the drive arrives, and bring the power-stage supply and vcas up or down in either order and at any rate. This section holds the chosen design to row 6 over those starts, and records the three changes that they forced on attempt 4.

### Changes to attempt 4

| Change | Why | Cost |
|---|---|---|
| Stage 1 has no enable footer | With its footer off, the stage-1 input floated up to vdd through its feedback resistor, and full drive arriving before `en` took its gate 1.95 V over vss (vgb room −0.446 V on `XMn1_n` at ff_cold_high, en under RF) | Stage 1 of both halves stays at its trip point while idle and draws 2.4 to 10.3 mA from vdd with `en` low (ss_hot_low to ff_hot_high, `tests/test_design.py`, `test_enable_low_parks_both_gates_at_vss`) |
| The top gates' DC bias divides between vcas_f (`XRcg2`) and the centre tap (`XRfl`), 0.7 to 0.3 | With vcas absent and 1.65 V on ct, the top gate sat at 0 V under its drain (finding 32), and with vcas up and the supply at 0 it sat 2.0 V over its source, drain and well (finding 35) | vcas rises from 1.842 to 1.992 V to keep the top gate's DC level, and the dividers return about 0.3 mA from vcas_f into ct |
| The upper gates' bias settles in about 5 ns: `XRcg2` and `XRfl` give 500 Ω into the follower's 9.8 pF, and the vcg1 divider is 1 kΩ in all (`G1_DIVIDER_OHM`) in place of 10 kΩ | See below | vcas draws about 2.5 mA |
| An enable sequencer: stage 2's footer (en_f) is the OR of `en` and en_s, and en_s falls three times slower than it rises, through `XRsf` (section "Enable") | With `en` lowered under drive, stage 2 lost its footer about 5 ns before stage 3 parked, both switch gates were high together, and the stacks let go of about 0.3 A into their drains (3.88 V of vds on `XMcg2_n` at ff_cold_high, k_half 0) | The soft stop takes 28 to 32 ns at the fast corners, and the soft start ends later at ss_hot_low, so the gate bench raises `en` at its first instant; 14 small MOS devices, the rppd `XRsf` of 72 µm and the cmim `XCenq` of 10 µm square, and `XRen` grows from 18 to 24 µm |

The first two are the mends that the issue of the starts asked for, and the fourth the mend of the turn-off. The third came from a run that the steady bench cannot make. With attempt 4's bias network (5 kΩ into 9.8 pF on the top gate and a 10 kΩ divider into 13.5 pF on vcg1, time constants of about 50 and 32 ns), the drop of the wells and sources at turn-on pulls vcg1 from 1.28 to 1.09 V at ff_cold_high, and it recovers over some 100 ns, far past the bench's 24 periods (13.3 ns). Run on for 250 periods more, the same schematic with the ct divider added showed vgs room −0.073 V on `XMcg2_n` at ff_cold_high, k_half 0, where the bench read +0.029 V. The bench measured a bias that had not settled. With the faster network, the long run and the bench differ by 26 mV at most (vgs room of `XMcg2` at ff_cold_high, the rows "ramped drive" and "long run" below).

The faster bias moved the stack's balance, so the top gate's follower was set again. Runs of the follower fraction at 0.135, 0.145, 0.155 and 0.165 traded the least room of the starts at k_half 0.6 (−0.023, +0.008, +0.038 and +0.064 V, abrupt start and supply ramp at ff_cold_high) against drain efficiency at ss_hot_low (42.2, 41.8, 41.4 and 41.0 %). The design takes 0.155. `make sizing` writes it: `gwatta size --points 0 --rounds 0 --seed 5 --start design/row6/attempt4.toml --set vcas=1.992 --set g1_ratio=0.584 --set follow=0.155`, which confirms the knobs at every corner and k_half without a search. A search about these knobs (`gwatta size --points 24 --rounds 6 --seed 11` with the device counts, capacitors and last stage held, 36 points and 6 rounds) found no point with more room at the same efficiency; its best took a slower soft start that the gate bench's 6 settled periods do not allow (44.8 ps edge and 47.9 % duty at ss_hot_low).

### Starts

| Start | Drive | `en` | Supply | vcas | Periods |
|---|---|---|---|---|---|
| ramped drive | ramped over 10 periods | rises 2.5 periods in | up | up | 24 |
| long run | as the ramped drive | as the ramped drive | up | up | 274 |
| early enable | ramped over 10 periods | from the first instant | up | up | 24 |
| abrupt start | full from the first instant | from the first instant | up | up | 24 |
| en under RF | full from the first instant | rises 5 periods in | up | up | 24 |
| RF with en high | full from the first instant | high at the operating point | up | up | 24 |
| RF ramped with en high | ramped over 10 periods | high at the operating point | up | up | 24 |
| supply ramp | full from the first instant | from the first instant | from 0 over 10 periods | up | 24 |
| vcas on time | full from the first instant | from the first instant | from 0 over 10 periods | from 0 over 10 periods | 84 |
| vcas late | full from the first instant | from the first instant | from 0 over 10 periods | from 0 over 10 periods, 20 periods late | 104 |
| vcas absent | full from the first instant | from the first instant | from 0 over 10 periods | 0 | 84 |
| supply falls | as the ramped drive | as the ramped drive | to 0 over 10 periods from period 24 | up | 84 |
| vcas falls | as the ramped drive | as the ramped drive | up | to 0 over 10 periods from period 24 | 84 |
| en falls | as the ramped drive | rises 2.5 periods in, falls in 50 ps 20 periods in | up | up | 92 |
| power-up, vcas early | none | low | from 0 over 10 periods | up | 84 |
| power-up, vcas late | none | low | from 0 over 10 periods | from 0 over 10 periods, 20 periods late | 104 |
| power-down, vcas up | none | low | to 0 over 10 periods from period 24 | up | 84 |

Every start is the steady bench with its drive, enable, supply or vcas source changed by `gwatta.starts`, so the network is written once. The starts en under RF, RF with en high and en falls are also benches of the project's configuration (`start_en`, `start_rf` and `stop_en` in `signoff/pa_core.toml`), where signoff judges the six lv peak rows and the six room rows of each at both fast corners and every k_half. The start en under RF is also run as two more benches, with `en` raised 5.25 and 5.75 periods in (`start_en_quarter` and `start_en_three_quarters`).

### Figures

`gwatta study --jobs 6 --work build/study/runs --table build/study/table.md` on commit da9e320 ran every start at both fast corners and k_half −0.2, 0 and 0.6. Each cell is the worst over k_half, over the whole run: the largest peak, the least room, and the largest rise of each well over its n-side. Bold values miss a row of the specification, or for the wells the design's own 0.1 V.

| Start | Corner | vds (≤ 1.5 V) | vgd (≤ 1.6 V) | vgs (≤ 1.6 V) | vgb (≤ 1.6 V) | vdb (≤ 1.6 V) | vsb (≤ 1.6 V) |
|---|---|---|---|---|---|---|---|
| ramped drive | ff_cold_high | 1.414 | 1.483 | 1.493 | 1.493 | 1.446 | 1.145 |
| ramped drive | ff_hot_high | 1.385 | 1.455 | 1.476 | 1.476 | 1.417 | 1.117 |
| long run | ff_cold_high | 1.414 | 1.508 | 1.519 | 1.519 | 1.446 | 1.145 |
| long run | ff_hot_high | 1.385 | 1.474 | 1.496 | 1.496 | 1.417 | 1.117 |
| early enable | ff_cold_high | 1.413 | 1.489 | 1.499 | 1.499 | 1.420 | 1.266 |
| early enable | ff_hot_high | 1.384 | 1.459 | 1.480 | 1.480 | 1.424 | 1.156 |
| abrupt start | ff_cold_high | 1.431 | 1.489 | 1.499 | 1.499 | 1.431 | 1.142 |
| abrupt start | ff_hot_high | 1.409 | 1.459 | 1.481 | 1.481 | 1.409 | 1.113 |
| en under RF | ff_cold_high | 1.418 | 1.477 | 1.488 | 1.488 | 1.425 | 1.142 |
| en under RF | ff_hot_high | 1.397 | 1.450 | 1.471 | 1.471 | 1.412 | 1.168 |
| RF with en high | ff_cold_high | **2.344** | **2.424** | 1.509 | 1.509 | **2.344** | 0.110 |
| RF with en high | ff_hot_high | **2.110** | **2.241** | 1.488 | 1.488 | **2.110** | 0.134 |
| RF ramped with en high | ff_cold_high | **3.191** | **3.354** | **1.707** | **1.707** | **3.191** | 0.111 |
| RF ramped with en high | ff_hot_high | **3.264** | **3.005** | 1.488 | 1.488 | **3.264** | 0.116 |
| supply ramp | ff_cold_high | 1.492 | 1.483 | 1.494 | 1.494 | 1.492 | 1.142 |
| supply ramp | ff_hot_high | 1.409 | 1.454 | 1.475 | 1.475 | 1.410 | 1.113 |
| vcas on time | ff_cold_high | **1.842** | **1.651** | 1.518 | 1.518 | **1.842** | 1.142 |
| vcas on time | ff_hot_high | **1.715** | 1.593 | 1.495 | 1.495 | **1.715** | 1.113 |
| vcas late | ff_cold_high | **1.796** | **1.621** | 1.518 | 1.518 | **1.796** | 1.142 |
| vcas late | ff_hot_high | **1.673** | 1.568 | 1.495 | 1.495 | **1.673** | 1.113 |
| vcas absent | ff_cold_high | 1.431 | 1.428 | 1.430 | 1.430 | 1.431 | 1.142 |
| vcas absent | ff_hot_high | 1.409 | 1.409 | 1.410 | 1.410 | 1.410 | 1.113 |
| en falls | ff_cold_high | 1.414 | 1.506 | 1.517 | 1.517 | 1.446 | 1.145 |
| en falls | ff_hot_high | 1.385 | 1.475 | 1.497 | 1.497 | 1.417 | 1.117 |
| supply falls | ff_cold_high | 1.414 | 1.526 | 1.527 | 1.527 | 1.446 | 1.145 |
| supply falls | ff_hot_high | 1.385 | 1.523 | 1.524 | 1.524 | 1.417 | 1.117 |
| vcas falls | ff_cold_high | **1.573** | 1.484 | 1.495 | 1.495 | 1.573 | 1.145 |
| vcas falls | ff_hot_high | 1.457 | 1.456 | 1.477 | 1.477 | 1.457 | 1.117 |
| power-up, vcas early | ff_cold_high | 1.324 | 1.389 | 1.389 | 1.389 | 1.324 | 1.134 |
| power-up, vcas early | ff_hot_high | 1.323 | 1.395 | 1.395 | 1.395 | 1.323 | 1.105 |
| power-up, vcas late | ff_cold_high | 1.324 | 1.322 | 1.322 | 1.322 | 1.324 | 1.134 |
| power-up, vcas late | ff_hot_high | 1.323 | 1.322 | 1.322 | 1.322 | 1.323 | 1.105 |
| power-down, vcas up | ff_cold_high | 1.326 | 1.471 | 1.471 | 1.471 | 1.326 | 1.134 |
| power-down, vcas up | ff_hot_high | 1.324 | 1.468 | 1.468 | 1.468 | 1.324 | 1.105 |

| Start | Corner | vds room | vgd room | vgs room | vgb room | vdb room | vsb room | Least room |
|---|---|---|---|---|---|---|---|---|
| ramped drive | ff_cold_high | 0.086 | 0.117 | 0.107 | 0.107 | 0.154 | 0.455 | XMcg1_n vds at 8.75 ns, k_half -0.2 |
| ramped drive | ff_hot_high | 0.115 | 0.145 | 0.124 | 0.124 | 0.183 | 0.483 | XMn4_n vds at 6.22 ns, k_half 0 |
| long run | ff_cold_high | 0.086 | 0.092 | 0.081 | 0.081 | 0.154 | 0.455 | XMcg2_p vgs at 151.30 ns, k_half 0 |
| long run | ff_hot_high | 0.115 | 0.126 | 0.104 | 0.104 | 0.183 | 0.483 | XMcg2_n vgs at 150.48 ns, k_half -0.2 |
| early enable | ff_cold_high | 0.087 | 0.111 | 0.101 | 0.101 | 0.180 | 0.334 | XMcg1_p vds at 7.36 ns, k_half -0.2 |
| early enable | ff_hot_high | 0.116 | 0.141 | 0.120 | 0.120 | 0.176 | 0.444 | XMn4_p vds at 4.84 ns, k_half 0 |
| abrupt start | ff_cold_high | 0.069 | 0.111 | 0.101 | 0.101 | 0.169 | 0.458 | XMfp vds at 0.11 ns, k_half 0.6 |
| abrupt start | ff_hot_high | 0.091 | 0.141 | 0.119 | 0.119 | 0.191 | 0.487 | XMfp vds at 0.11 ns, k_half 0.6 |
| en under RF | ff_cold_high | 0.082 | 0.123 | 0.112 | 0.112 | 0.175 | 0.458 | XMfp vds at 0.10 ns, k_half -0.2 |
| en under RF | ff_hot_high | 0.103 | 0.150 | 0.129 | 0.129 | 0.188 | 0.432 | XMfp vds at 0.10 ns, k_half -0.2 |
| RF with en high | ff_cold_high | **-0.844** | **-0.824** | 0.091 | 0.091 | **-0.744** | 1.490 | XMcg2_n vds at 0.81 ns, k_half 0 |
| RF with en high | ff_hot_high | **-0.610** | **-0.641** | 0.112 | 0.112 | **-0.510** | 1.466 | XMcg2_n vgd at 0.81 ns, k_half 0 |
| RF ramped with en high | ff_cold_high | **-1.691** | **-1.754** | **-0.107** | **-0.107** | **-1.591** | 1.489 | XMcg2_n vgd at 0.96 ns, k_half -0.2 |
| RF ramped with en high | ff_hot_high | **-1.764** | **-1.405** | 0.112 | 0.112 | **-1.664** | 1.484 | XMcg2_p vds at 1.30 ns, k_half -0.2 |
| supply ramp | ff_cold_high | 0.008 | 0.117 | 0.106 | 0.106 | 0.108 | 0.458 | XMcg2_n vds at 6.43 ns, k_half 0.6 |
| supply ramp | ff_hot_high | 0.091 | 0.146 | 0.125 | 0.125 | 0.190 | 0.487 | XMfp vds at 0.11 ns, k_half 0 |
| vcas on time | ff_cold_high | **-0.342** | **-0.051** | 0.082 | 0.082 | **-0.242** | 0.458 | XMcg2_p vds at 8.29 ns, k_half 0 |
| vcas on time | ff_hot_high | **-0.215** | 0.007 | 0.105 | 0.105 | **-0.115** | 0.487 | XMcg2_n vds at 7.46 ns, k_half 0.6 |
| vcas late | ff_cold_high | **-0.296** | **-0.021** | 0.082 | 0.082 | **-0.196** | 0.458 | XMcg2_p vds at 19.40 ns, k_half 0 |
| vcas late | ff_hot_high | **-0.173** | 0.032 | 0.105 | 0.105 | **-0.073** | 0.487 | XMcg2_n vds at 18.57 ns, k_half 0.6 |
| vcas absent | ff_cold_high | 0.069 | 0.172 | 0.170 | 0.170 | 0.169 | 0.458 | XMfp vds at 0.11 ns, k_half 0 |
| vcas absent | ff_hot_high | 0.091 | 0.191 | 0.190 | 0.190 | 0.190 | 0.487 | XMfp vds at 0.11 ns, k_half 0 |
| en falls | ff_cold_high | 0.086 | 0.094 | 0.083 | 0.083 | 0.154 | 0.455 | XMcg2_p vgs at 25.75 ns, k_half 0 |
| en falls | ff_hot_high | 0.115 | 0.125 | 0.103 | 0.103 | 0.183 | 0.483 | XMcg2_p vgs at 26.32 ns, k_half 0 |
| supply falls | ff_cold_high | 0.086 | 0.074 | 0.073 | 0.073 | 0.154 | 0.455 | XMcg2_n vgs at 19.04 ns, k_half 0.6 |
| supply falls | ff_hot_high | 0.115 | 0.077 | 0.076 | 0.076 | 0.183 | 0.483 | XMcg2_n vgs at 19.05 ns, k_half 0.6 |
| vcas falls | ff_cold_high | **-0.073** | 0.116 | 0.105 | 0.105 | 0.027 | 0.455 | XMcg2_p vds at 19.40 ns, k_half -0.2 |
| vcas falls | ff_hot_high | 0.043 | 0.144 | 0.123 | 0.123 | 0.143 | 0.483 | XMcg2_n vds at 19.69 ns, k_half -0.2 |
| power-up, vcas early | ff_cold_high | 0.176 | 0.211 | 0.211 | 0.211 | 0.276 | 0.466 | XMfp vds at 23.24 ns, k_half 0.6 |
| power-up, vcas early | ff_hot_high | 0.177 | 0.205 | 0.205 | 0.205 | 0.277 | 0.495 | XMfp vds at 24.93 ns, k_half 0 |
| power-up, vcas late | ff_cold_high | 0.176 | 0.278 | 0.278 | 0.278 | 0.276 | 0.466 | XMfp vds at 21.93 ns, k_half -0.2 |
| power-up, vcas late | ff_hot_high | 0.177 | 0.278 | 0.278 | 0.278 | 0.277 | 0.495 | XMfp vds at 26.30 ns, k_half -0.2 |
| power-down, vcas up | ff_cold_high | 0.174 | 0.129 | 0.129 | 0.129 | 0.274 | 0.466 | XMcg2_p vgd at 19.09 ns, k_half -0.2 |
| power-down, vcas up | ff_hot_high | 0.176 | 0.132 | 0.132 | 0.132 | 0.276 | 0.495 | XMcg2_n vgd at 19.15 ns, k_half -0.2 |

| Start | Corner | xiso1_p | xiso2_p | xiso1_n | xiso2_n |
|---|---|---|---|---|---|
| ramped drive | ff_cold_high | 0.037 | 0.057 | 0.035 | **0.119** |
| ramped drive | ff_hot_high | 0.029 | 0.064 | 0.023 | 0.084 |
| long run | ff_cold_high | 0.037 | 0.057 | 0.035 | **0.119** |
| long run | ff_hot_high | 0.029 | 0.064 | 0.023 | 0.084 |
| early enable | ff_cold_high | 0.035 | **0.118** | 0.038 | 0.058 |
| early enable | ff_hot_high | 0.023 | 0.085 | 0.029 | 0.064 |
| abrupt start | ff_cold_high | 0.035 | **0.119** | 0.037 | 0.056 |
| abrupt start | ff_hot_high | 0.023 | 0.083 | 0.028 | 0.063 |
| en under RF | ff_cold_high | 0.034 | **0.114** | 0.039 | 0.056 |
| en under RF | ff_hot_high | 0.023 | 0.084 | 0.029 | 0.064 |
| RF with en high | ff_cold_high | 0.032 | 0.020 | 0.055 | **0.108** |
| RF with en high | ff_hot_high | -0.006 | 0.014 | 0.021 | 0.086 |
| RF ramped with en high | ff_cold_high | 0.027 | 0.055 | 0.034 | **0.108** |
| RF ramped with en high | ff_hot_high | -0.013 | 0.058 | 0.010 | 0.085 |
| supply ramp | ff_cold_high | -0.232 | 0.055 | -0.232 | 0.055 |
| supply ramp | ff_hot_high | -0.117 | 0.039 | -0.117 | 0.039 |
| vcas on time | ff_cold_high | 0.046 | 0.000 | 0.045 | 0.000 |
| vcas on time | ff_hot_high | 0.038 | 0.000 | 0.039 | 0.000 |
| vcas late | ff_cold_high | 0.091 | 0.000 | 0.095 | 0.000 |
| vcas late | ff_hot_high | 0.069 | 0.000 | 0.074 | 0.000 |
| vcas absent | ff_cold_high | 0.091 | 0.000 | 0.095 | 0.000 |
| vcas absent | ff_hot_high | 0.069 | 0.000 | 0.074 | 0.000 |
| en falls | ff_cold_high | 0.037 | 0.057 | 0.035 | **0.119** |
| en falls | ff_hot_high | 0.029 | 0.064 | 0.023 | 0.084 |
| supply falls | ff_cold_high | 0.037 | 0.057 | 0.035 | **0.119** |
| supply falls | ff_hot_high | 0.029 | 0.064 | 0.023 | 0.084 |
| vcas falls | ff_cold_high | 0.037 | 0.057 | 0.035 | **0.119** |
| vcas falls | ff_hot_high | 0.029 | 0.064 | 0.023 | 0.084 |
| power-up, vcas early | ff_cold_high | -0.140 | 0.000 | -0.140 | 0.000 |
| power-up, vcas early | ff_hot_high | 0.008 | 0.005 | 0.008 | 0.005 |
| power-up, vcas late | ff_cold_high | 0.065 | 0.000 | 0.065 | 0.000 |
| power-up, vcas late | ff_hot_high | 0.071 | 0.000 | 0.071 | 0.000 |
| power-down, vcas up | ff_cold_high | -0.002 | 0.049 | -0.002 | 0.049 |
| power-down, vcas up | ff_hot_high | 0.008 | 0.012 | 0.008 | 0.012 |

The lv peaks over the last 4 periods of the ramped drive:

| Corner | vds_lv_peak_v | vgd_lv_peak_v | vgs_lv_peak_v | vgb_lv_peak_v | vdb_lv_peak_v | vsb_lv_peak_v |
|---|---|---|---|---|---|---|
| ff_cold_high | 1.378 | 1.483 | 1.493 | 1.493 | 1.378 | 0.443 |
| ff_hot_high | 1.361 | 1.455 | 1.476 | 1.476 | 1.361 | 0.531 |

### What the starts show

The block holds row 6 at both fast corners for the bench's start, for `en` raised under full drive at any instant of the carrier tried (section "Instant of en"), for full drive with `en` raised at once, for `en` lowered under full drive, for the supply ramped from 0 with vcas up, absent or late while idle, and for the supply falling in 10 periods with vcas up, idle or driven. The least room of these is 8 mV of vds on `XMcg2_n` at 6.43 ns in the supply ramp at ff_cold_high, k_half 0.6; the next is 69 mV, on `XMfp` in the abrupt start. The bias-order cases of finding 32 and 35 hold by a wide margin: with the block idle, the top gate keeps at least 0.13 V of room whichever supply is up, and the DC operating point at ff_cold_high agrees with the divider by hand within 5 mV (`tests/test_bias.py`: 0.547 V on the top gate with vcas at 0, 1.390 V with the supply at 0).

Three kinds of start break the stack, each in the first periods of full drive on a stack that is not ready for it:

- **RF arriving with `en` high** (`start_rf`): vds room −0.844 V and vgd room −0.824 V on `XMcg2_n` at 0.81 ns, ff_cold_high. With `en` high and no drive, the gates rest near vss and the stack draws nothing (the plan expected 60 mA a half, but the operating point puts both gates within 3 mV of vss), so the first period of full drive is an abrupt start with no soft start, which acts only on a rising `en`. A drive ramped over 10 periods does not help (the row "RF ramped with en high", down to −1.76 V, and −0.107 V of vgs room at ff_cold_high): the self-biased chain switches the gates rail to rail from the first small periods, and the stack meets full current with its feed at rest. One change was tried and did not help: the last stage without its feedback resistor, which parks the gate low in the same way (−1.003 V at ff_cold_high, k_half 0, on attempt 4's bias network with stage 1 still footed). A soft start that senses the drive's arrival was not built.
- **Drive and `en` present while vcas rises** (vcas on time, vcas late): vds room down to −0.342 V on `XMcg2_p` at ff_cold_high. The driven stack conducts before its upper gates reach their bias. A second footer of stage 3 with its gate on vcg1, so that the driver's pull-down follows the bias, moved these to −0.279 and −0.218 V at ff_cold_high, k_half 0 (`build/wip` runs of an edited schematic, not repeated by any command) and was not kept.
- **vcas falling under drive** (vcas falls): vds room −0.073 V on `XMcg2_p` at ff_cold_high.

These stay open in `signoff/pending`. The datasheet will state them as conditions of use: hold `en` low whenever the drive is absent and raise it under the drive (the start `en under RF`, which holds at every instant of the carrier tried), raise it only when vcas and the power-stage supply are up, and lower it before the drive, vcas or the supply goes, keeping all three up until the soft stop has parked the gates, 28 to 32 ns after `en` falls at the fast corners (the start `en falls`, which holds); the drive removed before then breaks the top device at both fast corners.

The upper well of the p half rises 0.119 V over its drain at ff_cold_high, k_half 0.6, and 0.118 V at tt, k_half 0.6 (`design/pa_core.sizing.toml`), in the first periods after the soft start. That passes the design's own 0.1 V allowance, where the kit's isolbox carries 7 nA in a 150 µm well at 125 °C. By the diode law at 125 °C the junction carries about three times that at 0.14 V, which was not simulated. The wells have no row, and the figure stands in `signoff/pending`.

### Instant of en

`en` comes from logic that knows nothing of the carrier, so the turn-on must hold wherever in the RF period `en` rises. The soft start shapes the first periods of switching rather than only delaying them. While en_s crosses the threshold of the stage-3 footer, stage 3 pulls down weakly, and the pulses of the switch gates widen over about four periods. The table gives the width of each switch gate above 0.6 V and the higher drain peak, period by period, for `start_en_quarter` (`en` at 5.25 periods) at ff_cold_high, k_half 0.6. It comes from one run of that deck through `gwatta.bench.run_deck` on commit 0c114e4, read from its raw file by a `build/wip` script that no command repeats.

| Period of the run | g_p width (ps) | g_n width (ps) | Drain peak (V) |
|---|---|---|---|
| 12 | 119 | 72 | 2.38 |
| 13 | 188 | 212 | 3.51 |
| 14 | 234 | 250 | 3.48 |
| 15 | 258 | 264 | 3.34 |
| 16 | 283 | 280 | 3.51 |
| 23 (steady) | 283 | 282 | 3.61 |

In this run the first drain peaks stay below the steady one. Runs of the same kind on commit 0c114e4, 336 in all, moved `en` through the period at both fast corners and every k_half:

| Case | Instants of `en` (periods) | Least room, any device | Least room, switch stack |
|---|---|---|---|
| `start_en`, `en` in 50 ps from an ideal source | 5 to 5.9375, 16 instants | 70 mV (`XMsr`, before the switching starts) | 86 mV (`XMcg1_n`, steady state) |
| steady bench, as above | 2.5 to 3.4375, 16 instants | 84 mV | 85 mV (`XMcg2_p` at 6.13 ns, turn-on) |
| `start_en`, `en` from 50 Ω with a 100 ps edge | 5 to 5.875, 8 instants | 72 mV | 86 mV |
| `start_en`, `en` from 50 Ω with a 1 ns edge | 5 to 5.875, 8 instants | 82 mV | 88 mV |
| steady bench, `en` from 50 Ω with a 100 ps edge | 2.5 to 3.375, 8 instants | 86 mV | 86 mV |

Every least room is at ff_cold_high. No instant tried breaks a row. With the ideal source, the highest drain peak of the first three periods of switching is at most 0.16 V above the steady peak (ff_hot_high, k_half −0.2). Signoff judges three of these instants, 5, 5.25 and 5.75 periods, on the rows of `start_en`, `start_en_quarter` and `start_en_three_quarters` (section "Result"). The other instants and the driven `en` have no row.

### Thin margins over mismatch

`gwatta margins --samples 20 --seed 1 --jobs 2 --work build/margins/runs --table build/margins/table.md` on commit da9e320 ran the steady bench at ff_cold_high and ff_hot_high, k_half 0.6, nominal and on 20 mismatch samples (seeds 1 to 20), with the kit's mismatch sections of the MOS, resistor and capacitor libraries.

| Corner | Figure | Limit (V) | Nominal (V) | Worst of 20 samples (V) | Device | Seed | At (ns) | Median (V) |
|---|---|---|---|---|---|---|---|---|
| ff_cold_high | vds_room_v | ≥ 0 | 0.1001 | 0.0690 | XMcg2_p | 2 | 7.82 | 0.0984 |
| ff_cold_high | vgd_room_v | ≥ 0 | 0.1413 | 0.1384 | XMcg2_n | 5 | 13.24 | 0.1414 |
| ff_cold_high | vgs_room_v | ≥ 0 | 0.1220 | 0.1192 | XMcg2_n | 5 | 13.24 | 0.1220 |
| ff_cold_high | vgb_room_v | ≥ 0 | 0.1220 | 0.1192 | XMcg2_n | 5 | 13.24 | 0.1220 |
| ff_cold_high | vdb_room_v | ≥ 0 | 0.1544 | 0.1489 | XMn2_p | 1 | 1.53 | 0.1541 |
| ff_cold_high | vsb_room_v | ≥ 0 | 0.4553 | 0.4542 | XMn3_p | 5 | 1.26 | 0.4552 |
| ff_cold_high | well_over_nside_v | ≤ 0.1 | **0.1195** | **0.1269** | xiso2_n | 17 |  | **0.1190** |
| ff_hot_high | vds_room_v | ≥ 0 | 0.1162 | 0.1147 | XMn4_n | 5 | 6.22 | 0.1163 |
| ff_hot_high | vgd_room_v | ≥ 0 | 0.1727 | 0.1685 | XMcg2_p | 13 | 13.01 | 0.1726 |
| ff_hot_high | vgs_room_v | ≥ 0 | 0.1401 | 0.1364 | XMcg2_p | 13 | 13.01 | 0.1400 |
| ff_hot_high | vgb_room_v | ≥ 0 | 0.1401 | 0.1364 | XMcg2_p | 13 | 13.01 | 0.1400 |
| ff_hot_high | vdb_room_v | ≥ 0 | 0.1830 | 0.1804 | XMn3_p | 16 | 2.92 | 0.1832 |
| ff_hot_high | vsb_room_v | ≥ 0 | 0.4827 | 0.4787 | XMn3_p | 10 | 1.54 | 0.4827 |
| ff_hot_high | well_over_nside_v | ≤ 0.1 | 0.0843 | 0.0875 | xiso2_n | 17 |  | 0.0846 |

No sample breaks a row. The least room over the samples is 69 mV of vds on `XMcg2_p` at turn-on (ff_cold_high, seed 2), against 100 mV nominal, so mismatch takes up to 31 mV of that margin. The top gate's rooms move by at most 4 mV. The upper well rises to 0.127 V at ff_cold_high, past the 0.1 V allowance in every sample, as it does nominally.

## Choice

Attempt 4 is the switch of `pa_core`, with the changes of the section "Starts and bias order". It meets every binding row of the specification at every corner and k_half on the schematic, with 0.9 points of drain efficiency to spare on the bench (1.5 once the network has settled), where attempt 2 missed three hv rows.

An hv device cannot help this stack under the kit's stated maxima. With its bulk on vss, its drain breaks vdb_hv at idle, because the drain sits at the supply over the substrate before any RF (1.65 V at the fast corners). In an isolated well with its bulk on its own source, vdb_hv holds its drain swing to about 1.6 V. An lv device nearly matches that swing at a third of the on-resistance per µm or less (621 against 1892 to 3104 Ω·µm at tt).

As context, a run made at the review of this choice put an sg13_hv_nmos at the top of attempt 4's stack in its own isolated well, with its gate free up to 3.0 V. Of 331 points searched at ss_hot_low and ff_cold_high, the best that held every lv and hv pair gave 38.6 % at ss_hot_low and 36.4 % at ff_hot_high, because the hv device carried 1.6 V at 2.3 times the on-resistance of attempt 4's top device. That run was not made by the project's code and is not repeated here.

The work that follows from the choice:

- The switch core draws three lv devices a half, with two isolated wells a half (issue 27). The isolated stack primitive that draws each well with its tap ring, NWell ring and nBuLay is issue 26.
- The margins must survive the wiring: 86 mV of vds on the bench at ff_cold_high, 8 mV over the starts that hold (the supply ramp) and 69 mV over 20 mismatch samples, with the upper well already past its 0.1 V allowance (section "Starts and bias order").
- The starts that break the stack (full drive with `en` already high, drive and `en` present before vcas is up or while it falls, the drive removed while the soft stop runs) are conditions of use of the datasheet until a soft start that senses the drive is built.
