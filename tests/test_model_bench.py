# ============================================================================
# test_model_bench.py: model testbench measurements and the model itself
# ============================================================================

import math
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "benches"))

import model_bench   # noqa: E402
import stage_post    # noqa: E402
from model_bench import ModelError   # noqa: E402

CASES = ROOT / "tests" / "cases"


# ----------------------------------------------------------------------------
# Slew
# ----------------------------------------------------------------------------

def ramp_wave(rate, start=1e-9, level=0.8, step=0.4, kick=0.0):
    """A step of one output at a constant rate, with an optional kick against it first."""
    times, values = [], []
    direction = 1 if step > 0 else -1
    for index in range(4001):
        time = index * 10e-12
        if time < start:
            value = level
        elif time < start + 0.5e-9:
            value = level - direction * kick
        else:
            value = min(level + rate * (time - start - 0.5e-9) * direction, level + step) if step > 0 \
                else max(level + rate * (time - start - 0.5e-9) * direction, level + step)
        times.append(time)
        values.append(value)
    return times, values


def test_slew_rate_of_a_known_ramp():
    times, values = ramp_wave(100e6)
    assert model_bench.slew_rate(times, values, 0.5e-9, 39e-9) == pytest.approx(100e6, rel=0.01)


def test_slew_rate_of_a_falling_ramp_ignores_an_opposite_kick():
    times, values = ramp_wave(50e6, step=-0.4, kick=0.1)
    assert model_bench.slew_rate(times, values, 0.5e-9, 39e-9) == pytest.approx(50e6, rel=0.01)


def test_slew_rates_take_each_output_and_direction():
    # conversion 0 steps up at 120 V/us on voutp and down at 60 V/us on
    # voutn; conversion 1 the other way
    period, step = 100e-9, 0.05e-9
    times = [index * step for index in range(4000)]

    def side(rate, sign, conversion):
        start = conversion * period + 49.75e-9
        return [0.9 + sign * min(rate * max(time - start, 0.0), 0.4) for time in times]

    up_p, down_n = side(120e6, 1, 0), side(60e6, -1, 0)
    down_p, up_n = side(60e6, -1, 1), side(120e6, 1, 1)
    first = [time < period for time in times]
    wave = {"time": times,
            "v(voutp)": [a if f else b for a, b, f in zip(up_p, down_p, first)],
            "v(voutn)": [a if f else b for a, b, f in zip(down_n, up_n, first)]}
    # a conversion before the record makes conversion 0 a reversal too
    rows = [{"conversion": -1, "expected": -0.8}, {"conversion": 0, "expected": 0.8},
            {"conversion": 1, "expected": -0.8}]
    rates = model_bench.slew_rates(wave, rows, period)
    assert rates["p_rise"] == pytest.approx(120e6, rel=0.01)
    assert rates["n_fall"] == pytest.approx(60e6, rel=0.01)
    assert rates["p_fall"] == pytest.approx(60e6, rel=0.01)
    assert rates["n_rise"] == pytest.approx(120e6, rel=0.01)


def test_slew_rates_refuse_a_record_without_both_reversals():
    rows = [{"conversion": 0, "expected": 0.0}, {"conversion": 1, "expected": 0.8}]
    with pytest.raises(ModelError, match="reversal"):
        model_bench.slew_rates({"time": [0.0, 1.0]}, rows, 100e-9)


def test_slew_rate_refuses_a_small_step():
    times, values = ramp_wave(100e6, step=0.05)
    with pytest.raises(ModelError):
        model_bench.slew_rate(times, values, 0.5e-9, 39e-9)


# ----------------------------------------------------------------------------
# Slow tail
# ----------------------------------------------------------------------------

def tail_window(size_at_45, tau):
    times = [35e-9 + index * 0.1e-9 for index in range(201)]
    return times, [size_at_45 * math.exp(-(time - 45e-9) / tau) for time in times]


def test_tail_fit_recovers_size_and_time_constant():
    for size in (0.55e-3, -0.2e-3):
        at, tau = model_bench.tail_fit(*tail_window(size, 9e-9))
        assert at == pytest.approx(size, rel=1e-6)
        assert tau == pytest.approx(9e-9, rel=1e-6)


