# ============================================================================
# reference.py: hand calculation of the bias reference current
# ============================================================================
"""Reference current of the bias cell's beta multiplier, per corner.

The unit nfet_01v8 (W = 1 um, L = 0.5 um) is described by the EKV
interpolation, Vgs = Vth + 2 n Ut ln(exp(sqrt(I / Is)) - 1), which holds
from weak to strong inversion. The multiplier sets I R = Vgs(I, Is) -
Vgs(I, K Is) with K = 4 unit devices on the degenerated side. The body
effect of the degenerated source is left out, so the result reads about
20% above the simulated current at every corner.
"""

import math
import sys
from dataclasses import dataclass

BOLTZMANN_OVER_CHARGE = 8.617333e-5   # V/K
K_RATIO = 4


# ----------------------------------------------------------------------------
# Device constants per corner
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Corner:
    temp: float          # C
    vgs_1ua: float       # V, unit diode at 1 uA
    vgs_5ua: float       # V, at 5 uA
    vgs_20ua: float      # V, at 20 uA
    r_degen: float       # ohm, res_high_po w = 1, l = 29.5


# Operating points of a diode-connected unit nfet_01v8 at 1, 5 and 20 uA and
# of the degeneration resistor alone, printed by ``make design
# BENCH=unit_diode CORNER=...`` (the corner's model header, res corner
# included) and typed in here.
CORNERS = {
    "tt":      Corner(27,  0.6638154, 0.7689294, 0.9264206, 9962.1),
    "ss_cold": Corner(-40, 0.7305825, 0.8237134, 0.9623878, 10904.2),
    "ss_hot":  Corner(85,  0.6566534, 0.7758788, 0.9573284, 11579.4),
    "ff_cold": Corner(-40, 0.6823243, 0.7718125, 0.9019020, 8354.3),
    "fs_hot":  Corner(85,  0.6718024, 0.7886918, 0.9638796, 10286.2),
}


# ----------------------------------------------------------------------------
# EKV unit device
# ----------------------------------------------------------------------------

def thermal_voltage(temp):
    return BOLTZMANN_OVER_CHARGE * (temp + 273.15)


def vgs(current, vth, slope, specific, ut):
    """Gate-source voltage of a device of specific current `specific`."""
    return vth + 2 * slope * ut * math.log(math.expm1(math.sqrt(current / specific)))


def _shape(current, specific):
    return math.log(math.expm1(math.sqrt(current / specific)))


def fit_unit(corner):
    """Fit (vth, n, Is) through the three diode points."""
    ut = thermal_voltage(corner.temp)
    points = ((1e-6, corner.vgs_1ua), (5e-6, corner.vgs_5ua), (20e-6, corner.vgs_20ua))

    def slope_ratio(specific):
        a, b, c = (_shape(i, specific) for i, _ in points)
        return (b - a) / (c - b)

    target = (points[1][1] - points[0][1]) / (points[2][1] - points[1][1])
    low, high = 1e-9, 1e-3
    for _ in range(200):
        middle = math.sqrt(low * high)
        if slope_ratio(middle) > target:
            high = middle
        else:
            low = middle
    specific = math.sqrt(low * high)
    slope = (points[2][1] - points[1][1]) / (
        2 * ut * (_shape(points[2][0], specific) - _shape(points[1][0], specific)))
    vth = points[1][1] - 2 * slope * ut * _shape(points[1][0], specific)
    return vth, slope, specific


# ----------------------------------------------------------------------------
# Beta multiplier
# ----------------------------------------------------------------------------

def reference_current(corner, ratio=K_RATIO, resistance=None):
    """Current in each branch, A."""
    vth, slope, specific = fit_unit(corner)
    ut = thermal_voltage(corner.temp)
    resistance = corner.r_degen if resistance is None else resistance

    def misfit(current):
        drop = vgs(current, vth, slope, specific, ut) - vgs(current, vth, slope, ratio * specific, ut)
        return drop - current * resistance

    low, high = 1e-9, 1e-3
    if misfit(low) <= 0:
        raise ValueError("no running solution: the degeneration drop never exceeds I R")
    for _ in range(200):
        middle = math.sqrt(low * high)
        if misfit(middle) > 0:
            low = middle
        else:
            high = middle
    return math.sqrt(low * high)


def corner_current_ua(name):
    if name not in CORNERS:
        raise KeyError(f"reference: no constants for corner {name}")
    return reference_current(CORNERS[name]) * 1e6


def main(argv=None):
    names = (argv or sys.argv[1:]) or list(CORNERS)
    for name in names:
        print(f"{name} = {corner_current_ua(name):.3f}")


if __name__ == "__main__":
    main()
