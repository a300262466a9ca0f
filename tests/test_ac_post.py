# ============================================================================
# test_ac_post.py: figures of the small-signal benches
# ============================================================================

import cmath
import math
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import ac_post  # noqa: E402

OP = ROOT / "tests" / "cases" / "op_valid.txt"
OP_SWING = ROOT / "tests" / "cases" / "op_full_swing.txt"


def values(path=OP):
    return dict(line.split() for line in Path(path).read_text().splitlines())


def write_values(path, entries):
    path.write_text("".join(f"{name} {value}\n" for name, value in entries.items()))


def flipped(entries):
    """The full-swing point with its two sides exchanged."""
    swapped = dict(entries)
    for left, right in (("voutp", "voutn"), ("fold1", "fold2"), ("a1", "a2"), ("b1", "b2"),
                        ("d3a", "d4a"), ("d3b", "d4b"), ("d3c", "d4c"), ("d9a", "d10a"),
                        ("d9b", "d10b"), ("d9", "d10")):
        swapped[left], swapped[right] = entries[right], entries[left]
    swapped["vod"] = str(-float(entries["vod"]))
    return swapped


def gain_folder(tmp_path, mid=-4000 + 1j, plus=-1400 + 0j, minus=-1420 + 0j,
                swing=None):
    shutil.copy(OP, tmp_path / "op_mid.txt")
    swing = values(OP_SWING) if swing is None else swing
    write_values(tmp_path / "op_plus.txt", swing)
    write_values(tmp_path / "op_minus.txt", flipped(swing))
    for case, ratio in (("mid", mid), ("plus", plus), ("minus", minus)):
        write_table(tmp_path / f"gain_{case}.txt", [1.0, 10.0, 100.0],
                    {"a": [2 * ratio, ratio, ratio * 0.999]})
    return tmp_path


def write_table(path, frequencies, vectors):
    header = ["frequency"] + [name for name in vectors for _ in (0, 1)]
    lines = [" ".join(header)]
    for index, frequency in enumerate(frequencies):
        fields = [f"{frequency:.8e}"]
        for values in vectors.values():
            fields += [f"{values[index].real:.10e}", f"{values[index].imag:.10e}"]
        lines.append(" ".join(fields))
    path.write_text("\n".join(lines) + "\n")


def sweep(start=1.0, stop=1e10, per_decade=200):
    count = int(round(math.log10(stop / start) * per_decade))
    return [start * 10 ** (index / per_decade) for index in range(count + 1)]


def two_pole(frequency, dc=57735.0, first=1e3, second=86.6025e6):
    """Crosses unity near 50 MHz with 60 deg of margin."""
    return dc / ((1 + 1j * frequency / first) * (1 + 1j * frequency / second))


def injections(loop, ratio=0.3):
    """Tv and Ti of a loop with output-to-input impedance ratio 'ratio'."""
    forward = loop * (1 + ratio)
    return forward + ratio, (1 + forward) / ratio


def run(bench, folder, env=None):
    return subprocess.run([sys.executable, str(ROOT / "benches" / "ac_post.py"), bench,
                           str(folder)], capture_output=True, text=True, env=env)


def figure(output, name):
    for line in output.splitlines():
        if line.startswith(f"{name} = "):
            return float(line.split("=")[1])
    raise AssertionError(f"{name} not printed")


def loop_folder(tmp_path, amplify_cm=two_pole, sampling_cm=two_pole, diff=two_pole):
    for state in ("amplify", "sampling"):
        shutil.copy(OP, tmp_path / f"op_{state}.txt")
    frequencies = sweep()
    shapes = {("amplify", "diff"): diff, ("amplify", "cm"): amplify_cm,
              ("sampling", "diff"): diff, ("sampling", "cm"): sampling_cm}
    for (state, mode), shape in shapes.items():
        pairs = [injections(shape(f)) for f in frequencies]
        for index, quantity in enumerate(("tv", "ti")):
            name = f"{quantity}_{mode}"
            write_table(tmp_path / f"loop_{state}_{name}.txt", frequencies,
                        {name: [pair[index] for pair in pairs]})
    return tmp_path


def test_double_injection_recovers_the_loop():
    for frequency in (10.0, 1e6, 5e7):
        loop = two_pole(frequency)
        assert ac_post.loop_gain(*injections(loop)) == pytest.approx(loop, rel=1e-9)


def test_phase_margin_known_answer():
    frequencies = sweep()
    crossover, margin = ac_post.phase_margin(frequencies, [two_pole(f) for f in frequencies])
    assert crossover == pytest.approx(50e6, rel=0.01)
    assert margin == pytest.approx(60.0, abs=0.3)


def test_phase_margin_of_a_third_pole():
    frequencies = sweep()
    gains = [two_pole(f) / (1 + 1j * f / 200e6) for f in frequencies]
    _, margin = ac_post.phase_margin(frequencies, gains)
    assert 40 < margin < 50


