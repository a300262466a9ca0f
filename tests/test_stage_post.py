# ============================================================================
# test_stage_post.py: residue measurement of the stage run
# ============================================================================

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import stage_post  # noqa: E402

CASE = ROOT / "tests" / "cases" / "stage_samples.txt"


def rows():
    return CASE.read_text().splitlines()


def write(tmp_path, lines):
    path = tmp_path / "stage_samples.txt"
    path.write_text("\n".join(lines) + "\n")
    return path


def edit(lines, conversion, column, value):
    """Set one field of one conversion row."""
    out = []
    for line in lines:
        fields = line.split()
        if fields and fields[0] == str(conversion):
            fields[stage_post.COLUMNS.index(column)] = value
            line = " ".join(fields)
        out.append(line)
    return out


def test_known_answer():
    start, residue, settle = stage_post.figures(stage_post.read_samples(CASE))
    assert start == 1
    assert residue == pytest.approx(1.2, abs=0.002)
    assert settle == pytest.approx(0.5, abs=0.002)


def test_worst_in_both_orders(tmp_path):
    lines = edit(rows(), 2, "held", "-0.8008")         # 0.8 mV, before the 0.5 mV
    _, _, settle = stage_post.figures(stage_post.read_samples(write(tmp_path, lines)))
    assert settle == pytest.approx(0.8, abs=0.002)
    lines = edit(rows(), 11, "held", "0.8003")         # 0.3 mV, after the 0.5 mV
    _, _, settle = stage_post.figures(stage_post.read_samples(write(tmp_path, lines)))
    assert settle == pytest.approx(0.5, abs=0.002)


def test_swapped_sides_are_caught(tmp_path):
    lines = edit(rows(), 1, "held", "-0.8")
    _, residue, _ = stage_post.figures(stage_post.read_samples(write(tmp_path, lines)))
    assert residue == pytest.approx(1600, abs=0.01)


def test_code_is_the_stage_own(tmp_path):
    # The +0.21 V input decided as code 0 must be judged against 2 Vin.
    lines = edit(edit(rows(), 4, "d1", "0"), 4, "d0", "1.8")
    lines = edit(lines, 4, "held", "0.4205")
    _, residue, _ = stage_post.figures(stage_post.read_samples(write(tmp_path, lines)))
    assert residue == pytest.approx(1.2, abs=0.002)    # 0.5 mV at conversion 4
    lines = edit(lines, 4, "held", "0.4220")
    _, residue, _ = stage_post.figures(stage_post.read_samples(write(tmp_path, lines)))
    assert residue == pytest.approx(2.0, abs=0.002)


def test_reference_source_counts(tmp_path):
    # The error is taken against the bench's source value, not the pins.
    lines = edit(rows(), 1, "vref_source", "0.801")
    _, _, settle = stage_post.figures(stage_post.read_samples(write(tmp_path, lines)))
    assert settle == pytest.approx(1.0, abs=0.002)


def test_common_mode_settling(tmp_path):
    lines = rows()
    for conversion, cm in [(0, "0.93"), (1, "0.9005")]:
        lines = edit(lines, conversion, "cm", cm)
    start, _, _ = stage_post.figures(stage_post.read_samples(write(tmp_path, lines)))
    assert start == 2
    lines = edit(lines, 2, "cm", "0.9055")
    with pytest.raises(stage_post.SampleError, match="common mode"):
        stage_post.figures(stage_post.read_samples(write(tmp_path, lines)))


def test_later_common_mode_moves_are_not_settling(tmp_path):
    lines = rows()
    for conversion in range(8, 16):
        lines = edit(lines, conversion, "cm", "0.8951")
    lines = edit(lines, 14, "cm", "0.8965")
    start, _, settle = stage_post.figures(stage_post.read_samples(write(tmp_path, lines)))
    assert start == 1
    assert settle == pytest.approx(0.5, abs=0.002)


def test_error_before_settling_is_not_judged(tmp_path):
    lines = edit(edit(rows(), 0, "cm", "0.95"), 1, "held", "0.805")
    start, residue, _ = stage_post.figures(stage_post.read_samples(write(tmp_path, lines)))
    assert start == 2
    assert residue == pytest.approx(1.2, abs=0.002)


def test_each_ripple_half_needs_both_full_scale_signs(tmp_path):
    lines = rows()
    for conversion in (9, 11):
        lines = edit(edit(lines, conversion, "vin", "-0.8"), conversion, "held", "-0.8")
        lines = edit(edit(lines, conversion, "d1", "0"), conversion, "d0", "0")
    with pytest.raises(stage_post.SampleError, match="8 to 15"):
        stage_post.figures(stage_post.read_samples(write(tmp_path, lines)))


@pytest.mark.parametrize("damage", ["missing", "short", "garbled", "not_finite", "no_header",
                                    "bubble", "mid_level"])
def test_bad_input_fails(tmp_path, damage):
    lines = rows()
    if damage == "missing":
        path = tmp_path / "absent.txt"
    else:
        if damage == "short":
            lines = lines[:-1]
        elif damage == "garbled":
            lines = edit(lines, 5, "held", "nan?")
        elif damage == "not_finite":
            lines = edit(lines, 5, "held", "nan")
        elif damage == "no_header":
            lines = [line for line in lines if not line.startswith("conversion")]
        elif damage == "bubble":
            lines = edit(edit(lines, 7, "d1", "1.8"), 7, "d0", "1.8")
        elif damage == "mid_level":
            lines = edit(lines, 7, "d0", "0.9")
        path = write(tmp_path, lines)
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "stage_post.py"),
                             str(path)], capture_output=True, text=True)
    assert result.returncode != 0
    assert "residue_error_mv" not in result.stdout
