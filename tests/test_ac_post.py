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
    shutil.copy(OP, tmp_path / "op.txt")
    write_table(tmp_path / "gain.txt", [1.0, 10.0, 100.0],
                {"a": [-8000 + 0j, -4000 + 1j, -3999 + 10j]})
    result = run("gain", tmp_path)
    assert figure(result.stdout, "dc_gain_db") == pytest.approx(72.04, abs=0.01)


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


@pytest.mark.parametrize("content, message", [
    ("vod 0.006\ncm 0.9\nt4 0.9\n", "differential output"),
    ("vod -0.006\ncm 0.9\nt4 0.9\n", "differential output"),
    ("vod 0.001\ncm 0.925\nt4 0.9\n", "common mode"),
    ("vod 0.001\ncm 0.875\nt4 0.9\n", "common mode"),
    ("vod 0.001\ncm 0.9\n", "lacks t4"),
    ("vod 0.001\ncm 0.9 0.1\nt4 0.9\n", "unparsed line"),
    ("vod 0.001\ncm nan\nt4 0.9\n", "not finite"),
])
def test_operating_point_gate(tmp_path, content, message):
    (tmp_path / "op.txt").write_text(content)
    write_table(tmp_path / "gain.txt", [10.0], {"a": [-4000 + 0j]})
    result = run("gain", tmp_path)
    assert result.returncode != 0
    assert message in result.stderr
    assert "dc_gain_db" not in result.stdout


@pytest.mark.parametrize("bench", ["gain", "loop", "psrr", "noise"])
def test_missing_files_fail(tmp_path, bench):
    result = run(bench, tmp_path)
    assert result.returncode != 0
    assert " = " not in result.stdout


def test_garbled_table_fails(tmp_path):
    shutil.copy(OP, tmp_path / "op.txt")
    (tmp_path / "gain.txt").write_text("frequency a a\n10 -4000 0 7\n")
    assert run("gain", tmp_path).returncode != 0
    (tmp_path / "gain.txt").write_text("frequency a a\n10 -4000 zero\n")
    assert run("gain", tmp_path).returncode != 0
    (tmp_path / "gain.txt").write_text("frequency a a\n20 -4000 0\n")
    assert "no point at 10 Hz" in run("gain", tmp_path).stderr


def test_noise_without_temperature_fails(tmp_path):
    shutil.copy(OP, tmp_path / "op.txt")
    (tmp_path / "noise.txt").write_text("onoise_total 100e-6\n")
    env = {key: value for key, value in __import__("os").environ.items()
           if key != "SIGNOFF_TEMP"}
    assert run("noise", tmp_path, env).returncode != 0
