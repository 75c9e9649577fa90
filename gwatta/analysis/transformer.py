# Transformer relations

import math
from dataclasses import dataclass

from gwatta.analysis.closed_form import AnalysisError, positive

# Equations are those of High Efficiency Switching CMOS Power Amplifiers for Wireless
# Communications, section 4.2 (eqs. 4.15 to 4.18, 4.22 to 4.25 and 4.27 to 4.33).


@dataclass(frozen=True)
class Transformer:
    """Lumped 1:n transformer with a resistive load; the primary is centre-tapped.

    k_half is the coupling between the two halves of the primary. The end-to-end
    primary and its coupling to the secondary do not depend on it.
    """

    frequency: float = 1.8e9
    l_primary: float = 3e-9
    l_secondary: float = 12e-9
    k: float = 0.75
    q_primary: float = 10.0
    q_secondary: float = 10.0
    r_load: float = 50.0
    k_half: float = 0.0

    def __post_init__(self):
        for name in ("frequency", "l_primary", "l_secondary", "q_primary", "q_secondary", "r_load"):
            positive(name, getattr(self, name))
        if not (math.isfinite(self.k) and 0 < self.k < 1):
            raise AnalysisError(f"coupling k must lie strictly between 0 and 1, got {self.k}")
        if not (math.isfinite(self.k_half) and -1 < self.k_half < 1):
            raise AnalysisError(f"k_half must lie strictly between -1 and 1, got {self.k_half}")

    @property
    def omega(self):
        return 2 * math.pi * self.frequency

    @property
    def n(self):
        return math.sqrt(self.l_secondary / self.l_primary)

    @property
    def r_primary(self):
        return self.omega * self.l_primary / self.q_primary

    @property
    def r_secondary(self):
        return self.omega * self.l_secondary / self.q_secondary

    @property
    def mutual(self):
        return self.k * math.sqrt(self.l_primary * self.l_secondary)

    @property
    def l_half(self):
        return self.l_primary / (2 * (1 + self.k_half))

    @property
    def k_half_secondary(self):
        return 0.5 * self.mutual / math.sqrt(self.l_half * self.l_secondary)

    def secondary_reactance(self, fraction):
        """Series reactance of a secondary capacitor that tunes out `fraction` of omega L_T2."""
        if fraction is None or fraction == 0:
            return 0.0
        if not (math.isfinite(fraction) and fraction > 0):
            raise AnalysisError(f"secondary tuning fraction must be above zero, got {fraction}")
        return -fraction * self.omega * self.l_secondary

    def z_in(self, x_secondary=0.0):
        """End-to-end input impedance with a series reactance in the secondary."""
        secondary = complex(self.r_secondary + self.r_load, self.omega * self.l_secondary + x_secondary)
        return complex(self.r_primary, self.omega * self.l_primary) + (self.omega * self.mutual) ** 2 / secondary

    def z_half(self, x_secondary=0.0):
        """Differential input impedance per half, to the primary centre."""
        return self.z_in(x_secondary) / 2

    def losses(self, x_secondary=0.0):
        """Loss in R_T1 and R_T2 and load power over input power (eqs. 4.22 to 4.24, general form)."""
        secondary = complex(self.r_secondary + self.r_load, self.omega * self.l_secondary + x_secondary)
        ratio = abs(self.omega * self.mutual / secondary) ** 2
        total = self.z_in(x_secondary).real
        return {"primary": self.r_primary / total, "secondary": ratio * self.r_secondary / total,
                "load": ratio * self.r_load / total}

    def efficiency(self, x_secondary=0.0):
        """Eq. 4.25: load power over the power into the transformer."""
        return self.losses(x_secondary)["load"]

    # thesis forms, which take L_T2 = n^2 L_T1
    def thesis_current_ratio(self):
        """Eq. 4.15: I_T2 / I_T1, where I_T2 / n is the secondary current."""
        w, n, l1 = self.omega, self.n, self.l_primary
        return 1j * w * n * n * self.k * l1 / complex(self.r_secondary + self.r_load, w * n * n * l1)

    def thesis_z_in(self):
        """Eqs. 4.17 and 4.18."""
        w, n, k, l1 = self.omega, self.n, self.k, self.l_primary
        load = self.r_secondary + self.r_load
        denominator = load**2 + (w * n * n * l1) ** 2
        r = self.r_primary + w**2 * n**2 * k**2 * l1**2 * load / denominator
        x = (w * l1 * load**2 + w**3 * n**4 * (1 - k * k) * l1**3) / denominator
        return complex(r, x)

    def thesis_efficiency(self):
        """Eqs. 4.22 to 4.25."""
        w, n, k, l1 = self.omega, self.n, self.k, self.l_primary
        load = self.r_secondary + self.r_load
        share = (w * n * n * k * l1) ** 2 / (load**2 + (w * n * n * l1) ** 2)
        p_load = share * self.r_load / n**2
        p_secondary = share * self.r_secondary / n**2
        return p_load / (self.r_primary + p_secondary + p_load)

    # tuned maximum, eqs. 4.27 to 4.33
    def resonant_capacitance(self):
        """Eq. 4.27: C_S that resonates with L_T2."""
        return 1 / (self.omega**2 * self.l_secondary)

    def optimum_primary(self):
        """Eq. 4.28: the L_T1 of the highest efficiency, with Q_T1 and Q_T2 held."""
        root = math.sqrt(1 / self.q_secondary**2 + self.q_primary / self.q_secondary * self.k**2)
        return self.r_load / (self.n**2 * root) / self.omega

    def maximum_efficiency(self):
        """Eq. 4.29."""
        x = self.q_primary * self.q_secondary * self.k**2
        return 1 / (1 + 2 * math.sqrt((1 + 1 / x) / x) + 2 / x)

    def tuned_losses(self, r_ds, r_l, switch_loss=3.138, feed_loss=3.365):
        """Eqs. 4.30 to 4.33: losses over load power at the tuned maximum."""
        q1, q2, k, n = self.q_primary, self.q_secondary, self.k, self.n
        root = math.sqrt(1 + q1 * q2 * k * k)
        shape = n * n * (1 + root) ** 2 / (k * k * q2 * q2)
        return {"switch": switch_loss * r_ds / self.r_load * shape, "feed": feed_loss * r_l / self.r_load * shape,
                "primary": (1 + root) ** 2 / (k * k * q1 * q2 * root), "secondary": 1 / root}
