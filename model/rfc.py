# ============================================================================
# rfc.py: recycling folded-cascode relations over the mirror ratios
# ============================================================================
"""Relations of the improved recycling folded-cascode OTA.

The numbering follows section 2 of "A fully-differential improved recycling
folded-cascode amplifier for fast-settling switched-capacitor applications"
(M. Yavari and M. Mohtashamnia, 2024). Currents are in units of Ia, the
drain current of the tail split, so that the tail carries 2 Ia and each of
M1, M1a, M2 and M2a carries Ia / 2 at rest. Slew rates are in Ia / CL.
"""

import math
from dataclasses import dataclass

START = dict(k=2.25, m=0.5, n=0.5, p=1.0, q=2.5)

# Ratios drawn in cells/ota_core.spice. The cross-coupled devices are one
# finger against four, so each mirror's diode node keeps 3/4 of its gm and
# its pole pair sits far enough above the crossover once the input quad runs
# at gm/ID 12, and Gm / gm1 falls from 15.5 to 8.44.
DESIGN = dict(k=2.25, m=0.25, n=0.25, p=1.0, q=2.5)


# ----------------------------------------------------------------------------
# Mirror ratios
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Ratios:
    k: float = START["k"]
    m: float = START["m"]
    n: float = START["n"]
    p: float = START["p"]
    q: float = START["q"]

    def __post_init__(self):
        for name in ("k", "m", "n", "p", "q"):
            value = getattr(self, name)
            if not isinstance(value, (int, float)) or math.isnan(value) or math.isinf(value):
                raise ValueError(f"ratio {name} must be a finite number, not {value!r}")
            if value < 0:
                raise ValueError(f"ratio {name} must not be negative, not {value}")
        # Cross-coupled feedback at or above the diode's own gm makes the
        # mirror a latch: the diode node then has no positive resistance.
        for name in ("m", "n"):
            if getattr(self, name) >= 1:
                raise ValueError(f"ratio {name} = {getattr(self, name)} latches the mirror; it must stay below 1")

    @property
    def mn(self):
        return (self.m + 1) * (self.n + 1)


# ----------------------------------------------------------------------------
# DC bias, relations (2) to (5)
# ----------------------------------------------------------------------------

def balancing_current(r):
    """I(M3d) = I(M4d), relation (2)."""
    return ((r.n + 1) * (r.m + 1) + r.p * r.q - r.k * (r.n + 1)) / (2 * r.mn)


def bias_condition(r):
    """Relation (3): the balancing sources carry a positive current."""
    return r.mn + r.p * r.q > r.k * (r.n + 1)


def total_current(r):
    """Relation (4): OTA current without the bias, in Ia."""
    return (2 * r.mn + r.p * (1 + r.q + r.n)) / r.mn


def static_power(r, vdd, ia):
    """Relation (5), in watts for vdd in volts and ia in amperes."""
    return vdd * ia * total_current(r)


def branch_currents(r):
    """Drain currents at rest, in Ia, of one side."""
    diode = 1 / (2 * (r.m + 1))
    upper = r.p * diode / (r.n + 1)
    return {
        "m1": 0.5, "m1a": 0.5, "m11": 2.0,
        "m3a": diode, "m3b": r.m * diode, "m3": r.k * diode, "m3c": r.p * diode,
        "m9a": upper, "m9b": r.n * upper, "m9": r.q * upper,
        "m3d": balancing_current(r), "m5": r.q * upper,
    }


# ----------------------------------------------------------------------------
# Slew rate, relations (6) to (11)
# ----------------------------------------------------------------------------

def slewing_current(r):
    """I(M2a) while the whole tail flows through M2 and M2a, relation (7)."""
    return (3 * r.mn - r.p * r.q + r.k * (r.n + 1)) / (2 * r.mn)


def slew_negative(r):
    """Relation (8), in Ia / CL."""
    return ((r.k ** 2 + r.k * (3 * r.m + 2) + (r.m + 1)) * (r.n + 1) - r.p * r.q * (r.k - 1)) / (2 * r.mn)