def test_tail_fit_below_its_floor_is_no_tail():
    assert model_bench.tail_fit(*tail_window(5e-6, 9e-9)) == (0.0, None)


def test_tail_fit_refuses_a_sign_change_or_growth():
    times, values = tail_window(0.3e-3, 9e-9)
    with pytest.raises(ModelError, match="sign"):
        model_bench.tail_fit(times, [value - 0.2e-3 for value in values])
    with pytest.raises(ModelError, match="grows"):
        model_bench.tail_fit(times, list(reversed(values)))


def ringing_tail(peak, tau):
    # crosses zero at 38 ns, peaks at 40 ns, then decays with tau
    times = [index * 0.1e-9 for index in range(1001)]
    values = [peak * (time - 38e-9) / 2e-9 if time < 40e-9
              else peak * math.exp(-(time - 40e-9) / tau) for time in times]
    return times, values


def test_tail_span_starts_after_the_last_swing():
    for peak in (0.12e-3, -0.12e-3):
        times, values = ringing_tail(peak, 12e-9)
        start, end = model_bench.tail_span(times, values)
        assert start == pytest.approx(40e-9, abs=0.15e-9)
        assert end - start == pytest.approx(20e-9)
        window = [(time, value) for time, value in zip(times, values) if start <= time <= end]
        at, tau = model_bench.tail_fit(*zip(*window))
        assert at == pytest.approx(peak * math.exp(-5 / 12), rel=1e-3)
        assert tau == pytest.approx(12e-9, rel=1e-3)
    # the fixed window would have straddled the zero crossing
    fixed = [(time, value) for time, value in zip(times, values) if 35e-9 <= time <= 55e-9]
    with pytest.raises(ModelError, match="sign"):
        model_bench.tail_fit(*zip(*fixed))


def test_tail_span_keeps_its_window_without_a_ring_or_a_tail():
    times = [index * 0.1e-9 for index in range(1001)]
    plain = [0.3e-3 * math.exp(-(time - 45e-9) / 9e-9) for time in times]
    assert model_bench.tail_span(times, plain) == pytest.approx((35e-9, 55e-9))
    small = [2e-6 * math.sin(time / 3e-9) for time in times]
    assert model_bench.tail_span(times, small) == pytest.approx((35e-9, 55e-9))


def test_tail_span_refuses_a_short_waveform_and_a_ring_in_its_span():
    times, values = ringing_tail(0.12e-3, 12e-9)
    with pytest.raises(ModelError):
        model_bench.tail_span(times[:500], values[:500])
    with pytest.raises(ModelError):
        model_bench.tail_span(times[300:], values[300:])
    ringing = [value * math.cos((time - 40e-9) / 2e-9) if time >= 40e-9 else value
               for time, value in zip(times, values)]
    start, end = model_bench.tail_span(times, ringing)
    window = [(time, value) for time, value in zip(times, ringing) if start <= time <= end]
    with pytest.raises(ModelError, match="sign"):
        model_bench.tail_fit(*zip(*window))


def test_tails_scale_by_the_square_of_the_step_and_lag_positive():
    # a rising reversal (conversion 1) 0.4 mV below its static level at
    # 45 ns, a falling one (conversion 2) 0.3 mV above it
    period = 250e-9
    times, held = [], []
    levels = {0: -0.8, 1: 0.8, 2: -0.8}
    excess = {1: -0.4e-3, 2: 0.3e-3}
    for conversion, level in levels.items():
        for index in range(2500):
            time = conversion * period + index * 0.1e-9
            since = time - conversion * period - 49.5e-9
            extra = excess.get(conversion, 0.0) * math.exp(-(since - 45e-9) / 8e-9) if since > 0 else 0.0
            times.append(time)
            held.append(level + extra)
    rows = [{"conversion": conversion, "expected": level, "held": level}
            for conversion, level in levels.items()]
    found = model_bench.tails({"time": times, "held": held}, rows, period)
    assert found["up"][0] == pytest.approx(0.4e-3 / 1.6 ** 2, rel=1e-3)
    assert found["down"][0] == pytest.approx(0.3e-3 / 1.6 ** 2, rel=1e-3)
    assert found["up"][1] == pytest.approx(8e-9, rel=1e-3)


