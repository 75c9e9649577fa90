# Testbenches of pa_core

`pa_core` is judged in two ngspice testbenches, `benches/steady.sp` and `benches/gate.sp`. Both hold the same block and output network. `signoff` runs them at every corner of `signoff/pa_core.limits.toml` and supplies the models, the temperature, `{vdd}`, `{vdd_pa}`, `{supply_scale}` and `{k_half}`. After each run, `benches/post.py` reads the raw file and prints the figures as `name = number`.

## Network

Every supply and bias reaches the block through a bond wire of 1 nH with Q = 50 at 1.8 GHz (0.226 ohm in series), and vss through four of them in parallel. Every source is referred to the board ground, so the block sees the bounce of its own vss as it would on a board. The power-stage supply feeds the primary's centre tap, and the primary halves connect straight to the drains, so there is no series capacitor.

| Element | Value | Note |
|---|---|---|
| Driver supply `Vvdd` | `{vdd}` | one bond wire to `vdd` |
| Cascode bias `Vcas` | `vcas_nom` × `{supply_scale}` | one bond wire to `vcas` |
| Power-stage supply `Vpa` | `{vdd_pa}` | one bond wire to the centre tap `ct` (the centre-tap feed) |
| vss | board ground | four bond wires |
| Enable `Ven` | 0 until `en_at` periods, then `{vdd}` in 50 ps | straight to `en`, a logic input |
| Source | 100 ohm differential, available power `p_in` | sine at 1.8 GHz, amplitude ramped over `ramp` periods |
| Primary | two halves of 1.5 nH/(1 + k_half), coupled by `{k_half}`, 1.695 ohm each | from `drain_p` and `drain_n` to `ct` |
| Secondary | 12 nH, 13.57 ohm, coupling 2.25 nH/sqrt(12 nH × L_half) to each half | end-to-end k = 0.75 |
| Secondary tuning | `c_sec`, lossless, in series with the load | |
| Load | 50 ohm | |
| Isolation junctions `Xiso1_p/n`, `Xiso2_p/n` | the kit's isolbox | stand-ins for the junctions of the four isolated wells, outside the block |

The block's schematic writes no isolbox, because signoff's LVS refuses one and the kit's LVS takes the well as a wire, and neither extraction carries the junctions. Each bench therefore adds the kit's isolbox between each well, its n-side and vss:

| Instance | Well | n-side | Side |
|---|---|---|---|
| `Xiso1_p`, `Xiso1_n` | `x1_p`, `x1_n` (bulk and source of `XMcg1`) | `vcg1` | 32.91 µm |
| `Xiso2_p`, `Xiso2_n` | `x2_p`, `x2_n` (bulk and source of `XMcg2`) | `drain_p`, `drain_n` | 27.94 µm |

Each junction takes the area of its device's rows with the rim of its rings, and `gwatta size` writes the sides from the device counts. At 80 °C and above ngspice can settle the isolbox on an operating point that breaks Kirchhoff's current law, with the well volts below its n-side, and at ff_cold_high the same happened on vcg1 (`doc/row6_study.md`, section "The isolation junction in ngspice"). Both benches therefore give each well a first guess of 0.5 V and vcg1 one of 1.1 V, and integrate with Gear's rule. The runs of gwatta's own commands refuse a steady run whose stage draws more than 1 mA before any drive, because a run that idles that high started from a false operating point. Signoff's runs have no such refusal and report the idle current as the stretch row `idle`.

The bench settings are test conditions of the design. `gwatta size` writes `vcas_nom`, `c_sec` and the isolbox sides from `design/pa_core.sizing.toml`:

| Setting | Value |
|---|---|
| `vcas_nom` | 1.992 V at 1.0 × supply |
| `c_sec` | 0.692 pF |
| `p_in` | 3 mW (4.8 dBm) available from the source |
| `ramp` | 10 periods |
| `en_at` | 2.5 periods in the steady bench, the first instant (0.001 periods) in the gate bench |

