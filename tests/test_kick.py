# ============================================================================
# test_kick.py: vcmi kick figures of bias_op on known waveforms
# ============================================================================

import math
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "kick"
FRAGMENT = ROOT / "benches" / "design" / "kick.spice"
NAMES = ("kick_5ns_mv", "kick_40ns_mv", "kick_tail_mv", "kick_overshoot_mv")


# ----------------------------------------------------------------------------
# Log parsing and runs
# ----------------------------------------------------------------------------

def parse_kick(text):
    """The four kick figures in mV; every one must be there once, as a number."""
    figures = {}
    for line in text.splitlines():
        words = line.split()
        if len(words) == 3 and words[0] in NAMES and words[1] == "=":
            if words[0] in figures:
                raise ValueError(f"{words[0]} is printed twice")
            figures[words[0]] = float(words[2])
    missing = [name for name in NAMES if name not in figures]
    if missing:
        raise ValueError(f"ngspice log lacks {', '.join(missing)}")
    return figures


def run_case(name, folder):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed, so the kick figures cannot be checked")
    shutil.copy(CASES / name, folder / name)
    shutil.copy(FRAGMENT, folder / FRAGMENT.name)
    (folder / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\n")
    result = subprocess.run(["ngspice", "-b", name], cwd=folder,
                            capture_output=True, text=True, timeout=120)
    return result.returncode, result.stdout + result.stderr


# ----------------------------------------------------------------------------
# Known waveforms
# ----------------------------------------------------------------------------

def test_exponential_recovery(tmp_path):
    code, log = run_case("exponential.sp", tmp_path)
    figures = parse_kick(log)
    assert code == 0
    assert figures["kick_5ns_mv"] == pytest.approx(-100 * math.exp(-5 / 20), abs=0.1)
    assert figures["kick_40ns_mv"] == pytest.approx(-100 * math.exp(-40 / 20), abs=0.1)
    assert figures["kick_tail_mv"] == pytest.approx(100 * math.exp(-40 / 20), abs=0.1)
    assert figures["kick_overshoot_mv"] < 0


def test_ringing_through_rest_at_40ns(tmp_path):
    figures = parse_kick(run_case("ringing.sp", tmp_path)[1])
    assert abs(figures["kick_40ns_mv"]) < 0.05
    assert figures["kick_tail_mv"] == pytest.approx(3.0, abs=0.05)
    assert figures["kick_overshoot_mv"] == pytest.approx(3.0, abs=0.05)


@pytest.mark.parametrize("name, overshoot", [("tail_low_first.sp", 2.5),
                                             ("tail_high_first.sp", 1.5)])
def test_tail_takes_the_larger_excursion(tmp_path, name, overshoot):
    figures = parse_kick(run_case(name, tmp_path)[1])
    assert figures["kick_tail_mv"] == pytest.approx(2.5, abs=0.01)
    assert figures["kick_overshoot_mv"] == pytest.approx(overshoot, abs=0.01)


# ----------------------------------------------------------------------------
# Runs that cannot give figures
# ----------------------------------------------------------------------------

def test_short_transient_fails(tmp_path):
    code, log = run_case("short.sp", tmp_path)
    assert code != 0
    with pytest.raises(ValueError):
        parse_kick(log)


def test_missing_node_fails(tmp_path):
    with pytest.raises(ValueError):
        parse_kick(run_case("no_vcmi.sp", tmp_path)[1])


def test_parse_rejects_garbled_and_doubled_lines():
    good = "\n".join(f"{name} = 1.5" for name in NAMES)
    assert parse_kick(good)["kick_tail_mv"] == 1.5
    with pytest.raises(ValueError):
        parse_kick(good.replace("kick_tail_mv = 1.5", "kick_tail_mv = 1.5x"))
    with pytest.raises(ValueError):
        parse_kick(good + "\nkick_tail_mv = 0.1")
