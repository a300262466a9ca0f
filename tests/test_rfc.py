# ============================================================================
# test_rfc.py: recycling relations against hand-worked values
# ============================================================================

import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))
import rfc  # noqa: E402

START = rfc.Ratios()


# ----------------------------------------------------------------------------
# Values worked by hand at p = 1, q = 2.5, m = n = 0.5, k = 2.25
# ----------------------------------------------------------------------------

def test_balancing_current():
    # (2.25 + 2.5 - 3.375) / 4.5
    assert rfc.balancing_current(START) == pytest.approx(1.375 / 4.5, rel=1e-12)
    assert rfc.bias_condition(START)


def test_total_current():
    # (4.5 + 4) / 2.25
    assert rfc.total_current(START) == pytest.approx(8.5 / 2.25, rel=1e-12)
    assert rfc.static_power(START, 1.8, 100e-6) == pytest.approx(1.8 * 100e-6 * 8.5 / 2.25)


def test_branch_currents_close_each_node():
    currents = rfc.branch_currents(START)
    assert currents["m3a"] + currents["m3b"] == pytest.approx(currents["m1a"])
    assert currents["m9a"] + currents["m9b"] == pytest.approx(currents["m3c"])
    # folding node: M1 and the cascode branch in, M3 and M3d out
    assert currents["m1"] + currents["m5"] == pytest.approx(currents["m3"] + currents["m3d"])


def test_slew_rates_leave_three_percent_imbalance():
    assert rfc.slewing_current(START) == pytest.approx(7.625 / 4.5, rel=1e-12)
    assert rfc.slew_negative(START) == pytest.approx(18.53125 / 4.5, rel=1e-12)
    assert rfc.slew_positive(START) == pytest.approx(2.5 * 7.625 / 4.5, rel=1e-12)
    assert rfc.slew_negative(START) == pytest.approx(4.12, abs=0.005)
    assert rfc.slew_positive(START) == pytest.approx(4.24, abs=0.005)
    imbalance = rfc.slew_positive(START) / rfc.slew_negative(START) - 1
    assert 0.025 < imbalance < 0.035


def test_negative_slew_is_balancing_plus_mirrored_current():
    expected = rfc.balancing_current(START) + START.k * rfc.slewing_current(START)
    assert rfc.slew_negative(START) == pytest.approx(expected, rel=1e-12)


def test_balance_root():
    # 1.5 k^2 - k - 5.875 = 0
    root = (1 + math.sqrt(1 + 4 * 1.5 * 5.875)) / 3
    assert rfc.balanced_k(START) == pytest.approx(root, rel=1e-12)
    assert rfc.balanced_k(START) == pytest.approx(2.34, abs=0.005)
    assert rfc.slew_imbalance(START) != pytest.approx(0, abs=1e-3)

    balanced = rfc.Ratios(k=root)
    assert rfc.slew_imbalance(balanced) == pytest.approx(0, abs=1e-12)
    assert rfc.slew_negative(balanced) == pytest.approx(rfc.slew_positive(balanced), rel=1e-12)
    total = rfc.slew_negative(balanced) + rfc.slew_positive(balanced)
    assert rfc.slew_differential(balanced) == pytest.approx(total, rel=1e-12)


def test_transconductance_ratio():
    # (0.25 + 1.125 + 2.5) / 0.25
    assert rfc.gm_ratio(START) == pytest.approx(15.5, rel=1e-12)
    assert rfc.gm_ratio(rfc.Ratios(k=0, p=0, m=0, n=0)) == pytest.approx(1)


def test_device_relation_matches_ratio_form():
    gm1 = 1e-3
    currents = rfc.branch_currents(START)
    # gm in proportion to current in each mirror, input devices at gm1
    scale = {"m3a": 1, "m3b": START.m, "m3": START.k, "m3c": START.p, "m9a": 1, "m9b": START.n, "m9": START.q}
    gm = {name: 2e-3 * scale[name] for name in scale}
    gm["m1"] = gm["m1a"] = gm1
    assert rfc.gm_from_devices(gm) == pytest.approx(15.5 * gm1, rel=1e-12)
    assert currents["m9"] / currents["m9a"] == pytest.approx(START.q)


def test_device_relation_orders():
    base = {"m1": 1e-3, "m1a": 1e-3, "m3": 4e-3, "m3a": 2e-3, "m3b": 1e-3, "m3c": 2e-3, "m9": 5e-3, "m9a": 2e-3, "m9b": 1e-3}
    swapped = dict(base, m3a=1e-3, m3b=2e-3)
    with pytest.raises(ValueError):
        rfc.gm_from_devices(swapped)
    with pytest.raises(KeyError):
        rfc.gm_from_devices({name: value for name, value in base.items() if name != "m9"})


def test_deep_triode_resistances():
    r1, r2 = rfc.deep_triode(START, 1e-3, 0.5e-3)
    assert r1 == pytest.approx(2000)
    assert r2 == pytest.approx(4000)
    assert rfc.zero_condition(START)
    with pytest.raises(ValueError):
        rfc.deep_triode(START, 0, 1e-3)


def test_unity_gain_frequency():
    assert rfc.unity_gain_frequency(2 * math.pi * 1e-3, 1e-12) == pytest.approx(1e9)


# ----------------------------------------------------------------------------
# Refused ratios
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("name", ["m", "n"])
@pytest.mark.parametrize("value", [1.0, 1.5])
def test_feedback_ratio_at_or_above_one_is_refused(name, value):
    with pytest.raises(ValueError, match=f"ratio {name} .*below 1"):
        rfc.Ratios(**{name: value})


@pytest.mark.parametrize("value", [-0.1, float("nan"), "2"])
def test_garbled_ratio_is_refused(value):
    with pytest.raises(ValueError):
        rfc.Ratios(k=value)


def test_ratio_just_below_one_is_accepted():
    assert rfc.gm_ratio(rfc.Ratios(m=0.99)) > rfc.gm_ratio(START)


# ----------------------------------------------------------------------------
# Drawn ratios, worked by hand
# ----------------------------------------------------------------------------

def test_drawn_ratios_by_hand():
    drawn = rfc.Ratios(**rfc.DESIGN)
    # (m + 1)(n + 1) = 1.5625
    assert rfc.balancing_current(drawn) == pytest.approx(1.25 / 3.125, rel=1e-12)
    assert rfc.total_current(drawn) == pytest.approx(6.875 / 1.5625, rel=1e-12)
    assert rfc.gm_ratio(drawn) == pytest.approx(4.75 / 0.5625, rel=1e-12)
    # both slew rates are 4 Ia / CL, so relation (10) holds
    assert rfc.slew_negative(drawn) == pytest.approx(4.0, rel=1e-12)
    assert rfc.slew_positive(drawn) == pytest.approx(4.0, rel=1e-12)
    assert rfc.slew_imbalance(drawn) == pytest.approx(0.0, abs=1e-12)
    assert rfc.balanced_k(drawn) == pytest.approx(2.25, rel=1e-9)