The rows are specified at 3 mW (4.8 dBm) available from the 100 ohm differential source, where the hand analysis took 1 mW; less drive is not specified. Harness runs on b028eb9, which no command repeats, show what less drive does. At 1 mW the gate bench's edge at ss_hot_low rises from 38.5 to 47.1 ps against 50 ps, and the steady bench still holds rows 1, 2 and 6 at ss_hot_low (k_half 0) and ff_cold_high (k_half -0.2 and 0.6). At 0.3 mW the drain efficiency at ss_hot_low falls to 39.7 %, below row 2. At 0.1 mW vds of the lv devices reaches 3.92 V at ff_cold_high (k_half 0.6) against 1.5 V, and the run at ss_hot_low stops on a time step too small. The starts and the other corners were not run below 3 mW. The bounce of vss at the second harmonic (finding 7 of `doc/design_review.rst`) reaches the first stage as a common-mode input of 0.3 to 0.4 V amplitude and skews its duty. Without the cross-coupled inverters of `pa_core`, the gate duty read 55.4 % at tt and 59.4 % at ff_cold_high with 3 mW, and at ss_hot_low with 1 mW the halves stopped switching in antiphase (15 % drain efficiency). These runs were made with `gwatta.bench.simulate` on edited copies of the deck and of attempt 2's schematic, and are not repeated by any command of the project.

## Runs

Each run starts from the DC operating point with no RF and `en` low, which is the idle state of the block. The drive then ramps to full amplitude over 10 periods. In the steady bench `en` rises 2.5 periods into the ramp, once the driver chain swings rail to rail. The gate bench raises `en` at its first instant, so that the soft start is all but over when its 4 measured periods begin at 6.67 ns: en_s reaches 0.9 × vdd at 6.35 ns at ff_cold_high, 6.57 ns at tt and 7.65 ns at ss_hot_low (section "Idle and turn-on" of `doc/row6_study.md` describes the soft start).

| Bench | Periods | Measured over |
|---|---|---|
| steady | 24 (10 ramp, 14 after) | the last 4 periods; peaks, rooms and wells over the whole run |
| gate | 16 (10 ramp, 6 after) | the last 4 periods |

## Starts

Four more starts and one turn-off of the steady bench are benches of the project's own configuration, `signoff/pa_core.toml`. Each is judged on row 6 (the six lv peak rows and the six room rows, with the limits of the specification) at both fast corners and every k_half. Their decks are written by `make decks` (`python -m gwatta.starts build/benches`) from `benches/steady.sp`, so the network exists once. The starts use the steady bench's post script. The turn-off ends with the block parked, so its post script, `benches/post.py stop`, prints the row 6 figures over the whole run and `gate_end_v`, and no steady figures; its row `stop_en_gate_end` shows that the soft stop ended within the run.

| Bench | Start |
|---|---|
| `start_en` | full drive from the first instant into the idle block, `en` raised 5 periods later |
| `start_en_quarter` | as `start_en`, with `en` raised 5.25 periods in |
| `start_en_three_quarters` | as `start_en`, with `en` raised 5.75 periods in |
| `start_rf` | `en` high from the operating point on, full drive arriving at the first instant |
| `stop_en` | the steady bench with `en` lowered in 50 ps 20 periods in, under full drive in steady state, run on for 72 periods (92 in all); the soft stop parks both gates 28 to 32 ns after `en` falls at the fast corners |

`gwatta study` runs `start_en`, `start_rf` and `stop_en` and the other starts of `gwatta.starts`, but not the two starts with `en` off the bench's instant (`doc/row6_study.md`, section "Starts and bias order").

## Figures

