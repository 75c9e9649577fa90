# Testbenches of pa_core

`pa_core` is judged in two ngspice testbenches, `benches/steady.sp` and `benches/gate.sp`. Both hold the same block and output network. `signoff` runs them at every corner of `signoff/pa_core.limits.toml` and supplies the models, the temperature, `{vdd}`, `{vdd_pa}`, `{supply_scale}` and `{k_half}`. After each run, `benches/post.py` reads the raw file and prints the figures as `name = number`.

## Network

Every supply and bias reaches the block through a bond wire of 1 nH with Q = 50 at 1.8 GHz (0.226 ohm in series), and vss through four of them in parallel. Every source is referred to the board ground, so the block sees the bounce of its own vss as it would on a board.

| Element | Value | Note |
|---|---|---|
| Driver supply `Vvdd` | `{vdd}` | one bond wire to `vdd` |
| Cascode bias `Vcas` | `vcas_nom` × `{supply_scale}` | one bond wire to `vcas` |
| Power-stage supply `Vpa` | `{vdd_pa}` | one bond wire to each of `drain_p` and `drain_n` (the drain feed) |
| vss | board ground | four bond wires |
| Enable `Ven` | 0 until `en_at` periods, then `{vdd}` in 50 ps | straight to `en`, a logic input |
| Source | 100 ohm differential, available power `p_in` | sine at 1.8 GHz, amplitude ramped over `ramp` periods |
| Primary | two halves of 1.5 nH/(1 + k_half), coupled by `{k_half}`, 1.695 ohm each | centre to the block's `ct`, held to ground by 10 Mohm |
| Secondary | 12 nH, 13.57 ohm, coupling 2.25 nH/sqrt(12 nH × L_half) to each half | end-to-end k = 0.75 |
| Secondary tuning | `c_sec`, lossless, in series with the load | |
| Load | 50 ohm | |

The bench settings are test conditions of the design and come from `design/pa_core.sizing.toml`:

| Setting | Value |
|---|---|
| `vcas_nom` | 1.611 V at 1.0 × supply |
| `c_sec` | 0.752 pF (tunes out 0.87 of w L_T2) |
| `p_in` | 3 mW (4.8 dBm) available from the source |
| `ramp` | 10 periods |
| `en_at` | 2.5 periods |

The source's available power is 3 mW, where the hand analysis took 1 mW. The bounce of vss at the second harmonic (finding 7) reaches the first stage as a common-mode input of 0.3 to 0.4 V amplitude and skews its duty. Without the cross-coupled inverters of `pa_core`, the gate duty read 55.4 % at tt and 59.4 % at ff_cold_high with 3 mW, and at ss_hot_low with 1 mW the halves stopped switching in antiphase (15 % drain efficiency). The chosen schematic still met rows 1 to 5 with 1 mW at tt, ss_hot_low and ff_cold_high (gate duty 50.0 to 52.1 %), so 3 mW is a margin, not a need. These runs were made with `gwatta.bench.simulate` on edited copies of the deck and schematic, and are not repeated by any command of the project.

## Runs

Each run starts from the DC operating point with no RF and `en` low, which is the idle state of the block. The drive then ramps to full amplitude over 10 periods, and `en` rises 2.5 periods into the ramp, once the driver chain swings rail to rail. The soft start of `pa_core` then lets the switch on-time grow over about five periods (doc/row6_study.md, section "Idle and turn-on").

| Bench | Periods | Measured over |
|---|---|---|
| steady | 24 (10 ramp, 14 after) | the last 4 periods; peaks over the whole run |
| gate | 16 (10 ramp, 6 after) | the last 4 periods |

## Figures

| Figure | How it is measured |
|---|---|
| `pout_dbm` | 1.8 GHz component of the load voltage by FFT over the last 4 periods, into 50 ohm |
| `drain_eff_pct` | output power over the mean power from `Vpa` |
| `pae_pct` | (output power − `p_in`) over the mean power from `Vvdd`, `Vcas` and `Vpa` |
| `pdc_driver_mw` | mean power from `Vvdd` and `Vcas` (the bias draws microwatts) |
| `pdc_stage_mw` | mean power from `Vpa` |
| `idle_ma` | current of `Vpa` at the DC operating point, with `en` low |
| `v??_lv_peak_v`, `v??_hv_peak_v` | largest absolute terminal voltage of each pair over the whole run and over every device of that type, from the node voltages of the nets that the schematic gives each device |
| `von_drain_pct` | drain voltage against vss where the gate of its switch rises through 0.5 × vdd, the largest over both halves and the last 4 periods, in percent of `{vdd_pa}` |
| `h2_dbc` | second harmonic over fundamental of the load voltage |
| `vss_bounce_mv` | peak-to-peak voltage of the block's vss against board ground over the last 4 periods |
| `edge_ps` | slowest 20 % to 80 % of vdd transition, rising or falling, of either switch gate against vss |
| `duty_p_pct`, `duty_n_pct` | time above 0.5 × vdd over the last 4 periods, for each gate against vss |

The peak figures read the device list from `design/pa_core.spice`. A net that is a port of the block is probed at the bench node it is wired to (vss is `vss_i`), and an inner net as `xdut.NET`. The post script fails, and so voids the run, when the raw file, a vector, a parameter or a window is missing, or a value is not a number.

## Running a bench by hand

From the repository root, with the venv's python first on PATH:

```
PATH=$PWD/build/venv/bin:$PATH signoff sim signoff/pa_core.toml steady gate --schematic --corner tt
build/venv/bin/python benches/post.py steady --run build/signoff/pa_core/spec/steady/tt_k_half_0.0
```

`make schematic` runs both benches at every corner into `build/schematic/CORNER`, and `make analysis` turns those runs into the schematic table of `doc/analysis.md`.

## Runs outside signoff

The design commands (`gwatta size`, `gwatta study`, `gwatta cascode` and `gwatta row6`) run the same decks without signoff, through `gwatta.bench`. It takes the sized schematic and the deck as text, writes its own header of model sections, temperature and parameters for the corner (`gwatta.bench.header`), and runs ngspice on one thread in a folder for each run. `gwatta.design` gives it those texts for a design point, with the instance sizes written into `design/pa_core.spice` and the bench settings into the deck (`gwatta.design.netlists`). On the chosen point, the figures of `gwatta size` in `design/pa_core.sizing.toml` agreed with those of `make schematic` to every printed digit, for pout, drain efficiency, PAE, vds_hv and vdb_hv at every corner and k_half.

A run of your own goes the same way:

```
from gwatta import bench, design, sizing

point, _ = sizing.load()
figures = bench.simulate("build/run", *design.netlists(point), bench.corners()["tt"], 0.0, bench.models_folder())
```
