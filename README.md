# Gwatta

Gwatta is a Python library that draws layout primitives for switching RF power stages on IHP SG13G2 with `klayout.db`, places matched parts in common centroid and wires them with its own router. Its first product is `pa_core`, a 1.8 GHz differential cascode class-E power stage with its class-D driver chain, laid out whole and judged after extraction over corners and mismatch.

## Commands

Both commands install what they need (a Python venv in `build/venv` with numpy, scipy, klayout, spicelib, matplotlib, pypdf and pytest) and run from the repository root.

| Command | Does |
|---|---|
| `make` | Builds every layout and netlist into `build/`, writes the start and turn-off decks of `pa_core` (`make decks`), then runs `signoff run` on every configuration in `signoff/`, and on the variant `schematic` of `pa_core`, which judges every row on the schematic until the block is laid out |
| `make test` | Runs the tests (pytest), then the same builds and sign-off runs, whole |

The design commands below run outside CI, one thread per ngspice run, `JOBS` runs at once (default 4).

| Command | Does | Time on 6 cores |
|---|---|---|
| `make sizing` | Confirms the knobs of `pa_core` with transistor-level runs (`gwatta size`) at every corner and k_half, writes `design/pa_core.sizing.toml` and applies it to `design/pa_core.spice` and both benches | about 5 min |
| `make schematic` | Runs the steady and gate benches on the schematic with `signoff sim` at every corner into `build/schematic/CORNER` | about 1 min |
| `make analysis` | Runs `make schematic`, then the hand analysis (`gwatta analyse`), and rewrites `doc/analysis.md` with both | about 2 min |
| `make study` | Runs every start of `gwatta.starts` at both fast corners and every k_half (`gwatta study`): the bench's ramped start, the starts under full drive, the orders of vcas and the supply, and a long run, and writes `build/study/table.md` with every peak, the room of each pair and each well over its n-side | about 15 min on 8 cores |
| `make margins` | Runs the steady bench on 20 mismatch samples at both fast corners, k_half 0.6 (`gwatta margins`), and writes `build/margins/table.md` with the least room of each pair over the samples | about 3 min on 8 cores |
| `make topologies` | Searches the drain efficiency of each stack topology under row 6 (`gwatta topologies`): kit stacks with ideal gate drive, a random search with steps at every ceiling, the best points confirmed, and writes `doc/row6_bound.md` and `doc/row6_bound.png` | about 90 min on 7 cores |
| `make inverter` | Characterises `inv_small` and `inv_last` after extraction with `signoff run signoff/inverter.toml`: on-resistance against the bare devices and switching into a gate load at every corner (`benches/inv_ron.sp`, `benches/inv_switch.sp`) | about 2.5 min |
| `make pictures` | Builds the primitives and draws the signed-off ones to PNG with KLayout and the kit's layer properties (`tools/render.py`) into `doc/pictures` | under 1 min |

`build/venv/bin/gwatta analyse --r-on 2` prints the candidate table for one switch on-resistance without writing the report. `gwatta size --points N --rounds R` draws N points about the start knobs (by default those of the sizing file) and steps R rounds about the best, judged at ss_hot_low, ff_cold_high, ff_hot_high and tt, then confirms the best at every corner. It writes the sizing file and the sizes, the bias, the secondary capacitor and the isolbox stand-ins into `design/pa_core.spice`, `benches/steady.sp` and `benches/gate.sp`, and `tests/test_design.py` fails while they differ. `--range NAME=LOW,HIGH`, `--start FILE` and `--set NAME=VALUE` search other bounds from other knobs.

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
| `gwatta/cli.py` | The `gwatta` command (`gwatta analyse`, `size`, `study`, `margins`, `topologies`) |
| `gwatta/measure.py` | Figures of the testbenches from ngspice raw files: FFT, DC powers, terminal peaks and the room of every device under its type's maxima, edges, duty, switch-on voltage |
| `gwatta/bench.py` | Paths of the design files, the reader of the specification's corners and rows, and the ngspice runs of a deck at a corner on a process pool |
| `gwatta/design.py` | The edits that write sizes into the schematic and the decks, the cap_cmim and rppd sizes of a value, and the isolated well's area |
| `gwatta/sizing.py` | Transistor-level sizing of `pa_core`: its knobs, the sizes they give, the search, its confirmation at every corner and the sizing file |
| `gwatta/starts.py` | The starts and the turn-off of the steady bench (drive, enable, supply and vcas sources changed in `benches/steady.sp`), and the decks of the sign-off starts and turn-off |
| `gwatta/studies/turnon.py` | Row 6 over every start: peaks, rooms and wells at the fast corners |
| `gwatta/studies/margins.py` | The least room of each pair over mismatch samples at the fast corners |
| `gwatta/studies/topologies.py` | The row 6 search over stack topologies: the best drain efficiency that a random search reached for each (hv bulk on vss, hv or lv devices in isolated p-wells), each device held to its own type's maxima |
| `gwatta/layout/` | Geometry helpers and the primitives: `switch_array`, `guard_ring`, `cascode_stack`, `inverter`, `rppd` (serpentine), `cmim_array`, `via_strap` (`doc/primitives.md`) |
| `gwatta/build.py` | Writes every layout and its netlist into `build/gds` |
| `design/` | SPICE schematics of the cells (`pa_core.spice`, its sizes written by `gwatta size`), the generated `pa_core.sizing.toml`, and the records of the row 6 attempts in `design/row6` |
| `benches/` | ngspice decks for `signoff`: `steady.sp` and `gate.sp` of `pa_core` with their post script `post.py`, and `ron.sp`, `rppd_dc.sp` and `cmim_cap.sp` of the primitives |
| `signoff/` | Sign-off configurations, the locked specification and the pending list |
| `tools/budget.py` | Measures extraction and simulation time of the full-size cascode stack (`doc/budgets.md`) |
| `tools/render.py` | Draws built cells to PNG for `doc/pictures` |
| `doc/` | User guides of the primitives, the class-E solver and the testbenches, hand analysis and schematic figures (generated), row 6 study, design review table, budgets |
| `tests/` | pytest; `tests/cases` holds the project's own inputs. Files from elsewhere will go in `tests/fixtures` and planted-bug patches in `tests/faults`; neither has any yet |

The transistor-level modules build on each other in the order `bench`, `design`, `starts`, `sizing`, `studies`. A module imports only those before it. The studies stand side by side and do not import each other.