| Figure | How it is measured |
|---|---|
| `pout_dbm` | 1.8 GHz component of the load voltage by FFT over the last 4 periods, into 50 ohm |
| `drain_eff_pct` | output power over the mean power from `Vpa` |
| `pae_pct` | (output power − `p_in`) over the mean power from `Vvdd`, `Vcas` and `Vpa` |
| `pdc_driver_mw` | mean power from `Vvdd` and `Vcas` (the bias dividers draw about 2.5 mA from `Vcas`) |
| `pdc_stage_mw` | mean power from `Vpa` |
| `idle_ma` | current of `Vpa` at the DC operating point, with `en` low |
| `v??_lv_peak_v` | largest absolute voltage of each terminal pair over the whole run and over every sg13_lv_nmos and sg13_lv_pmos |
| `v??_hv_peak_v` | the same over every sg13_hv_nmos, printed only for a block that holds one (`pa_core` holds none) |
| `v??_room_v` | least room of each terminal pair over every MOS of the block, where a device's room is the maximum that the kit's model card states for its own type less its largest absolute voltage across the pair over the whole run |
| `well_<instance>_over_nside_v` | largest voltage of one isolated well over its n-side over the whole run, one figure for each isolbox of the deck (`well_xiso1_p_over_nside_v` and so on) |
| `well_over_nside_v` | the largest of the well figures |
| `von_drain_pct` | drain voltage against vss where the gate of its switch rises through 0.5 × vdd, the largest over both halves and the last 4 periods, in percent of `{vdd_pa}` |
| `h2_dbc` | second harmonic over fundamental of the load voltage |
| `vss_bounce_mv` | peak-to-peak voltage of the block's vss against board ground over the last 4 periods |
| `edge_ps` | slowest 20 % to 80 % of vdd transition, rising or falling, of either switch gate against vss |
| `duty_p_pct`, `duty_n_pct` | time above 0.5 × vdd over the last 4 periods, for each gate against vss |
| `gate_end_v` | the higher switch gate against vss over the last 4 periods of the turn-off (`post.py stop` only) |

The peak and room figures read the device list from `design/pa_core.spice`, with the MOS of every model and those inside subcircuits of the netlist under their instance path. A net that is a port of the block is probed at the bench node it is wired to (vss is `vss_i`), and an inner net as `xdut.NET`. A MOS whose model has no maxima in the kit voids the run, so no device can go unjudged. The post script also fails, and so voids the run, when the raw file, a vector, a parameter or a window is missing, or a value is not a number.

After the figures of a steady run or a turn-off, `post.py` prints one comment line for each room figure, naming the device, its model, the pair, the instant and the corner that set it:

```
# vgs_room_v 0.0234508 V: XMcg2_n (sg13_lv_nmos), abs(Vgs) 1.57655 V against its 1.6 V maximum at 13.2444 ns, corner ff_cold_high, k_half 0
```

Signoff keeps these lines in each run's `post.log` and does not judge them. The corner comes from `SIGNOFF_CORNER`, which signoff sets. In a run by hand without it, the line reads `corner not given (SIGNOFF_CORNER unset)`.

## Running a bench by hand

From the repository root, with the venv's python first on PATH:

```
PATH=$PWD/build/venv/bin:$PATH signoff sim signoff/pa_core.toml steady gate --schematic --corner tt --out build/schematic/tt
SIGNOFF_CORNER=tt build/venv/bin/python benches/post.py steady --run build/schematic/tt/spec/steady/tt_k_half_0.0
```

`make schematic` runs both benches at every corner into `build/schematic/CORNER`, and `make analysis` turns those runs into the schematic table of `doc/analysis.md`.

## Runs outside signoff

The design commands `gwatta size`, `gwatta study`, `gwatta margins` and `gwatta topologies` run ngspice without signoff, through `gwatta.bench`. It takes the sized schematic and the deck as text, writes its own header of model sections, temperature and parameters for the corner (`gwatta.bench.header`), and runs ngspice on one thread in a folder for each run. `gwatta.sizing.netlists` gives `gwatta size` and `gwatta study` those texts for a set of knobs, with the instance sizes written into `design/pa_core.spice` and the bench settings and isolbox sides into the deck. `gwatta topologies` runs its own benches, `benches/bound.sp` and `benches/bound_ron.sp`. On the chosen point of commit 2af9ed2, every figure of the sizing file of that time at every corner and k_half agreed to the printed digit with `signoff run signoff/pa_core.toml -D variant=schematic -D layout=`. With a seed, `gwatta.bench.header` takes the kit's mismatch sections of the MOS, resistor and capacitor libraries and `.option seed`, as `gwatta margins` does for its samples.

A run of your own goes the same way:

```
from gwatta import bench, design, sizing

knobs, _ = sizing.load()
cells, deck = sizing.netlists(knobs, design.array_area_per_um(sizing.MODEL))
figures = sizing.check_idle(bench.simulate("build/run", cells, deck, bench.corners()["tt"], 0.0, bench.models_folder()))
```
