# ============================================================================
# test_stage_post.py: residue measurement of the stage run
# ============================================================================

import re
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
WARMUP = CASES / "stage_warmup.txt"
EDGES = CASES / "stage_edges.txt"


def rows():
    return CASE.read_text().splitlines()


def write(tmp_path, lines, gaps=GAPS, warmup=WARMUP, edges=EDGES):
    path = tmp_path / "stage_samples.txt"
    path.write_text("\n".join(lines) + "\n")
    (tmp_path / "stage_gaps.txt").write_text(Path(gaps).read_text())
    (tmp_path / "stage_warmup.txt").write_text(Path(warmup).read_text())
    (tmp_path / "stage_edges.txt").write_text(Path(edges).read_text())
    return path


def judge(path, gaps=None, warmup=None):
    folder = Path(path).parent
    gaps = Path(gaps) if gaps else folder / "stage_gaps.txt"
    warmup = Path(warmup) if warmup else folder / "stage_warmup.txt"
    return stage_post.figures(stage_post.read_samples(path), stage_post.read_gaps(gaps),
                              stage_post.read_warmup(warmup))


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


def warmup_runs(steps, start=0.895, t4=0.9):
    """Warm-up runs whose common mode takes the given steps (V)."""
    cm = [start]
    for step in steps:
        cm.append(cm[-1] + step)
    return [stage_post.WarmupRun(index, value, t4) for index, value in enumerate(cm)]


def geometric(ratio, last, count=stage_post.WARMUP_RUNS - 1):
    """Steps shrinking by ratio, the last of them last (V)."""
    return [last * ratio ** (number - count + 1) for number in range(count)]


def write_warmup(path, runs):
    rows = ["run cm_t4_mv t4"] + [f"{run.index} {(run.cm - run.t4) * 1e3!r} {run.t4!r}"
                                  for run in runs]
    path.write_text("\n".join(rows) + "\n")
    return path


def test_known_answer():
    drift, residue, settle = judge(CASE, GAPS, WARMUP)
    assert drift.ratio == pytest.approx(0.75, abs=1e-4)
    assert drift.remaining * 1e3 == pytest.approx(0.729, abs=1e-4)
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


def test_common_mode_moving_with_the_residue_passes(tmp_path):
    # 3 mV up at +0.8 V of residue and down at -0.8 V, 6 mV between conversions
    lines = rows()
    for fields in (line.split() for line in CASE.read_text().splitlines()):
        if fields[0].isdigit():
            cm = 0.9001 + 3e-3 * float(fields[stage_post.COLUMNS.index("vout")]) / 0.8
            lines = edit(lines, int(fields[0]), "cm", f"{cm:.6f}")
    _, residue, settle = judge(write(tmp_path, lines))
    assert residue == pytest.approx(1.2, abs=0.002)
    assert settle == pytest.approx(0.6, abs=0.002)


def test_every_conversion_is_judged(tmp_path):
    # A conversion 0 away from the others in common mode still counts.
    lines = edit(edit(rows(), 0, "cm", "0.95"), 0, "held", "0.005")
    _, residue, _ = judge(write(tmp_path, lines))
    assert residue == pytest.approx(5.0, abs=0.002)
    lines = edit(edit(rows(), 1, "cm", "0.95"), 1, "held_max", "0.8015")
    _, _, settle = judge(write(tmp_path, lines))
    assert settle == pytest.approx(1.5, abs=0.002)


@pytest.mark.parametrize("ratio", [0.3, 0.67, 0.9, -0.6])
def test_drift_extrapolated_on_a_geometric_sequence(ratio):
    # 0.1 mV last step: 0.043, 0.203, 0.9 and 0.0375 mV to come
    drift = stage_post.warmup_drift(warmup_runs(geometric(ratio, 0.1e-3)))
    assert drift.ratio == pytest.approx(ratio, rel=1e-6)
    assert drift.remaining == pytest.approx(0.1e-3 * abs(ratio) / (1 - ratio), rel=1e-6)


