# ============================================================================
# test_crossings_table.py: the block tables of doc/crossings.rst
# ============================================================================

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
import crossings_table  # noqa: E402

CASE = ROOT / "tests" / "cases" / "crossings_results.txt"


def test_tables_group_by_block_in_order(capsys):
    assert crossings_table.main(["crossings_table.py", str(CASE)]) == 0
    out = capsys.readouterr().out
    assert out.index("ota_core (ota_op)") < out.index("bias (bias_op)") < out.index("stage (stage)")
    ota = out[out.index("ota_core (ota_op)"):out.index("bias (bias_op)")]
    assert "ss_1p62v_85c  fail     worst_vds_margin_mv=-75.0" in ota
    assert "bias_op" not in ota.split("\n", 2)[2]


def test_rules_cover_the_widest_cell(capsys):
    crossings_table.main(["crossings_table.py", str(CASE)])
    lines = capsys.readouterr().out.splitlines()
    at = lines.index("bias (bias_op)")
    rule, row = lines[at + 3], lines[at + 6]
    assert len(rule) >= len(row)


def test_missing_file_fails(tmp_path):
    assert crossings_table.main(["crossings_table.py", str(tmp_path / "none.txt")]) == 1


def test_garbled_line_fails(tmp_path):
    bad = tmp_path / "results.txt"
    bad.write_text(CASE.read_text() + "tt_1p62v_85c broken\n")
    with pytest.raises(ValueError):
        crossings_table.read_results(bad)
    assert crossings_table.main(["crossings_table.py", str(bad)]) == 1


def test_header_is_required(tmp_path):
    bad = tmp_path / "results.txt"
    bad.write_text("\n".join(CASE.read_text().splitlines()[1:]) + "\n")
    assert crossings_table.main(["crossings_table.py", str(bad)]) == 1
