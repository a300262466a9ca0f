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

CASES = ROOT / "tests" / "cases"
CASE = CASES / "stage_samples.txt"
GAPS = CASES / "stage_gaps.txt"


def rows():
    return CASE.read_text().splitlines()


def write(tmp_path, lines, gaps=GAPS):
    path = tmp_path / "stage_samples.txt"
    path.write_text("\n".join(lines) + "\n")
    (tmp_path / "stage_gaps.txt").write_text(Path(gaps).read_text())
    return path


def judge(path, gaps=None):
    gaps = Path(gaps) if gaps else Path(path).parent / "stage_gaps.txt"
    return stage_post.figures(stage_post.read_samples(path), stage_post.read_gaps(gaps))


def run(path, gaps=None):
    command = [sys.executable, str(ROOT / "benches" / "stage_post.py"), str(path)]
    if gaps:
        command.append(str(gaps))
    return subprocess.run(command, capture_output=True, text=True)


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
    start, residue, settle = judge(CASE, GAPS)
    assert start == 1
    assert residue == pytest.approx(1.2, abs=0.002)
    assert settle == pytest.approx(0.6, abs=0.002)      # conversion 10 before its hold


def test_ringing_that_one_instant_passes():
    # 7.8 mVpp held on a zero crossing: exact at the hold, 3.9 mV over the window.
    start, residue, settle = judge(CASES / "stage_ringing.txt", GAPS)
    assert residue == pytest.approx(1.2, abs=0.002)
    assert settle == pytest.approx(3.9, abs=0.002)


def test_window_edges_in_both_orders(tmp_path):
    lines = edit(rows(), 2, "held_max", "-0.7993")     # 0.7 mV high, before conversion 10
    _, _, settle = judge(write(tmp_path, lines))
    assert settle == pytest.approx(0.7, abs=0.002)
    lines = edit(rows(), 11, "held_min", "0.7993")     # 0.7 mV low, after it
    _, _, settle = judge(write(tmp_path, lines))
    assert settle == pytest.approx(0.7, abs=0.002)


def test_worst_in_both_orders(tmp_path):
    lines = edit(rows(), 2, "held", "-0.8008")         # 0.8 mV, before the 0.6 mV
    _, _, settle = judge(write(tmp_path, lines))
    assert settle == pytest.approx(0.8, abs=0.002)
    lines = edit(rows(), 11, "held", "0.8003")         # 0.3 mV, after the 0.6 mV
    _, _, settle = judge(write(tmp_path, lines))
    assert settle == pytest.approx(0.6, abs=0.002)


def test_window_does_not_judge_the_residue(tmp_path):
    # The residue figure stays the value held after the switch opens.
    lines = edit(rows(), 4, "held_min", "-0.3830")
    _, residue, settle = judge(write(tmp_path, lines))
    assert residue == pytest.approx(1.2, abs=0.002)
    assert settle == pytest.approx(0.6, abs=0.002)     # conversion 4 is not full scale


def test_gap_report_passes_and_railed_fails(tmp_path):
    result = run(write(tmp_path, rows()))
    assert result.returncode == 0, result.stderr
    assert "  15   94.0" in result.stdout
    result = run(write(tmp_path, rows(), gaps=CASES / "stage_gaps_railed.txt"))
    assert result.returncode != 0
    assert "conversion 3, gap from 94 ns" in result.stderr
    assert "residue_error_mv" not in result.stdout


@pytest.mark.parametrize("column, value, message", [
    ("outp_min", "0.4400", "voutp spans 0.4400 V"),     # 10 mV under t4 - 0.45 V
    ("outn_max", "1.3600", "voutn spans"),              # 10 mV over t4 + 0.45 V
    ("cm_min", "0.7490", "-151.0 mV"),
    ("cm_max", "1.0510", "+151.0 mV"),
])
def test_each_gap_window_edge(tmp_path, column, value, message):
    gaps = GAPS.read_text().splitlines()
    index = stage_post.GAP_COLUMNS.index(column)
    for number, line in enumerate(gaps):
        fields = line.split()
        if fields[:2] == ["7", "94"]:
            fields[index] = value
            gaps[number] = " ".join(fields)
    (tmp_path / "gaps.txt").write_text("\n".join(gaps) + "\n")
    with pytest.raises(stage_post.SampleError, match="conversion 7, gap from 94 ns"):
        judge(write(tmp_path, rows(), gaps=tmp_path / "gaps.txt"))
    assert message in "\n".join(stage_post.gap_faults(
        stage_post.read_samples(tmp_path / "stage_samples.txt"),
        stage_post.read_gaps(tmp_path / "stage_gaps.txt")))


