# Gwatta

Gwatta is a Python library that draws layout primitives for switching RF power stages on IHP SG13G2 with `klayout.db`, places matched parts in common centroid and wires them with its own router. Its first product is `pa_core`, a 1.8 GHz differential cascode class-E power stage with its class-D driver chain, laid out whole and judged after extraction over corners and mismatch.

## Commands

Both commands install what they need (a Python venv in `build/venv` with numpy, scipy, klayout, spicelib, matplotlib, pypdf and pytest) and run from the repository root.

| Command | Does |
|---|---|
| `make` | Builds every layout and netlist into `build/`, then runs `signoff run` on every configuration in `signoff/`, and on the variant `schematic` of `pa_core`, which judges every row on the schematic until the block is laid out |
| `make test` | Runs the tests (pytest), then the same builds and sign-off runs, whole |

The design commands below run outside CI, one thread per ngspice run, `JOBS` runs at once (default 4).

| Command | Does | Time on 6 cores |
|---|---|---|
| `make sizing` | Sizes `pa_core` with transistor-level steady runs (`gwatta size`): a random search with steps around its best point, then every corner, and writes `design/pa_core.sizing.toml` | about 15 min |
| `make schematic` | Runs the steady and gate benches on the schematic with `signoff sim` at every corner into `build/schematic/CORNER` | about 1 min |
| `make analysis` | Runs `make schematic`, then the hand analysis (`gwatta analyse`), and rewrites `doc/analysis.md` with both | about 2 min |
| `make study` | Runs the row 6 turn-on cases at the fast corners (`gwatta study`) and writes `build/study/table.md` | about 1 min |
| `make row6` | Sweeps the tuning and switch size for the row 6 trade curve (`gwatta row6`), writes `build/row6/trade.md` and `doc/row6_trade.png` | about 18 min on 3 cores |
| `make cascode` | Runs the cascode-node variants at every corner and k_half (`gwatta cascode`) and writes `build/cascode/table.md` | about 2.5 min on 7 cores |
| `make bound` | Bounds the drain efficiency of each stack topology under row 6 (`gwatta bound`): kit stacks with ideal gate drive, searched and confirmed at every ceiling, and writes `doc/row6_bound.md` and `doc/row6_bound.png` | about 90 min on 7 cores |
| `make inverter` | Characterises `inv_small` and `inv_last` after extraction with `signoff run signoff/inverter.toml`: on-resistance against the bare devices and switching into a gate load at every corner (`benches/inv_ron.sp`, `benches/inv_switch.sp`) | about 2.5 min |
| `make pictures` | Builds the primitives and draws the signed-off ones to PNG with KLayout and the kit's layer properties (`tools/render.py`) into `doc/pictures` | under 1 min |
| `make attempt4` | Searches attempt 4 of the row 6 study (`gwatta attempt4`): three thin-oxide devices a half, the upper two in isolated p-wells, from `design/row6/attempt4_start.toml`; confirms the best point at every corner and k_half and writes `design/row6/attempt4.toml`, `design/row6/attempt4.spice` and its two benches | about 15 min on 6 cores |

`build/venv/bin/gwatta analyse --r-on 2` prints the candidate table for one switch on-resistance without writing the report. The sizing command writes the sizing file only. You copy its `[instances]` into `design/pa_core.spice` and its `[bench]` into both decks by hand, and `tests/test_design.py` fails until they agree. A drain shunt (`XCsh`) or a cascode-gate divider (`XCbot`) of 0 units is left out of the schematic. `gwatta size --range NAME=LOW,HIGH --start FILE --set NAME=VALUE` searches other bounds from another start point, which is how the attempts of `doc/row6_study.md` were made.

Every `gwatta` command checks its options before any run starts. `--points` and `--rounds` take a whole number of 0 or more, `--jobs` and `--draws` a whole number of 1 or more, and a file named by `--sizing` or `--start` must exist. A bad value ends the command with exit code 2 and a message on stderr that names the option and the value.

## Tools

