# Gwatta

Gwatta is a Python library that draws layout primitives for switching RF power stages on IHP SG13G2 with `klayout.db`, places matched parts in common centroid and wires them with its own router. Its first product is `pa_core`, a 1.8 GHz differential cascode class-E power stage with its class-D driver chain, laid out whole and judged after extraction over corners and mismatch.

## Commands

Both commands install what they need (a Python venv in `build/venv` with numpy, scipy, klayout, spicelib and pytest) and run from the repository root.

| Command | Does |
|---|---|
| `make` | Builds every layout and netlist into `build/`, then runs `signoff run` on every configuration in `signoff/` |
| `make test` | Runs the tests (pytest), then the same builds and sign-off runs, whole |

`make analysis` runs the hand analysis of the class-E stage (`gwatta analyse --report doc/analysis.md`, about a minute on one core) and rewrites `doc/analysis.md`. `build/venv/bin/gwatta analyse --r-on 2` prints the candidate table for one switch on-resistance without writing the report.

## Tools

The project needs these tools on the machine: KLayout, Magic, Netgen, ngspice 45 and the IHP SG13G2 kit in `$PDK_ROOT/ihp-sg13g2`, and the sign-off command `signoff`. `signoff` is the project's sign-off. It judges DRC, LVS, extraction and the specification, and its last line gives the verdict. Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failure is on the pending list, and nothing that ends OPEN is signed off.

## Open items

`signoff/pending` lists every figure, cell, check and feature that is not met or not built yet, with its reason. CI prints it at the end of every run. No release is cut while it holds a row.

## Layout

| Path | Holds |
|---|---|
| `gwatta/kit.py` | The kit as data: layers, design rules, current density, device voltage maxima, corner sections |
| `gwatta/analysis/` | Class-E closed forms, the exact periodic solver of the switched stage, transformer and loss relations, the operating-point candidates and their report |
| `gwatta/cli.py` | The `gwatta` command (`gwatta analyse`) |
| `gwatta/layout/` | Geometry helpers and the primitives |
| `gwatta/build.py` | Writes every layout and its netlist into `build/gds` |
| `design/` | Hand-written SPICE schematics of the cells |
| `benches/` | ngspice decks for `signoff` |
| `signoff/` | Sign-off configurations, the locked specification and the pending list |
| `tools/budget.py` | Measures extraction and simulation time of the full-size cascode stack (`doc/budgets.md`) |
| `doc/` | User guides of the primitives and the class-E solver, hand analysis (generated), design review table, budgets |
| `tests/` | pytest; `tests/cases` for the project's own inputs, `tests/fixtures` for files from elsewhere, `tests/faults` for planted-bug patches |