def test_drift_either_side_of_the_limit():
    # ratio 0.8 leaves 4 times the last step
    drift = stage_post.warmup_drift(warmup_runs(geometric(0.8, 0.24e-3)))
    assert drift.remaining * 1e3 == pytest.approx(0.96, abs=1e-6)
    with pytest.raises(stage_post.SampleError, match="1.040 mV to come"):
        stage_post.warmup_drift(warmup_runs(geometric(0.8, 0.26e-3)))


def test_worst_ratio_in_both_orders():
    for steps in ([2e-3, 1e-3, 0.1e-3, 0.05e-3, 0.04e-3],
                  [2e-3, 1e-3, 0.1e-3, 0.08e-3, 0.04e-3]):
        drift = stage_post.warmup_drift(warmup_runs([4e-3] + steps))
        assert drift.ratio == pytest.approx(0.8, rel=1e-6)
        assert drift.remaining * 1e3 == pytest.approx(0.16, rel=1e-6)


def test_fine_steps_keep_their_ratio(tmp_path):
    # Steps of a few microvolts, as the file gives them in mV from t4, keep
    # their ratio: 12.4 uV shrinking by 0.9 leaves 9 times the last step.
    runs = warmup_runs(geometric(0.9, 12.4e-6), start=0.98, t4=0.989298)
    back = stage_post.read_warmup(write_warmup(tmp_path / "warmup.txt", runs))
    drift = stage_post.warmup_drift(back)
    assert drift.ratio == pytest.approx(0.9, abs=1e-4)
    assert drift.remaining * 1e3 == pytest.approx(0.1116, abs=1e-4)


def test_drift_is_taken_against_t4():
    # t4 and the common mode moving together leave no drift; the same
    # common mode against a steady t4 is a drift
    together = [stage_post.WarmupRun(index, 0.895 + index * 0.1e-3, 0.9 + index * 0.1e-3)
                for index in range(stage_post.WARMUP_RUNS)]
    assert stage_post.warmup_drift(together).remaining == 0.0
    alone = [stage_post.WarmupRun(index, 0.895 + index * 0.1e-3, 0.9)
             for index in range(stage_post.WARMUP_RUNS)]
    with pytest.raises(stage_post.SampleError, match="still drifting"):
        stage_post.warmup_drift(alone)


def test_only_the_last_steps_count():
    # A slow first approach (ratio 0.95) would leave 1.9 mV.
    drift = stage_post.warmup_drift(warmup_runs([1e-3, 0.95e-3] + geometric(0.5, 0.1e-3, 4)))
    assert drift.ratio == pytest.approx(0.5, rel=1e-6)
    assert drift.remaining * 1e3 == pytest.approx(0.1, rel=1e-6)


@pytest.mark.parametrize("steps, message", [
    ([0.4e-3] * 6, "still drifting"),                                   # ratio 1
    (geometric(1.1, 0.3e-3), "still drifting"),                         # growing
    ([1e-3, 0.5e-3, 0.2e-3, 0.1e-3, 0.05e-3, 0.06e-3], "still drifting"),
    ([1e-3, 0.5e-3, 0.3e-3, -0.3e-3, 0.3e-3, -0.3e-3], "still drifting"),
    (geometric(0.9, 0.2e-3), "1.800 mV to come"),                       # shrinking, too slow
    ([1e-3, 0.5e-3, 0.2e-3, 0.1e-3, 0.05e-3, -0.9], "as a failed measurement"),  # measure left at 0 V
])
def test_drifting_start_fails(tmp_path, steps, message):
    runs = warmup_runs(steps)
    with pytest.raises(stage_post.SampleError, match=message):
        stage_post.warmup_drift(runs)
    warmup = write_warmup(tmp_path / "warmup.txt", runs)
    result = run(write(tmp_path, rows(), warmup=warmup))
    assert result.returncode != 0
    assert message in result.stderr
    assert "warm-up runs of conversion 0" in result.stdout
    assert "residue_error_mv" not in result.stdout