# ----------------------------------------------------------------------------
# Settling gap
# ----------------------------------------------------------------------------

def conversion(index, vin, code, held, low=None, high=None):
    low = held if low is None else low
    high = held if high is None else high
    return stage_post.Conversion(index, vin, code, held, low, high, held, 0.8, 0.8, 0.8, 0.8)


def modelled(code, held, low=None, high=None):
    return {"code": code, "held": held, "held_min": held if low is None else low,
            "held_max": held if high is None else high}


def stage_sequence(errors):
    """Conversions 0 and 1 at zero, then full-scale residues with the given errors."""
    stage = [conversion(0, 0.0, 0, 0.0), conversion(1, 0.0, 0, 0.0)]
    for offset, error in enumerate(errors):
        sign = 1 if offset % 2 == 0 else -1
        stage.append(conversion(2 + offset, 0.8 * sign, sign, 0.8 * sign + error))
    return stage


def test_settle_gap_is_the_largest_signed_difference():
    stage = stage_sequence([-0.9e-3, 0.9e-3])
    model = [modelled(0, 0.0), modelled(0, 0.0), modelled(1, 0.8 - 0.6e-3), modelled(-1, -0.8 + 0.5e-3)]
    pairs, gap = model_bench.settle_gap(stage, model)
    assert [index for index, *_ in pairs] == [2, 3]
    assert gap == pytest.approx(0.4e-3, abs=1e-9)


def test_settle_gap_catches_an_error_of_the_wrong_sign():
    stage = stage_sequence([-0.5e-3])
    model = [modelled(0, 0.0), modelled(0, 0.0), modelled(1, 0.8 + 0.5e-3)]
    _, gap = model_bench.settle_gap(stage, model)
    assert gap == pytest.approx(1.0e-3, abs=1e-9)


def test_settle_gap_takes_the_window_extreme_in_either_order():
    for low, high, worst in ((0.8 - 1.2e-3, 0.8, -1.2e-3), (0.8, 0.8 + 1.2e-3, 1.2e-3)):
        stage = [conversion(0, 0.0, 0, 0.0), conversion(1, 0.0, 0, 0.0),
                 conversion(2, 0.8, 1, 0.8, low, high)]
        model = [modelled(0, 0.0), modelled(0, 0.0), modelled(1, 0.8)]
        pairs, gap = model_bench.settle_gap(stage, model)
        assert pairs[0][1] == pytest.approx(worst)
        assert gap == pytest.approx(1.2e-3)


def test_settle_gap_refuses_a_code_that_differs():
    stage = stage_sequence([0.0])
    model = [modelled(0, 0.0), modelled(0, 0.0), modelled(0, 0.8)]
    with pytest.raises(ModelError):
        model_bench.settle_gap(stage, model)


# ----------------------------------------------------------------------------
# Transfer linearity
# ----------------------------------------------------------------------------

def ideal_ramp(vref=0.8, error=lambda vin, code: 0.0):
    rows = []
    for vin, _ in model_bench.ramp_inputs(vref):
        code = 1 if vin > 0.2 else -1 if vin < -0.2 else 0
        rows.append({"vin": vin, "code": code, "held": 2 * vin - code * vref + error(vin, code)})
    return rows


def test_inl_of_an_ideal_stage_is_zero():
    assert model_bench.transfer_inl(ideal_ramp(), 0.8) == pytest.approx(0.0, abs=1e-9)


def test_inl_of_a_code_offset_is_known():
    # a residue offset of 1.6 mV in code +1 alone moves the rebuilt input by
    # 0.8 mV there; the best line takes part of it out
    rows = ideal_ramp(error=lambda vin, code: 1.6e-3 if code == 1 else 0.0)
    inl = model_bench.transfer_inl(rows, 0.8)
    assert 0.02 < inl < 0.05


def test_inl_of_a_gain_error_alone_is_zero():
    rows = ideal_ramp(error=lambda vin, code: 0.0)
    for row in rows:
        row["held"] *= 1.0
    assert model_bench.transfer_inl(rows, 0.8) < 1e-9