The project needs these tools on the machine: KLayout, Magic, Netgen, ngspice 45 and the IHP SG13G2 kit in `$PDK_ROOT/ihp-sg13g2`, and the sign-off command `signoff`. `signoff` is the project's sign-off. It judges DRC, LVS, extraction and the specification, and its last line gives the verdict. Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failure is on the pending list, and nothing that ends OPEN is signed off.

## Open items

`signoff/pending` lists every figure, cell, check and feature that is not met or not built yet, with its reason. CI prints it at the end of every run. No release is cut while it holds a row. Test cases that fail and stay in are listed with their reasons in `tests/misses.txt`. pytest counts them as expected failures and prints them under "listed misses".

## Layout

| Path | Holds |
|---|---|
| `gwatta/kit.py` | The kit as data: layers, design rules, current density (technology LEF) and current limits (SG13G2 Process Specification, section 2.15), device voltage maxima, corner sections |
| `gwatta/analysis/` | Class-E closed forms, the exact periodic solver of the switched stage, transformer and loss relations, the operating-point candidates and their report |
| `gwatta/cli.py` | The `gwatta` command (`gwatta analyse`, `size`, `study`, `cascode`, `row6`, `bound`, `attempt4`) |
| `gwatta/measure.py` | Figures of the testbenches from ngspice raw files: FFT, DC powers, terminal peaks, edges, duty, switch-on voltage |
| `gwatta/bench.py` | Paths of the design files, the reader of the specification's corners and rows, and the ngspice runs of a deck at a corner on a process pool |
| `gwatta/design.py` | The design point of `pa_core` and the edits that write it into the schematic and the decks: instance sizes, bench settings, drain shunt, cascode-node capacitor and cascode-gate follower |
| `gwatta/sizing.py` | Transistor-level sizing of `pa_core`: the search, its confirmation at every corner and the sizing file |
| `gwatta/studies/turnon.py` | Row 6 turn-on cases: peaks at the fast corners with ramped, early-enable, abrupt and supply-ramp starts |
| `gwatta/studies/cascode.py` | Cascode-node variants of the schematic and the peaks of the switch devices |
| `gwatta/studies/trade.py` | The row 6 trade curve: drain efficiency and output power against the drain peak |
| `gwatta/studies/bound.py` | The row 6 bound: the best drain efficiency of each stack topology (hv bulk on vss, hv in isolated p-wells) under its own peak limits |
| `gwatta/studies/attempt4.py` | Row 6 attempt 4: the knobs of the three-device stack written into its schematic and benches, searched and confirmed at every corner |
| `gwatta/layout/` | Geometry helpers and the primitives: `switch_array`, `guard_ring`, `cascode_stack`, `inverter`, `rppd` (serpentine), `cmim_array`, `via_strap` (`doc/primitives.md`) |
| `gwatta/build.py` | Writes every layout and its netlist into `build/gds` |
| `design/` | Hand-written SPICE schematics of the cells (`pa_core.spice`), and the generated `pa_core.sizing.toml` |
| `benches/` | ngspice decks for `signoff`: `steady.sp` and `gate.sp` of `pa_core` with their post script `post.py`, and `ron.sp`, `rppd_dc.sp` and `cmim_cap.sp` of the primitives |
| `signoff/` | Sign-off configurations, the locked specification and the pending list |
| `tools/budget.py` | Measures extraction and simulation time of the full-size cascode stack (`doc/budgets.md`) |
| `tools/render.py` | Draws built cells to PNG for `doc/pictures` |
| `doc/` | User guides of the primitives, the class-E solver and the testbenches, hand analysis and schematic figures (generated), row 6 study, design review table, budgets |
| `tests/` | pytest; `tests/cases` holds the project's own inputs. Files from elsewhere will go in `tests/fixtures` and planted-bug patches in `tests/faults`; neither has any yet |

The transistor-level modules build on each other in the order `bench`, `design`, `sizing`, `studies`. A module imports only those before it. The studies stand side by side and do not import each other.