def test_figures_and_drift_printed(tmp_path):
    result = run(write(tmp_path, rows()))
    assert result.returncode == 0, result.stderr
    assert "warmup_step_ratio = 0.7500" in result.stdout
    assert "warmup_drift_mv = 0.7290" in result.stdout
    assert "residue_error_mv = 1.2000" in result.stdout
    assert "   6  0.899371   -0.6290    0.2430   0.750" in result.stdout


def test_sequence_needs_both_full_scale_signs(tmp_path):
    lines = rows()
    for conversion in (1, 3, 9, 11):
        lines = edit(edit(lines, conversion, "vin", "-0.8"), conversion, "held", "-0.8")
        lines = edit(edit(lines, conversion, "d1", "0"), conversion, "d0", "0")
    with pytest.raises(stage_post.SampleError, match="full-scale residue of each sign"):
        judge(write(tmp_path, lines))


# ----------------------------------------------------------------------------
# Supply ripple run
# ----------------------------------------------------------------------------

# The ripple run's inputs and supply edges (direction, ns before the hold)
RIPPLE_INPUTS = [0, 0.8, -0.8, 0.8, 0.21, -0.21, -0.19, 0.1, -0.8, 0.8, -0.8, 0.8, 0, 0.19,
                 0.5, -0.5, -0.8, 0.8, 0.8, -0.8, -0.8, 0.8, 0.8, -0.8, -0.8, 0.8, 0.8, -0.8,
                 -0.8]
RIPPLE_EDGES = {1: ("rise", 2), 2: ("fall", 2), 3: ("rise", 3), 4: ("fall", 4),
                5: ("rise", 4), 6: ("fall", 4), 8: ("rise", 2), 9: ("fall", 2),
                10: ("rise", 3), 11: ("fall", 3), 12: ("rise", 4), 13: ("fall", 4),
                14: ("rise", 4), 16: ("fall", 3), 17: ("rise", 3.5), 18: ("fall", 3.5),
                19: ("rise", 3.5), 20: ("fall", 3.5), 21: ("rise", 4), 22: ("fall", 4),
                23: ("rise", 4), 24: ("fall", 4), 25: ("rise", 5), 26: ("fall", 5),
                27: ("rise", 5), 28: ("fall", 5)}


def window(direction, before, ripple=0.1):
    """Supply wave (start, end, mean) over the window for one 1 ns edge."""
    low, high = -ripple / 2, ripple / 2
    start, end = (low, high) if direction == "rise" else (high, low)
    after = before                       # ns at the new level before the window ends
    mean = (start * (stage_post.EDGE_WINDOW - after) + end * after) / stage_post.EDGE_WINDOW
    return start, end, mean


def ripple_case(folder, errors=None, edges=None, ripple=0.1):
    """A ripple run whose held residues are off by errors (conversion: V)."""
    errors = errors or {}
    edges = RIPPLE_EDGES if edges is None else edges
    codes = {1: (1.8, 0), 0: (0, 1.8), -1: (0, 0)}
    samples = ["supply 1.8", " ".join(stage_post.COLUMNS)]
    gaps = [" ".join(stage_post.GAP_COLUMNS)]
    level = -ripple / 2
    waves = [f"ripple {ripple}", " ".join(stage_post.EDGE_COLUMNS)]
    for index, vin in enumerate(RIPPLE_INPUTS):
        code = 1 if vin > 0.2 else -1 if vin < -0.2 else 0
        held = 2 * vin - code * 0.8 + errors.get(index, 0.0)
        d1, d0 = codes[code]
        samples.append(f"{index} {vin} {d1} {d0} {held:.6f} {held:.6f} {held:.6f} {held:.6f} "
                       f"0.9 0.9 0.8 0.8")
        for start in stage_post.GAPS:
            gaps.append(f"{index} {start} 0.89 0.91 0.6 1.2 0.6 1.2")
        if index in edges:
            start, end, mean = window(*edges[index], ripple)
            level = end
        else:
            start = end = mean = level
        waves.append(f"{index} {start!r} {end!r} {mean!r}")
    (folder / "stage_samples.txt").write_text("\n".join(samples) + "\n")
    (folder / "stage_gaps.txt").write_text("\n".join(gaps) + "\n")
    (folder / "stage_edges.txt").write_text("\n".join(waves) + "\n")
    (folder / "stage_warmup.txt").write_text(WARMUP.read_text())
    return folder / "stage_samples.txt"


