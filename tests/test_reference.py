# ============================================================================
# test_reference.py: beta-multiplier hand calculation
# ============================================================================

import math
import sys
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
import reference  # noqa: E402


def test_fit_passes_through_the_diode_points():
    corner = reference.CORNERS["tt"]
    vth, slope, specific = reference.fit_unit(corner)
    ut = reference.thermal_voltage(corner.temp)
    for current, measured in ((1e-6, corner.vgs_1ua), (5e-6, corner.vgs_5ua),
                              (20e-6, corner.vgs_20ua)):
        assert reference.vgs(current, vth, slope, specific, ut) == pytest.approx(measured, abs=1e-6)
    assert 1.0 < slope < 1.6


def test_weak_inversion_limit_is_n_ut_ln_k():
    ut = reference.thermal_voltage(27)
    drop = (reference.vgs(1e-12, 0.6, 1.3, 1e-6, ut)
            - reference.vgs(1e-12, 0.6, 1.3, 4e-6, ut))
    assert drop == pytest.approx(1.3 * ut * math.log(4), rel=1e-3)


def test_typical_current_known_answer():
    assert reference.corner_current_ua("tt") == pytest.approx(13.3, abs=0.1)


def test_skewed_hot_current_known_answer():
    assert reference.corner_current_ua("fs_hot") == pytest.approx(15.1, abs=0.1)


def test_every_locked_corner_has_constants():
    with open(ROOT / "signoff" / "wurfold.limits.toml", "rb") as handle:
        locked = {entry["name"] for entry in tomllib.load(handle)["corner"]}
    assert locked <= set(reference.CORNERS)


def test_current_falls_as_resistance_doubles():
    corner = reference.CORNERS["tt"]
    single = reference.reference_current(corner)
    double = reference.reference_current(corner, resistance=2 * corner.r_degen)
    assert double < 0.5 * single
    assert double > 0.15 * single


def test_larger_ratio_raises_current():
    corner = reference.CORNERS["tt"]
    assert reference.reference_current(corner, ratio=8) > reference.reference_current(corner)


def test_unit_ratio_has_no_running_solution():
    with pytest.raises(ValueError):
        reference.reference_current(reference.CORNERS["tt"], ratio=1)


def test_slow_cold_is_the_lowest_corner():
    currents = {name: reference.corner_current_ua(name) for name in reference.CORNERS}
    assert min(currents, key=currents.get) == "ss_cold"


def test_unknown_corner_fails():
    with pytest.raises(KeyError):
        reference.corner_current_ua("nokit")