def test_phase_margin_of_a_peak_beyond_crossover():
    # A resonant pair at 300 MHz with a Q of 20 lifts the loop gain back
    # above unity after the 50 MHz crossing; the loop rings there, so the
    # margin is the one at the later crossing, not the 60 deg of the first.
    def peaked(frequency):
        ratio = frequency / 300e6
        return two_pole(frequency) / (1 - ratio * ratio + 1j * ratio / 20)

    frequencies = sweep()
    crossover, margin = ac_post.phase_margin(frequencies, [peaked(f) for f in frequencies])
    assert 250e6 < crossover < 350e6
    assert margin < 0


def synthetic(points):
    frequencies = [point[0] for point in points]
    gains = [point[1] * cmath.exp(1j * math.radians(point[2])) for point in points]
    return frequencies, gains


def test_worst_crossing_in_both_orders():
    # Two downward crossings: 30 deg then 60 deg, and 60 deg then 30 deg.
    first_worse = synthetic([(1e3, 10, -10), (1e6, 10, -150), (2e6, 0.1, -150),
                             (3e6, 10, -120), (4e6, 0.1, -120)])
    second_worse = synthetic([(1e3, 10, -10), (1e6, 10, -120), (2e6, 0.1, -120),
                              (3e6, 10, -150), (4e6, 0.1, -150)])
    crossover, margin = ac_post.phase_margin(*first_worse)
    assert margin == pytest.approx(30.0, abs=1e-6)
    assert 1e6 < crossover < 2e6
    crossover, margin = ac_post.phase_margin(*second_worse)
    assert margin == pytest.approx(30.0, abs=1e-6)
    assert 3e6 < crossover < 4e6


def test_inverted_loop_fails():
    frequencies = sweep()
    with pytest.raises(ac_post.BenchError, match="not negative feedback"):
        ac_post.phase_margin(frequencies, [-two_pole(f) for f in frequencies])


def test_lower_common_mode_margin_in_both_orders(tmp_path):
    def worse(frequency):
        return two_pole(frequency) / (1 + 1j * frequency / 150e6)

    result = run("loop", loop_folder(tmp_path, sampling_cm=worse))
    assert result.returncode == 0, result.stderr
    low = figure(result.stdout, "pm_cm_deg")
    assert low < 50
    assert figure(result.stdout, "pm_diff_deg") == pytest.approx(60.0, abs=0.3)
    result = run("loop", loop_folder(tmp_path, amplify_cm=worse))
    assert figure(result.stdout, "pm_cm_deg") == pytest.approx(low, abs=1e-3)


def test_gain_known_answer(tmp_path):
    result = run("gain", gain_folder(tmp_path))
    assert result.returncode == 0, result.stderr
    assert figure(result.stdout, "dc_gain_db") == pytest.approx(72.04, abs=0.01)
    assert figure(result.stdout, "dc_gain_plus_db") == pytest.approx(62.92, abs=0.01)
    assert figure(result.stdout, "dc_gain_minus_db") == pytest.approx(63.05, abs=0.01)


def test_full_swing_sides_are_not_swapped(tmp_path):
    folder = gain_folder(tmp_path)
    (folder / "op_plus.txt").write_text((folder / "op_minus.txt").read_text())
    result = run("gain", folder)
    assert "differential output -0.8007 V, not +0.8 V" in result.stderr
    assert "dc_gain_plus_db" not in result.stdout.replace("no dc_gain_plus_db", "")
    assert figure(result.stdout, "dc_gain_minus_db") == pytest.approx(63.05, abs=0.01)
    assert figure(result.stdout, "dc_gain_db") == pytest.approx(72.04, abs=0.01)


def test_full_swing_needs_its_files(tmp_path):
    folder = gain_folder(tmp_path)
    (folder / "gain_minus.txt").unlink()
    assert run("gain", folder).returncode != 0
def test_psrr_known_answer(tmp_path):
    shutil.copy(OP, tmp_path / "op.txt")
    write_table(tmp_path / "psrr.txt", [1e5, 1e6], {"h": [0.5 + 0j, 0.0012 + 0.0016j]})
    result = run("psrr", tmp_path)
    assert figure(result.stdout, "psrr_db") == pytest.approx(60.0, abs=0.01)


def test_noise_known_answer(tmp_path):
    shutil.copy(OP, tmp_path / "op.txt")
    (tmp_path / "noise.txt").write_text("onoise_total 100e-6\n")
    env = dict(__import__("os").environ, SIGNOFF_TEMP="27")
    result = run("noise", tmp_path, env)
    sampled = math.sqrt(2 * 1.380649e-23 * 300.15 / 2e-12)
    assert sampled == pytest.approx(64.4e-6, rel=0.01)
    expected = math.hypot(50e-6, sampled) * 1e6
    assert figure(result.stdout, "input_noise_uv") == pytest.approx(expected, abs=0.01)


