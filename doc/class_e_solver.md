# Class-E solver

`gwatta.analysis` sizes the class-E stage by hand analysis before any transistor-level run. It holds the closed forms of High Efficiency Switching CMOS Power Amplifiers for Wireless Communications (the thesis) and an exact periodic solver of the switched stage, so you can see where the closed forms stop describing the stated output network.

## Running it

```
make analysis                           # rewrites doc/analysis.md, about a minute
build/venv/bin/gwatta analyse --r-on 2  # prints the candidates for a 2 ohm switch
```

| Option | Default | Meaning |
|---|---|---|
| `--vdd` | 1.5 | power-stage supply in V |
| `--r-on` | 1 and 2 | on-resistance of each switch in ohm, repeat it for several |
| `--report FILE` | none | also writes the whole report as Markdown |

`--vdd` and `--r-on` must be finite and above 0. A bad value ends the command with exit code 2 and a message that names the option and the value.

## The models

The closed forms (`closed_form.py`) take the load current as a pure sine, which needs a high-Q series resonator in the load branch. `rf_choke` and `parallel_circuit` give eqs. 2.15 to 2.18 and 4.12 to 4.14. `finite_feed(q)` solves eq. 4.10 with both switching conditions for any q = 1/(ω√(LC)) and returns the ratios of the finite-feed family, with the loss coefficients of eqs. 4.19 to 4.21 integrated from its waveforms. `at_resistance(r, f, L)` returns the family's optima for a given load and feed, two for most R and none past the family's edge (17.9 ohm for 1 nH at 1.8 GHz).

The exact solver (`network.py`, `periodic.py`, `stage.py`) makes no such assumption. A stage is a linear network of node capacitances, series R-L-C branches with mutual coupling, and ideal switches with an on-resistance. Between two switching instants the network is linear and time-invariant, so its state after each interval follows from a matrix exponential, and the periodic state from one linear solve. DC and sinusoidal sources are held in the same state vector, and every mean, RMS value and Fourier component is integrated in closed form from the modes of each interval. Waveforms are sampled only for peaks.

| Stage | Network |
|---|---|
| `SingleEnded(r, x, c_shunt, ...)` | one switch, a feed inductor from VDD (bond wire by default), shunt C, and a load of R and X as real elements behind a 1 µF DC block; `resonator_q` adds a series L0 C0 tuned to the fundamental |
| `PushPull(c_shunt, feed="drain", ...)` | two switches in antiphase on the centre-tapped transformer (three-winding inductance matrix with `k_half`), a bond wire to each drain, optional series capacitors and secondary capacitor |
| `PushPull(c_shunt, feed="centre", ...)` | one bond wire to the centre tap, so each primary half is its drain's feed, an optional capacitor from the tap to ground |

`solve(stage)` returns a `Result` with the drain voltage and slope just before the first switch closes, the fundamental and total load power, the DC power and current per half, the drain peak, the switch's peak and RMS current, the loss in each resistance and the loss coefficients (P_loss / P_gen × R / r per half, as in eq. 4.19).

## Tuning

`tune(stage, knobs, starts)` adjusts two fields of the stage until the drain voltage and its slope at closing vanish. A knob is a field name with `"log"` for a capacitance (searched in its logarithm, so it stays positive) or `"linear"` for a reactance. Several solutions can meet both conditions, so every start is tried and every distinct solution is kept in `found`. `chosen` is the first solution found, or the best by `prefer`, and `route` says which start reached it and how. An empty `found` means that no start converged, and `route` says so.

```python
from gwatta.analysis.stage import PushPull, tune
from gwatta.analysis.transformer import Transformer

t = Transformer()
stage = PushPull(c_shunt=4e-12, c_series=20e-12, c_secondary=1 / (t.omega * 0.7 * t.omega * t.l_secondary))
tuning = tune(stage, (("c_shunt", "log"), ("c_series", "log")), [{"c_shunt": 4e-12, "c_series": 20e-12}],
              prefer=lambda result: result.drain_eff)
print(tuning.route, tuning.chosen.p_out, tuning.chosen.peak_ratio)
```

`conditions` and `targets` set other conditions, for example `conditions=("slope",)` with one knob, or `targets=(0.1, 0.0)` for a sub-optimum stage that closes at 10 % of VDD with zero slope.

## Limits

The solver raises `AnalysisError` with the reason instead of returning a figure it cannot stand behind:

- a coupling of 1 or more, a negative or missing element value, or a branch with neither R nor L,
- a switch, a source or a resistor on a node without capacitance (a node that meets inductors only is allowed),
- an undamped mode, for example a capacitor cutset with no DC path, which leaves the periodic state undetermined,
- a nearly defective mode, whose closed-form integrals would lose their precision.

The switch is ideal and linear, so every voltage and current scales with VDD. The kit devices' nonlinear capacitance, the cascode node and the driver's edges are left to the transistor-level benches.

## Second calculations

`tests/test_analysis.py` holds each relation at a hand-computed point and the solver against the closed forms. `tests/test_analysis_spice.py` holds the closed forms, the exact solver with a bare load and with the transformer, the transformer impedance and efficiency, and the bond wire against ngspice with an ideal switch.