def test_inl_refuses_a_flat_ramp():
    with pytest.raises(ModelError):
        model_bench.transfer_inl([{"vin": 0.1, "code": 0, "held": 0.2}] * 3, 0.8)


# ----------------------------------------------------------------------------
# Readers
# ----------------------------------------------------------------------------

def test_static_samples_give_each_code():
    rows = model_bench.read_static(CASES / "static_samples.txt")
    found = model_bench.code_errors(rows)
    assert found[1] == (pytest.approx(0.8), pytest.approx(-0.9e-3, abs=1e-9))  # held, not held_edge
    assert found[-1][1] == pytest.approx(0.95e-3, abs=1e-9)
    assert found[0][1] == pytest.approx(-0.2e-3, abs=1e-9)


def test_static_run_still_moving_fails(tmp_path):
    # conversion 2 of the case carries a 25 uV step at the load's edge, which
    # is no drift; 30 uV over the 100 ns before the edge is, in either sense
    for before in ("0.7990450", "0.7991050"):
        text = (CASES / "static_samples.txt").read_text().replace(
            "0.7990750 0.7990750", "0.7990750 " + before)
        path = tmp_path / "static_samples.txt"
        path.write_text(text)
        with pytest.raises(ModelError, match="still moves 30.0 uV"):
            model_bench.code_errors(model_bench.read_static(path))


def test_static_samples_missing_or_garbled_fail(tmp_path):
    with pytest.raises(ModelError):
        model_bench.read_static(tmp_path / "none.txt")
    lines = (CASES / "static_samples.txt").read_text().splitlines()
    path = tmp_path / "static_samples.txt"
    path.write_text("\n".join(lines[:3] + [lines[3].replace("0.8", "x", 1)] + lines[4:]))
    with pytest.raises(ModelError):
        model_bench.read_static(path)
    path.write_text("\n".join(lines[:-1]))
    with pytest.raises(ModelError, match="lacks code"):
        model_bench.code_errors(model_bench.read_static(path))


def test_model_outputs_missing_short_or_garbled_fail(tmp_path):
    path = tmp_path / "outputs.txt"
    with pytest.raises(ModelError):
        model_bench.read_model_outputs(path, 1)
    header = "conversion vin h l held held_min held_max\n"
    path.write_text(header + "0 0.8 1 1 0.799 0.798 0.799\n")
    assert model_bench.read_model_outputs(path, 1)[0]["code"] == 1
    with pytest.raises(ModelError):
        model_bench.read_model_outputs(path, 2)
    path.write_text(header + "0 0.8 1 1 0.799 0.800 0.799\n")
    with pytest.raises(ModelError):
        model_bench.read_model_outputs(path, 1)
    path.write_text(header + "0 0.8 1 1 nan 0.798 0.799\n")
    with pytest.raises(ModelError):
        model_bench.read_model_outputs(path, 1)


def complex_table(path, name, frequencies, values):
    lines = [f"frequency {name} {name}"]
    lines += [f"{f:.10e} {v.real:.10e} {v.imag:.10e}" for f, v in zip(frequencies, values)]
    path.write_text("\n".join(lines) + "\n")


def test_feedback_factor_is_taken_above_the_fixture_corner(tmp_path):
    # Loop gain of 0.5 A at 10 Hz (the fixture's resistors) and 0.43 A at
    # 10 kHz; equal voltage and current ratios of 2 T + 1 give T.
    frequencies = [10.0, 1e3, 10e3]
    gain = [10000.0, 10000.0, 9800.0]
    loop = [0.5 * gain[0], 0.45 * gain[1], 0.43 * gain[2]]
    (tmp_path / "loop").mkdir()
    (tmp_path / "gain").mkdir()
    complex_table(tmp_path / "loop/loop_amplify_tv_diff.txt", "tv_diff", frequencies,
                  [complex(2 * value + 1) for value in loop])
    complex_table(tmp_path / "loop/loop_amplify_ti_diff.txt", "ti_diff", frequencies,
                  [complex(2 * value + 1) for value in loop])
    complex_table(tmp_path / "gain/gain_mid.txt", "a", frequencies, [complex(value) for value in gain])
    beta = model_bench.feedback_factor(tmp_path / "loop", tmp_path / "gain")
    assert beta == pytest.approx(0.43, rel=1e-6)
    (tmp_path / "gain/gain_mid.txt").unlink()
    with pytest.raises(ModelError):
        model_bench.feedback_factor(tmp_path / "loop", tmp_path / "gain")