def offset(entries, vod, cm):
    """Move the outputs as a loop-held offset would, inner nets unchanged."""
    moved = dict(entries)
    middle = float(entries["t4"]) + cm
    moved.update(vod=str(vod), cm=str(middle), voutp=str(middle + vod / 2),
                 voutn=str(middle - vod / 2))
    return moved


def psrr_folder(tmp_path, entries):
    write_values(tmp_path / "op.txt", entries)
    write_table(tmp_path / "psrr.txt", [1e5, 1e6], {"h": [0.5 + 0j, 0.0012 + 0.0016j]})
    return tmp_path


@pytest.mark.parametrize("vod, cm", [(0.020, 0.025), (-0.020, -0.025), (0.0156, 0.031)])
def test_gate_passes_mismatch_offset(tmp_path, vod, cm):
    result = run("psrr", psrr_folder(tmp_path, offset(values(), vod, cm)))
    assert result.returncode == 0, result.stderr
    assert figure(result.stdout, "psrr_db") == pytest.approx(60.0, abs=0.01)


def test_gate_passes_full_swing():
    ac_post.check_operating_point({key: float(value) for key, value in values(OP_SWING).items()})


@pytest.mark.parametrize("change, message", [
    # an output 10 mV past the swing, on either side
    ({"voutp": "1.36"}, "voutp is +460.0 mV from t4"),
    ({"voutn": "0.44"}, "voutn is -460.0 mV from t4"),
    # railed: outp at the top, its PMOS cascode and source with no headroom
    ({"voutp": "1.52", "voutn": "0.30", "d10": "1.55", "vod": "1.22", "fold2": "0.31"},
     "xm8 30 mV"),
    # one stack device squeezed under the floor, outputs inside the swing
    ({"d3c": "0.25", "b1": "0.31"}, "xm5c 60 mV"),
    ({"d9": "1.73"}, "xm9 70 mV"),
])
def test_gate_refuses_what_the_loops_do_not_hold(tmp_path, change, message):
    entries = values()
    entries.update(change)
    result = run("psrr", psrr_folder(tmp_path, entries))
    assert result.returncode != 0
    assert message in result.stderr
    assert "psrr_db" not in result.stdout


def test_gate_floor_edge():
    entries = {key: float(value) for key, value in values().items()}
    entries["d9"] = entries["vdd"] - 0.076
    ac_post.check_operating_point(entries)
    entries["d9"] = entries["vdd"] - 0.074
    with pytest.raises(ac_post.BenchError, match="xm9 74 mV"):
        ac_post.check_operating_point(entries)


@pytest.mark.parametrize("missing", ["t4", "voutn", "vdd", "fold1", "d10b", "tail"])
def test_gate_needs_every_entry(tmp_path, missing):
    entries = values()
    del entries[missing]
    result = run("psrr", psrr_folder(tmp_path, entries))
    assert result.returncode != 0
    assert f"lacks {missing}" in result.stderr


@pytest.mark.parametrize("damage, message", [
    ("cm 0.9 0.1", "unparsed line"),
    ("cm nan", "not finite"),
    ("cm 0.9o", "unparsed value"),
])
def test_gate_garbled_fails(tmp_path, damage, message):
    lines = [line for line in OP.read_text().splitlines() if not line.startswith("cm ")]
    (tmp_path / "op.txt").write_text("\n".join(lines + [damage]) + "\n")
    write_table(tmp_path / "psrr.txt", [1e6], {"h": [0.001 + 0j]})
    result = run("psrr", tmp_path)
    assert result.returncode != 0
    assert message in result.stderr


@pytest.mark.parametrize("bench", ["gain", "loop", "psrr", "noise"])
def test_missing_files_fail(tmp_path, bench):
    result = run(bench, tmp_path)
    assert result.returncode != 0
    assert " = " not in result.stdout


def test_garbled_table_fails(tmp_path):
    folder = gain_folder(tmp_path)
    (folder / "gain_mid.txt").write_text("frequency a a\n10 -4000 0 7\n")
    assert run("gain", folder).returncode != 0
    (folder / "gain_mid.txt").write_text("frequency a a\n10 -4000 zero\n")
    assert run("gain", folder).returncode != 0
    (folder / "gain_mid.txt").write_text("frequency a a\n20 -4000 0\n")
    assert "no point at 10 Hz" in run("gain", folder).stderr


def test_noise_without_temperature_fails(tmp_path):
    shutil.copy(OP, tmp_path / "op.txt")
    (tmp_path / "noise.txt").write_text("onoise_total 100e-6\n")
    env = {key: value for key, value in __import__("os").environ.items()
           if key != "SIGNOFF_TEMP"}
    assert run("noise", tmp_path, env).returncode != 0
