# ============================================================================
# test_startup_post.py: start-up error figures from ngspice logs
# ============================================================================

import os
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "startup"
SCRIPT = ROOT / "benches" / "startup_post.py"


def run_post(case, corner="tt"):
    """Run the post script in a folder whose run.log is the case file."""
    with tempfile.TemporaryDirectory() as folder:
        source = CASES / f"{case}.txt"
        if source.exists():
            shutil.copy(source, Path(folder) / "run.log")
        environment = dict(os.environ, SIGNOFF_DIR=folder, SIGNOFF_CORNER=corner)
        return subprocess.run([sys.executable, str(SCRIPT)], env=environment,
                              capture_output=True, text=True)


def figures(output):
    return {name.strip(): float(value) for name, value in
            (line.split("=") for line in output.splitlines())}


# ----------------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------------

def test_good_log_gives_known_errors():
    result = run_post("good")
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert values["fast_error_pct"] == pytest.approx(1.0053, abs=1e-3)
    assert values["slow_error_pct"] == pytest.approx(0.0, abs=1e-6)


def test_hung_reference_reads_near_hundred_percent():
    values = figures(run_post("hung").stdout)
    assert values["fast_error_pct"] == pytest.approx(99.997, abs=1e-2)
    assert values["slow_error_pct"] == pytest.approx(50.0, abs=1e-3)


# ----------------------------------------------------------------------------
# Refusals
# ----------------------------------------------------------------------------

def test_doubled_pinned_current_is_refused():
    result = run_post("doubled")
    assert result.returncode != 0
    assert not result.stdout.strip()
    assert "30%" in result.stderr


def test_missing_figure_fails():
    result = run_post("missing")
    assert result.returncode != 0
    assert "i_slow_ua" in result.stderr


def test_garbled_figure_fails():
    assert run_post("garbled").returncode != 0


def test_missing_log_fails():
    assert run_post("absent").returncode != 0


def test_unknown_corner_fails():
    assert run_post("good", corner="nokit").returncode != 0
