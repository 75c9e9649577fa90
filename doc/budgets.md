# Run-time budgets

CI must end within 60 minutes on a two-core machine, and 15 minutes of that are kept as margin. The parts share the rest as follows.

| Part | Budget | Measured |
|---|---|---|
| set-up (apt, pip, klayout-pex venv) | 5 min | 39 s (pip only; no klayout-pex venv yet) |
| build of every layout, netlist and view | 2 min | 0.7 s (primitives only) |
| pytest, with its ngspice checks | 5 min | 46 s (analysis, measurements, the sizing check at tt and their ngspice runs included) |
| signoff primitives | 4 min | 31 s (eleven cells and three benches, on two cores) |
| signoff pa_core: DRC, LVS, extraction | 8 min | not measured yet (no layout) |
| signoff pa_core: benches | 10 min | 620 s on the schematic on two cores (variant `schematic`, 126 runs with the two benches of en's instant, commit 7ae57ae, in CI), 20 s past this part; 606 s and 1295 s for the 114 runs before them (section "Sign-off runs"); not measured on the reduced netlist yet |
| signoff pa_core: faults | 8 min | not measured yet (no faults) |
| klayout-pex and re-simulation | 3 min | not measured yet (not built) |

The measured column comes from the commands in "Sign-off runs" below, run on two cores of the machine named there.

Inside the bench budget, each simulation of the extracted `pa_core` has a limit of its own on one core.

| Run | Periods at 1.8 GHz | Limit |
|---|---|---|
| steady | 24 (10 turn-on ramp, 10 to steady state, 4 measured) | 90 s |
| gate | 16 (10 turn-on ramp, 6 after it) | 20 s |

Magic extracts every finger of a multi-finger device as a device of its own, so the finger count of `pa_core` is limited by these run times. The figures below are measured on the full-size cascode stack `cascode_full` and scaled to `pa_core`.

## Measuring

You measure from the repository root, after building the cell and running signoff's extraction:

```
python3 -m gwatta.build cascode_full
signoff run signoff/primitives.toml --only pex
python3 tools/budget.py
```

`tools/budget.py` first copies what signoff left for `cascode_full` (Magic scripts, command lines, `flat.gds` and the netlist that the benches simulate) and `build/gds/cascode_full.gds` into `build/budget/run/source`, because the next signoff run empties its own folder. It then extracts the cell again with Magic, counts the netlists, and runs a 10-period transient of each, one at a time and one thread each. Every run below a minute is repeated, and the median of three is reported. The script stops with a non-zero exit and a message when Magic or ngspice fails, a file is missing, a transient ends early, or ngspice uses more CPU time than 1.1 times its wall time. A whole run takes about 15 minutes.

To measure a frozen copy while signoff is being run by someone else, point the script at it with `--signoff FOLDER` (a copy of `build/signoff/primitives`) and `--layout FILE`.

### Testbench

The deck is `benches/budget/tran.sp`. It is a timing load, not a tuned class-E operating point.

| Item | Value |
|---|---|
| g_cs | pulse from 0 to 1.2 V, 555.6 ps period, 20 ps edges, 257.8 ps top (50 % duty at mid-swing) |
| g_cg | 1.8 V |
| s, vss | ground |
| drain feed | 1 nH from 1.5 V to d |
| shunt at d | 2 pF to ground |
| load | 15 Ω to ground through a 100 pF DC block |
| analysis | `tran 1p 5556p 0 2p` (10 periods, maximum step 2 ps) |
| models | `cornerMOSlv.lib` and `cornerMOShv.lib`, section `mos_tt`, with the kit's `.spiceinit` |
| threads | `set num_threads=1` |
| solver | `.options sparse` (ngspice's default here) or `.options klu` |

Each run prints its last time point and the drain voltage over the last period, which the script checks and reports.

## Measured figures

All figures were made by `python3 tools/budget.py` on 2026-12-21 at 19:33 UTC, on a machine with `nproc` 8 and an Intel(R) Xeon(R) Processor @ 2.00GHz, with Magic 8.3.629 and ngspice-45. `cascode_full` holds 100 fingers of sg13_lv_nmos (10 µm, L 0.13 µm) under 200 fingers of sg13_hv_nmos (10 µm, L 0.45 µm), 300 fingers in all.

### Extraction

| Extraction | Magic script | Wall time (median of 3) |
|---|---|---|
| R and C | signoff's `rc/extract.tcl` (extresist) | 12.2 s |
| C only | signoff's `extract.tcl` | 3.7 s |
| C only, parallel fingers merged | `extract.tcl` with `ext2spice merge conservative` added | 3.8 s |

### Netlists

| Netlist | MOS instances | Fingers | Resistors | Capacitors | Nodes |
|---|---|---|---|---|---|
| schematic (`design/cascode_full.spice`) | 2 | 300 | 0 | 0 | 6 |
| Magic, R and C (`rc/flat.spice`) | 300 | 300 | 4017 | 2015 | 2600 |
| signoff's netlist for the benches, from the R and C extraction | 300 | 300 | 3574 | 58 | 563 |
| Magic, C only (`flat.spice`) | 300 | 300 | 0 | 15 | 6 |
| Magic, C only, merged | 2 | 300 | 0 | 15 | 6 |

### Transients

Each run reached 5.556 ns with a mean drain voltage of 1.500 V over the last period.

| Netlist | Solver | Runs | Wall time | v(d) in the last period | Wall time over three runs of the script |
|---|---|---|---|---|---|
| schematic | sparse | 3 | 0.58 s | 0.688 to 2.652 V | 0.54 to 0.69 s |
| Magic, C only, merged | sparse | 3 | 0.69 s | 0.230 to 3.455 V | 0.53 to 0.69 s |
| Magic, C only | sparse | 3 | 32.0 s | 0.230 to 3.455 V | 30.2 to 32.0 s |
| Magic, C only | KLU | 3 | 26.9 s | 0.230 to 3.455 V | 24.7 to 29.1 s |
| signoff's netlist | KLU | 1 | 87.5 s | 0.355 to 3.297 V | 63.4 to 87.5 s |
| Magic, R and C | KLU | 1 | 65.5 s | 0.345 to 3.113 V | 49.8 to 80.4 s |
| signoff's netlist | sparse | 1 | 199.6 s | 0.355 to 3.297 V | 172.3 to 199.6 s |
| Magic, R and C | sparse | 1 | 181.1 s | 0.345 to 3.113 V | 152.4 to 181.1 s |

The machine is a shared virtual machine, and the times vary between runs. The last column gives the range of the reported wall time over this run and two earlier runs of the script on the same files that day (one of them on a frozen copy given with `--signoff` and `--layout`). A long run can differ by half its time, so treat the limits below as rough.

### Finger limits

The limits assume that run time is linear in the number of fingers, with as many resistors and capacitors per finger as in `cascode_full`. The time per finger and period is the measured time divided by 300 fingers and 10 periods. It includes ngspice's start-up, which makes the limits slightly pessimistic. In a larger resistive network the matrix can fill more than linearly, which would make them optimistic.

| Netlist | Solver | Time per finger and period | Steady limit (fingers) | Gate limit (fingers) |
|---|---|---|---|---|
| Magic, C only | sparse | 10.7 ms | 352 | 117 |
| Magic, C only | KLU | 9.0 ms | 418 | 139 |
| signoff's netlist | KLU | 29.2 ms | 128 | 42 |
| Magic, R and C | KLU | 21.8 ms | 171 | 57 |
| signoff's netlist | sparse | 66.5 ms | 56 | 18 |
| Magic, R and C | sparse | 60.4 ms | 62 | 20 |

With fingers merged, the run time no longer follows the finger count. `cascode_full` then takes 1.7 s for a steady run and 1.1 s for a gate run, about as long as its schematic (1.4 s and 0.9 s).

## Schematic runs

Until `pa_core` is laid out, CI runs its benches on the schematic, through the variant `schematic` of `signoff/pa_core.toml`: 12 steady runs, 24 runs of the four start benches and 6 of the turn-off bench (92 periods each) at the fast corners, 4 gate runs and 80 gate runs of mismatch samples. On one core of the machine below, with nothing else running, one steady run of the former schematic (lv under hv, 3,516 MOS fingers) took 5.1 to 5.5 s (tt, ss_hot_low and ff_cold_high, ngspice and the post script) and one gate run 3.3 s (ngspice alone, ss_hot_low), measured with `taskset -c 5` around `gwatta.bench.simulate` and ngspice on 2026-12-22.

The schematic of `pa_core` holds 1,132 MOS fingers (`[fingers]` of `design/pa_core.sizing.toml`): 60, 140 and 96 fingers of 10 µm in the three devices of each half's switch, and the driver chains and cross-coupled inverters. The former schematic, with the lv device under an hv device, held 3,516. 1,132 is 1.5 times the 760 fingers taken below, so the finger limits of one device per finger are out of reach, and the benches must run on the reduced netlist.

## What this means for pa_core

`pa_core` needs at least 760 fingers: 300 for the switch of each half and about 80 more for the last driver stage of each half, not counting the earlier driver stages. With `parasitics = "rc"` and no solver option, which is how signoff is set up today, one steady run allows about 56 fingers and one gate run about 18. KLU and C-only extraction do not close that gap either (418 and 139 fingers at best). The design does not fit the run-time budget with one device per finger, and the lead decides how to proceed. The options, in the order proposed:

1. Simulate the benches on a C-only extraction with parallel fingers merged. A steady run of `cascode_full` then takes 1.7 s, and in this cell the merged netlist gives the same drain voltages as the unmerged one to the millivolt. The cost is the wiring resistance: the drain peaks at 3.455 V with C only against 3.297 V with signoff's R and C netlist, and its minimum is 0.230 V against 0.355 V. Signoff accepts a project netlist through its `extracted` key, which must match the schematic and hold at least half of Magic's capacitance.
2. Keep one R and C steady run of `pa_core` at tt as a check of the C-only benches, outside the CI budget. Scaled from signoff's netlist with KLU, it takes 6 to 9 minutes at 760 fingers.
3. Set `spice.options = "klu"` for every bench. It cuts the R and C run time by a factor of 2 to 3 and the C-only time by 8 to 18 %, but it does not close the gap on its own.
4. Make the design smaller. Wider fingers cannot help, because `cascode_full` already uses 10 µm, the widest finger that the model's range allows.

## Notes

Signoff numbers the net labels of `flat.gds` (`label0x`, `label1x` and so on) in the layout's text order, not in the schematic's port order, and the numbering changed between two builds of the same cell. The script therefore maps each label by its position to the text in `build/gds/cascode_full.gds`, and it stops when the layout has changed since the extraction.

Magic's plain extraction writes `.subckt flat` without ports, so the script adds the label nets as ports before the netlist is simulated.

Signoff's netlist sets `pre_layout=0` on every device, and Magic's own netlists leave the model's default of 1. Compare drain voltages only between netlists of the same source.

Without `set num_threads=1`, ngspice 45 evaluates the devices on two OpenMP threads. The kit's `.spiceinit` loads the PSP model from `$PDK_ROOT/$PDK`, so the script sets `PDK=ihp-sg13g2` for ngspice whatever the shell holds.

## Sign-off runs

| Run | Command | Wall time | Date and machine |
|---|---|---|---|
| set-up | `make venv` in a fresh clone | 39 s | 2026-12-21, two cores (`taskset -c 6,7`) of the machine above |
| build | `make layouts` | 0.7 s | same |
| pytest | `make pytest` | 1.7 s, 35 s once the hand analysis and its ngspice checks were added, and 46 s with the bench measurements and the sizing check (part of the CI runs below) | same |
| signoff primitives | `signoff run signoff/primitives.toml` | 37 s with the four switch cells; 31 to 38 s with eleven cells (inverters, rppd, cmim arrays and straps added) and the benches `ron`, `rdc` and `cap` (`taskset -c 0,1`, 2026-12-22, issue 10) | same |
| signoff pa_core | `signoff run signoff/pa_core.toml`, and with `-D variant=schematic -D layout=` | 1.3 s for the layout variant (no layout yet), 79 s for the schematic variant; 606 s for it on two cores with the turn-off bench (commit 85b5f7d, in CI, `taskset -c 6,7`, 2026-12-23), 620 s with the two benches of en's instant (commit 7ae57ae, in CI) and 216 s on eight cores (commit 0c114e4) | same |
| CI, whole | `taskset -c 6,7 bash .ci/run` in a fresh clone, empty HOME | 83 s, 75 s with the hand analysis (pip's cache warm), 164 s with the schematic benches, 289 s with the primitives of issue 10 (`taskset -c 0,1`, 2026-12-22), 250 s with the schematic of three lv devices a half (commit 67d127d, `taskset -c 6,7`, 2026-12-23), 267 s with the two start benches of `pa_core`, 12 more steady runs (commit 451c78f, `taskset -c 6,7`, 2026-12-23), and 917 s with the turn-off bench, the enable network and pytest at 193 s (commit 85b5f7d, `taskset -c 6,7`, 2026-12-23, while a second CI of commit 9c75e0c ran on cores 4 and 5 and took 906 s); a later run of commit 8c1f9ca on the same cores took 1733 s, with the schematic benches at 1295 s, after a CI on those cores had been stopped with pkill, so the two figures bracket the cost and the cause of the difference was not found; 1089 s for commit 628a69f, and 986 s with the two benches of en's instant, 24 more start runs, and pytest at 241 s (commit 7ae57ae, `taskset -c 6,7`, 2026-12-23, with pytest of the working tree on cores 0 to 5 for its first 4 minutes) | same |
