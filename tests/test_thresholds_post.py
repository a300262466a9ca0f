# ============================================================================
# test_thresholds_post.py: threshold search record
# ============================================================================

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import thresholds_post  # noqa: E402

CASE = ROOT / "tests" / "cases" / "threshold_steps.txt"


def record(upper, lower, supply=1.8, sense=1):
    """Search record of comparators that flip at 'upper' and 'lower'."""
    windows = {name: list(bounds) for name, bounds in thresholds_post.WINDOWS.items()}
    lines = [f"supply {supply}", "step search vin level"]
    for step in range(16):
        search = "hi" if step % 2 == 0 else "lo"
        low, high = windows[search]
        vin = round((low + high) / 2, 6)
        above = vin > (upper if search == "hi" else lower)
        if sense < 0:
            above = not above
        lines.append(f"{step} {search} {vin:g} {supply if above else 0.0:g}")
        windows[search][1 if above else 0] = (low + high) / 2
    return lines


def run(tmp_path, lines):
    path = tmp_path / "threshold_steps.txt"
    path.write_text("\n".join(lines) + "\n")
    return subprocess.run([sys.executable, str(ROOT / "benches" / "thresholds_post.py"),
                           str(path)], capture_output=True, text=True)


def test_case_file_known_answer():
    found = thresholds_post.thresholds(*thresholds_post.read_steps(CASE))
    assert found["hi"] == pytest.approx(0.2137, abs=0.0004)
    assert found["lo"] == pytest.approx(-0.1862, abs=0.0004)


@pytest.mark.parametrize("upper, lower", [(0.2137, -0.1862), (0.1612, -0.2403),
                                          (0.2403, -0.1612)])
def test_recovers_thresholds(tmp_path, upper, lower):
    result = run(tmp_path, record(upper, lower))
    assert result.returncode == 0, result.stderr
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert float(figures["hi_mv"]) == pytest.approx(upper * 1e3, abs=0.4)
    assert float(figures["lo_mv"]) == pytest.approx(lower * 1e3, abs=0.4)


def test_inverted_comparator_runs_to_the_window_edge(tmp_path):
    result = run(tmp_path, record(0.2, -0.2, sense=-1))
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert float(figures["hi_mv"]) == pytest.approx(100.4, abs=0.1)
    assert float(figures["lo_mv"]) == pytest.approx(-299.6, abs=0.1)


@pytest.mark.parametrize("damage", ["missing", "short", "garbled", "middle", "mid_level",
                                    "no_supply", "order"])
def test_bad_record_fails(tmp_path, damage):
    lines = record(0.2, -0.2)
    if damage == "missing":
        result = subprocess.run([sys.executable, str(ROOT / "benches" / "thresholds_post.py"),
                                 str(tmp_path / "absent.txt")], capture_output=True, text=True)
    else:
        if damage == "short":
            lines = lines[:-1]
        elif damage == "garbled":
            lines[5] = "3 lo -0.2x 0"
        elif damage == "middle":
            lines[6] = "4 hi 0.21 1.8"
        elif damage == "mid_level":
            lines[7] = lines[7].rsplit(" ", 1)[0] + " 0.9"
        elif damage == "no_supply":
            lines = lines[1:]
        elif damage == "order":
            lines[3], lines[4] = lines[4], lines[3]
        result = run(tmp_path, lines)
    assert result.returncode != 0
    assert "hi_mv" not in result.stdout