def test_figures_are_read_and_garbled_ones_fail():
    assert model_bench.read_figures("x\nhi_mv = 192.5\n") == {"hi_mv": 192.5}
    with pytest.raises(ModelError):
        model_bench.read_figures("hi_mv = fast\n")


def test_deck_drops_listed_cells_and_keeps_the_rest(tmp_path):
    text = model_bench.compose_deck(ROOT / "benches/stage.sp", tmp_path / "h.spice",
                                    tmp_path / "n.spice", {"sampler", "ota_core"})
    includes = [line for line in text.splitlines() if line.startswith(".include")]
    assert includes[:2] == [f'.include "{tmp_path / "h.spice"}"', f'.include "{tmp_path / "n.spice"}"']
    assert f'.include "{ROOT / "cells/wurfold_stage.spice"}"' in includes
    assert f'.include "{ROOT / "benches/stage_fixture.spice"}"' in includes
    assert not any("sampler.spice" in line for line in includes)
    assert text.splitlines()[0].startswith("wurfold stage")


def test_deck_with_a_missing_include_fails(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text("title\n.include nothing_here.spice\n.end\n")
    with pytest.raises(ModelError):
        model_bench.compose_deck(deck, tmp_path / "h", tmp_path / "n", set())


# ----------------------------------------------------------------------------
# The model in Verilator
# ----------------------------------------------------------------------------

def run_model(tmp_path, parameters, inputs):
    if not shutil.which("verilator"):
        pytest.fail("verilator is not on the path")
    binary = model_bench.compile_model(tmp_path, parameters)
    return model_bench.run_model(binary, inputs, tmp_path, "case")


def test_model_static_error_follows_the_gain_and_slew_follows_its_direction(tmp_path):
    # Mid-scale gain 1000 alone with beta 0.5: 2 mV of error per volt of
    # residue (1/(A beta)); the rising slew is cut to 10 V/us a side, so a
    # positive full-scale residue is far from settled after 45 ns while a
    # negative one settles.
    # The code errors are those that finite gain alone gives, so no code
    # carries an offset.
    gain_only = 0.8 / 1.002 - 0.8
    parameters = {"GAIN_MID": 1000.0, "GAIN_PLUS": 1000.0, "GAIN_MINUS": 1000.0, "BETA": 0.5,
                  "STATIC_ERROR_PLUS": gain_only, "STATIC_ERROR_MINUS": -gain_only,
                  "SLEW_P_RISE": 5.0e6, "SLEW_N_FALL": 5.0e6}
    rows = run_model(tmp_path, parameters, [(0.1, 0.8), (-0.6, 0.8), (0.8, 0.8)])
    assert [row["code"] for row in rows] == [0, -1, 1]
    assert rows[0]["held"] == pytest.approx(0.2 / 1.002, abs=2e-6)
    assert rows[1]["held"] == pytest.approx(-0.4 / 1.002, abs=2e-6)
    assert rows[2]["held"] < 0.5
    assert rows[2]["held"] == pytest.approx(10e6 * 44.5e-9, rel=0.1)


def test_model_offset_and_thresholds(tmp_path):
    # A static error of -1 mV measured at +0.8 V in code +1, and an upper
    # threshold moved to 0.25 V
    parameters = {"GAIN_MID": 1.0e7, "GAIN_PLUS": 1.0e7, "GAIN_MINUS": 1.0e7,
                  "STATIC_VIN_PLUS": 0.8, "STATIC_ERROR_PLUS": -1.0e-3, "THRESHOLD_HI": 0.25}
    rows = run_model(tmp_path, parameters, [(0.6, 0.8), (0.24, 0.8), (0.26, 0.8)])
    assert rows[0]["held"] == pytest.approx(0.4 - 1.0e-3, abs=2e-6)
    assert rows[1]["code"] == 0
    assert rows[2]["code"] == 1