@pytest.mark.parametrize("direction, before", [("rise", 3.0), ("fall", 3.0), ("rise", 5.0),
                                                ("fall", 2.0)])
def test_edge_phase_known_answer(direction, before):
    # 5 ns and 3 ns part a formula that counts from the wrong end of the window
    edge = stage_post.SupplyEdge(0, *window(direction, before))
    assert edge.direction == direction
    assert edge.before_hold == pytest.approx(before, abs=1e-9)


def test_edge_phase_from_mean():
    # rising 100 mV edge 3 ns before the hold: -50 mV for 5 ns, +50 mV for 3 ns
    edge = stage_post.SupplyEdge(0, -0.05, 0.05, -0.0125)
    assert edge.before_hold == pytest.approx(3.0, abs=1e-9)


def test_ripple_run_known_answer(tmp_path):
    path = ripple_case(tmp_path, errors={17: -1.7e-3, 27: 0.9e-3, 6: 1.2e-3})
    result = run(path)
    assert result.returncode == 0, result.stderr
    assert "settle_error_mv = 1.7000" in result.stdout
    assert "residue_error_mv = 1.7000" in result.stdout
    assert "rise 3.50" in result.stdout and "fall 5.00" in result.stdout


def test_ripple_worst_in_both_orders(tmp_path):
    for errors, worst in (({18: 1.1e-3, 26: -1.4e-3}, 1.4), ({18: 1.4e-3, 26: -1.1e-3}, 1.4)):
        path = ripple_case(tmp_path, errors=errors)
        ripple = stage_post.read_edges(tmp_path / "stage_edges.txt")
        _, _, settle = stage_post.figures(
            stage_post.read_samples(path, ripple.conversions),
            stage_post.read_gaps(tmp_path / "stage_gaps.txt", ripple.conversions),
            stage_post.read_warmup(tmp_path / "stage_warmup.txt"), ripple)
        assert settle == pytest.approx(worst, abs=1e-3)


@pytest.mark.parametrize("change, message", [
    ({25: ("rise", 4)}, r"\+rise 5 ns"),           # the 5 ns rise on +0.8 V left out
    ({28: ("fall", 8.5)}, "outside the 8 ns window"),  # a mean no single edge gives
    ({20: ("fall", 3.2)}, r"-fall 3.5 ns"),          # 0.3 ns off its phase
])
def test_ripple_coverage_fails(tmp_path, change, message):
    edges = dict(RIPPLE_EDGES)
    edges.update(change)
    result = run(ripple_case(tmp_path, edges=edges))
    assert result.returncode != 0
    assert re.search(message, result.stderr), result.stderr
    assert "settle_error_mv" not in result.stdout


def test_ripple_of_twice_the_amplitude_fails(tmp_path):
    # a wave of 200 mVpp against the 100 mVpp the deck asked for
    path = ripple_case(tmp_path, ripple=0.2)
    edges = tmp_path / "stage_edges.txt"
    edges.write_text(edges.read_text().replace("ripple 0.2", "ripple 0.1", 1))
    result = run(path)
    assert result.returncode != 0
    assert "supply level" in result.stderr


