# Loss and power budget

import math
from dataclasses import dataclass

from gwatta.analysis.closed_form import (PARALLEL_FEED_LOSS, PARALLEL_SWITCH_LOSS, AnalysisError, positive)
from gwatta.analysis.transformer import Transformer

# Loss relations are those of High Efficiency Switching CMOS Power Amplifiers for Wireless
# Communications, section 4.2.2 (eqs. 4.19 to 4.24 and 4.26). PAE is eq. 1 of Study of the
# Inter-Stage Capacitor Effects of a RF CMOS Power Amplifier to Enhance Its Efficiency.


def bond_resistance(inductance, q, frequency):
    """Series resistance of a bond wire, r_L = omega L / Q."""
    return 2 * math.pi * positive("frequency", frequency) * positive("inductance", inductance) / positive("q", q)


def loss_budget(p_tin, r_tin, r_ds, r_l, transformer: Transformer, x_secondary=0.0,
                switch_loss=PARALLEL_SWITCH_LOSS, feed_loss=PARALLEL_FEED_LOSS):
    """Power in each loss resistance for generated power p_tin into R_TIN (eqs. 4.19 to 4.24).

    The coefficients default to the parallel-circuit values of eqs. 4.19 and 4.21; pass the
    exact solver's coefficients at the chosen point in their place.
    """
    p_tin, r_tin = positive("p_tin", p_tin), positive("r_tin", r_tin)
    for name, value in (("r_ds", r_ds), ("r_l", r_l)):
        if not (math.isfinite(value) and value >= 0):
            raise AnalysisError(f"{name} must be finite and not negative, got {value}")
    shares = transformer.losses(x_secondary)
    losses = {"switch": switch_loss * r_ds / r_tin * p_tin, "feed": feed_loss * r_l / r_tin * p_tin,
              "primary": shares["primary"] * p_tin, "secondary": shares["secondary"] * p_tin}
    p_load = shares["load"] * p_tin
    p_dc = p_load + sum(losses.values())
    return {"losses": losses, "p_load": p_load, "p_dc": p_dc, "drain_eff": p_load / p_dc}


def driver_power(loads, vdd, frequency):
    """C V^2 f for each stage's switched capacitance, summed."""
    vdd, frequency = positive("vdd", vdd), positive("frequency", frequency)
    if not loads:
        raise AnalysisError("the driver chain has no stage")
    return sum(positive("stage load", c) for c in loads) * vdd**2 * frequency


def chain_loads(gate, taper, stages, self_load):
    """Switched capacitance of each stage of a tapered chain that drives `gate`.

    Stage k (last = 0) drives the input of stage k - 1, or the gate, and its own drain
    capacitance, taken as `self_load` times its input capacitance.
    """
    gate, taper = positive("gate", gate), positive("taper", taper)
    if not (isinstance(stages, int) and stages >= 1):
        raise AnalysisError(f"stages must be a whole number of at least 1, got {stages!r}")
    if not (math.isfinite(self_load) and self_load >= 0):
        raise AnalysisError(f"self_load must be finite and not negative, got {self_load}")
    loads = []
    drive = gate
    for _ in range(stages):
        own_input = drive / taper
        loads.append(drive + self_load * own_input)
        drive = own_input
    return loads


@dataclass(frozen=True)
class Efficiency:
    p_out: float
    p_in: float
    pdc_driver: float
    pdc_stage: float

    @property
    def drain_eff(self):
        """Output power over power-stage DC power (eq. 4.26)."""
        return self.p_out / self.pdc_stage

    @property
    def pae(self):
        """(P_OUT - P_IN) / (P_DRV + P_P), eqs. 1 and 2 of the inter-stage-capacitor paper."""
        return (self.p_out - self.p_in) / (self.pdc_driver + self.pdc_stage)


def efficiency(*, p_out, p_in, pdc_driver, pdc_stage):
    """Drain efficiency and PAE with the driver and power-stage DC powers kept apart."""
    for name, value in (("p_out", p_out), ("pdc_stage", pdc_stage)):
        positive(name, value)
    for name, value in (("p_in", p_in), ("pdc_driver", pdc_driver)):
        if not (math.isfinite(value) and value >= 0):
            raise AnalysisError(f"{name} must be finite and not negative, got {value}")
    return Efficiency(float(p_out), float(p_in), float(pdc_driver), float(pdc_stage))