def test_swapped_sides_are_caught(tmp_path):
    lines = edit(rows(), 1, "held", "-0.8")
    _, residue, _ = judge(write(tmp_path, lines))
    assert residue == pytest.approx(1600, abs=0.01)


def test_code_is_the_stage_own(tmp_path):
    # The +0.21 V input decided as code 0 must be judged against 2 Vin.
    lines = edit(edit(rows(), 4, "d1", "0"), 4, "d0", "1.8")
    lines = edit(lines, 4, "held", "0.4205")
    _, residue, _ = judge(write(tmp_path, lines))
    assert residue == pytest.approx(1.2, abs=0.002)    # 0.5 mV at conversion 4
    lines = edit(lines, 4, "held", "0.4220")
    _, residue, _ = judge(write(tmp_path, lines))
    assert residue == pytest.approx(2.0, abs=0.002)


def test_reference_source_counts(tmp_path):
    # The error is taken against the bench's source value, not the pins.
    lines = edit(rows(), 1, "vref_source", "0.801")
    _, _, settle = judge(write(tmp_path, lines))
    assert settle == pytest.approx(1.0, abs=0.002)


def test_common_mode_settling(tmp_path):
    lines = rows()
    for conversion, cm in [(0, "0.93"), (1, "0.9005")]:
        lines = edit(lines, conversion, "cm", cm)
    start, _, _ = judge(write(tmp_path, lines))
    assert start == 2
    lines = edit(lines, 2, "cm", "0.9055")
    with pytest.raises(stage_post.SampleError, match="common mode"):
        judge(write(tmp_path, lines))


def test_later_common_mode_moves_are_not_settling(tmp_path):
    lines = rows()
    for conversion in range(8, 16):
        lines = edit(lines, conversion, "cm", "0.8951")
    lines = edit(lines, 14, "cm", "0.8965")
    start, _, settle = judge(write(tmp_path, lines))
    assert start == 1
    assert settle == pytest.approx(0.6, abs=0.002)


def test_error_before_settling_is_not_judged(tmp_path):
    lines = edit(edit(rows(), 0, "cm", "0.95"), 1, "held", "0.805")
    start, residue, _ = judge(write(tmp_path, lines))
    assert start == 2
    assert residue == pytest.approx(1.2, abs=0.002)


def test_each_ripple_half_needs_both_full_scale_signs(tmp_path):
    lines = rows()
    for conversion in (9, 11):
        lines = edit(edit(lines, conversion, "vin", "-0.8"), conversion, "held", "-0.8")
        lines = edit(edit(lines, conversion, "d1", "0"), conversion, "d0", "0")
    with pytest.raises(stage_post.SampleError, match="8 to 15"):
        judge(write(tmp_path, lines))


@pytest.mark.parametrize("damage", ["missing", "short", "garbled", "not_finite", "no_header",
                                    "bubble", "mid_level", "window_swapped", "no_gaps",
                                    "gap_missing", "gap_garbled"])
def test_bad_input_fails(tmp_path, damage):
    lines = rows()
    if damage == "missing":
        path = tmp_path / "absent.txt"
    elif damage.startswith("gap") or damage == "no_gaps":
        path = write(tmp_path, lines)
        gaps = tmp_path / "stage_gaps.txt"
        if damage == "no_gaps":
            gaps.unlink()
        elif damage == "gap_missing":
            gaps.write_text("\n".join(gaps.read_text().splitlines()[:-1]) + "\n")
        else:
            gaps.write_text(gaps.read_text().replace("0.8950", "0.89.5", 1))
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
        elif damage == "window_swapped":
            lines = edit(edit(lines, 3, "held_min", "0.8001"), 3, "held_max", "0.7999")
        path = write(tmp_path, lines)
    result = run(path)
    assert result.returncode != 0
    assert "residue_error_mv" not in result.stdout