def test_wave_in_a_run_without_ripple_fails(tmp_path):
    edges = EDGES.read_text().replace("\n9 0 0 0", "\n9 0.05 -0.05 0.0125")
    (tmp_path / "edges.txt").write_text(edges)
    result = run(write(tmp_path, rows(), edges=tmp_path / "edges.txt"))
    assert result.returncode != 0
    assert "conversion 9: supply wave" in result.stderr


def test_ripple_run_of_sixteen_conversions_fails(tmp_path):
    path = ripple_case(tmp_path)
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:18]) + "\n")
    result = run(path)
    assert result.returncode != 0
    assert "expected conversions 0 to 28" in result.stderr


@pytest.mark.parametrize("damage", ["missing", "short", "garbled", "not_finite", "no_header",
                                    "bubble", "mid_level", "window_swapped", "no_gaps",
                                    "gap_missing", "gap_garbled", "no_warmup", "warmup_short",
                                    "warmup_extra", "warmup_swapped", "warmup_garbled",
                                    "warmup_not_finite", "warmup_fraction", "warmup_no_header",
                                    "warmup_wide", "no_edges", "edges_garbled", "edges_short",
                                    "edges_no_ripple", "edges_wide"])
def test_bad_input_fails(tmp_path, damage):
    lines = rows()
    if damage == "missing":
        path = tmp_path / "absent.txt"
    elif damage.startswith("edges") or damage == "no_edges":
        path = write(tmp_path, lines)
        edges = tmp_path / "stage_edges.txt"
        text = edges.read_text().splitlines()
        if damage == "no_edges":
            edges.unlink()
        else:
            if damage == "edges_garbled":
                text[-1] = "15 0 0.0.0 0"
            elif damage == "edges_short":
                text = text[:-1]
            elif damage == "edges_no_ripple":
                text = [line for line in text if not line.startswith("ripple")]
            elif damage == "edges_wide":
                text[-1] += " 0"
            edges.write_text("\n".join(text) + "\n")
    elif damage.startswith("warmup") or damage == "no_warmup":
        path = write(tmp_path, lines)
        warmup = tmp_path / "stage_warmup.txt"
        text = warmup.read_text().splitlines()
        if damage == "no_warmup":
            warmup.unlink()
        else:
            if damage == "warmup_short":
                text = text[:-1]
            elif damage == "warmup_extra":
                text.append("7 -0.447 0.9")
            elif damage == "warmup_swapped":
                text[-2], text[-1] = text[-1], text[-2]
            elif damage == "warmup_garbled":
                text[-1] = "6 -0.62.9 0.9"
            elif damage == "warmup_not_finite":
                text[-1] = "6 nan 0.9"
            elif damage == "warmup_fraction":
                text[-1] = "6.5 -0.629 0.9"
            elif damage == "warmup_no_header":
                text = [line for line in text if not line.startswith("run")]
            elif damage == "warmup_wide":
                text[-1] += " 0.9"
            warmup.write_text("\n".join(text) + "\n")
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


def test_steps_under_the_floor_are_settled():
    # microvolt steps that grow are solver noise, not drift
    drift = stage_post.warmup_drift(warmup_runs([1e-3, 0.3e-3, 3e-6, 1e-6, 2e-6, 0.0]))
    assert drift.remaining == 0.0
    assert drift.ratio is None


def test_step_just_over_the_floor_is_judged():
    with pytest.raises(stage_post.SampleError, match="still drifting"):
        stage_post.warmup_drift(warmup_runs([1e-3, 0.3e-3, 3e-6, 11e-6, 12e-6, 13e-6]))


def test_settled_warmup_prints_no_ratio(tmp_path):
    runs = warmup_runs([1e-3, 0.3e-3, 3e-6, 1e-6, 2e-6, 0.0])
    warmup = write_warmup(tmp_path / "warmup.txt", runs)
    result = run(write(tmp_path, rows(), warmup=warmup))
    assert result.returncode == 0
    assert "settled to the simulator's resolution" in result.stdout
    assert "warmup_step_ratio" not in result.stdout
    assert "warmup_drift_mv = 0.0000" in result.stdout
