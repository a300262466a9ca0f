# ============================================================================
# test_logic_counts.py: count lines of the logic testbenches
# ============================================================================

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tb"))

from logic import FigureError, read_count  # noqa: E402

RUN = """FAIL 148.0 ns before phi2: d1 d0 = 00
checks made: 107
bench_failures = 3
- tb/stage_code_tb.sv:248: Verilog $finish
"""


def test_known_count():
    assert read_count(RUN, "bench_failures") == 3


def test_other_name_ignored():
    assert read_count(RUN + "reset_unknowns = 7\n", "bench_failures") == 3


def test_missing_count_rejected():
    with pytest.raises(FigureError, match="0 lines"):
        read_count(RUN.replace("bench_failures = 3\n", ""), "bench_failures")


def test_repeated_count_rejected():
    with pytest.raises(FigureError, match="2 lines"):
        read_count(RUN + "bench_failures = 0\n", "bench_failures")


@pytest.mark.parametrize("value", ["x", "-1", "1.5", ""])
def test_garbled_count_rejected(value):
    with pytest.raises(FigureError):
        read_count(RUN.replace("= 3", f"= {value}"), "bench_failures")