def slew_positive(r):
    """Relation (9), in Ia / CL."""
    return r.p * r.q * slewing_current(r)


def slew_imbalance(r):
    """Left side of relation (10); zero where the two slew rates balance."""
    return (r.k ** 2 * (r.n + 1)
            + r.k * ((r.n + 1) * (3 * r.m + 2 - r.p * r.q) - r.p * r.q)
            + (r.n + 1) * (r.m + 1)
            + r.p * r.q * (1 - 3 * (r.n + 1) * (r.m + 1) + r.p * r.q))


def balanced_k(r):
    """The positive root k of relation (10), other ratios held."""
    a = r.n + 1
    b = (r.n + 1) * (3 * r.m + 2 - r.p * r.q) - r.p * r.q
    c = (r.n + 1) * (r.m + 1) + r.p * r.q * (1 - 3 * (r.n + 1) * (r.m + 1) + r.p * r.q)
    discriminant = b * b - 4 * a * c
    if discriminant < 0:
        raise ValueError("relation (10) has no real root for these ratios")
    root = (-b + math.sqrt(discriminant)) / (2 * a)
    if root <= 0:
        raise ValueError("relation (10) has no positive root for these ratios")
    return root


def slew_differential(r):
    """Relation (11), in Ia / CL; it equals SR+ + SR- only where (10) holds."""
    return 2 * r.p * r.q * slewing_current(r)


# ----------------------------------------------------------------------------
# Transconductance, relations (12) to (16)
# ----------------------------------------------------------------------------

def gm_ratio(r):
    """Gm / gm1 by current ratios, relation (13)."""
    one_m, one_n = 1 - r.m, 1 - r.n
    return (one_m * one_n + r.k * one_n + r.p * r.q) / (one_m * one_n)


def gm_from_devices(gm):
    """Gm from each device's small-signal gm, relation (12).

    gm holds m1, m1a, m3, m3a, m3b, m3c, m9, m9a and m9b in siemens.
    """
    needed = ("m1", "m1a", "m3", "m3a", "m3b", "m3c", "m9", "m9a", "m9b")
    missing = [name for name in needed if name not in gm]
    if missing:
        raise KeyError(f"gm of {', '.join(missing)} missing")
    lower = gm["m3a"] - gm["m3b"]
    upper = gm["m9a"] - gm["m9b"]
    if lower <= 0 or upper <= 0:
        raise ValueError("a mirror's diode node has no positive conductance (cross-coupled gm too large)")
    return gm["m1"] + gm["m1a"] / lower * (gm["m3"] + gm["m3c"] / upper * gm["m9"])


def deep_triode(r, gm3a, gm9a):
    """R1 and R2 of relation (16), in ohms, for the corner's gm3a and gm9a."""
    if gm3a <= 0 or gm9a <= 0:
        raise ValueError("gm3a and gm9a must be positive")
    return 1 / (gm3a * (1 - r.m)), 1 / (gm9a * (1 - r.n))


def zero_condition(r):
    """Conditions of relation (16): k + p > 1 + m and q > 1 + n."""
    return r.k + r.p > 1 + r.m and r.q > 1 + r.n


def unity_gain_frequency(gm, load):
    """Relation (15): Gm / CL in hertz, for Gm in siemens and CL in farads."""
    return gm / (2 * math.pi * load)


# ----------------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------------

def summary(r=Ratios()):
    rows = [
        ("I(M3d) / Ia", balancing_current(r)),
        ("I_total / Ia", total_current(r)),
        ("SR- CL / Ia", slew_negative(r)),
        ("SR+ CL / Ia", slew_positive(r)),
        ("SRdiff CL / Ia", slew_differential(r)),
        ("k for balanced slew", balanced_k(r)),
        ("Gm / gm1", gm_ratio(r)),
    ]
    return "\n".join(f"{name:<22} {value:9.4f}" for name, value in rows)


if __name__ == "__main__":
    print("start ratios")
    print(summary())
    print("drawn ratios")
    print(summary(Ratios(**DESIGN)))
