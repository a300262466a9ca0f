# ============================================================================
# test_decode.py: transistor decode against the RTL's truth table
# ============================================================================

import functools
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
BENCH = "decode_truth"
OUTPUTS = ("dacp", "dacpb", "dacn", "dacnb", "dacz", "daczb", "d1", "d0")
RTL = ROOT / "rtl" / "stage_code.sv"
CODE_FIELDS = ("d1", "d0", "plus", "zero", "minus")

CODE_BENCH = """`timescale 1ns / 1ps
module code_table;
  logic h, l;
  wire  d1, d0, plus, zero, minus;
  stage_code_map map (.h(h), .l(l), .d1(d1), .d0(d0),
                      .select_plus(plus), .select_zero(zero), .select_minus(minus));
  initial begin
    for (int i = 0; i < 4; i++) begin
      {h, l} = i[1:0];
      #1 $display("code h %b l %b d1 %b d0 %b plus %b zero %b minus %b",
                  h, l, d1, d0, plus, zero, minus);
    end
    $finish;
  end
endmodule
"""


# ----------------------------------------------------------------------------
# Truth table of the RTL
# ----------------------------------------------------------------------------

def read_code_table(text):
    """Return {(h, l): {field: bit}} from the code lines of the RTL run."""
    table = {}
    for line in text.splitlines():
        words = line.split()
        if not words or words[0] != "code":
            continue
        fields = dict(zip(words[1::2], words[2::2]))
        if len(words) != 15 or set(fields) != {"h", "l", *CODE_FIELDS}:
            raise ValueError(f"garbled code line: {line!r}")
        if any(value not in ("0", "1") for value in fields.values()):
            raise ValueError(f"unknown level in code line: {line!r}")
        key = (int(fields["h"]), int(fields["l"]))
        if key in table:
            raise ValueError(f"input {key} appears twice")
        table[key] = {name: int(fields[name]) for name in CODE_FIELDS}
    if len(table) != 4:
        raise ValueError(f"expected 4 codes, found {len(table)}")
    return table


@functools.lru_cache(maxsize=None)
def rtl_table():
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        pytest.fail("Icarus Verilog is not installed, so the RTL's truth table cannot be made")
    with tempfile.TemporaryDirectory() as folder:
        bench = Path(folder) / "code_table.sv"
        bench.write_text(CODE_BENCH)
        image = Path(folder) / "code_table.vvp"
        build = subprocess.run(["iverilog", "-g2012", "-s", "code_table", "-o", str(image),
                                str(bench), str(RTL)], capture_output=True, text=True)
        assert build.returncode == 0, build.stderr[-2000:]
        run = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, timeout=60)
        assert run.returncode == 0, run.stderr[-2000:]
    return read_code_table(run.stdout)


# ----------------------------------------------------------------------------
# Truth table and output reader
# ----------------------------------------------------------------------------

# The transistor decode gates each select with phi2, and its code outputs
# are not gated.
def expected(h, l, phi2):
    code = rtl_table()[(h, l)]
    values = {
        "dacp": code["plus"] & phi2,
        "dacn": code["minus"] & phi2,
        "dacz": code["zero"] & phi2,
        "d1": code["d1"],
        "d0": code["d0"],
    }
    for name in ("dacp", "dacn", "dacz"):
        values[name + "b"] = 1 - values[name]
    return values


def logic_level(value, supply):
    if value >= 0.8 * supply:
        return 1
    if value <= 0.2 * supply:
        return 0
    raise ValueError(f"level {value} V is neither high nor low")


def read_states(text, supply):
    """Return {(h, l, phi2): {output: level}} from the bench's state lines."""
    states = {}
    for line in text.splitlines():
        words = line.split()
        if not words or words[0] != "state":
            continue
        if len(words) != 2 + 2 * (3 + len(OUTPUTS)):
            raise ValueError(f"garbled state line: {line!r}")
        fields = dict(zip(words[2::2], words[3::2]))
        missing = {"h", "l", "phi2", *OUTPUTS} - fields.keys()
        if missing:
            raise ValueError(f"state line lacks {sorted(missing)}: {line!r}")
        levels = {name: logic_level(float(value), supply) for name, value in fields.items()}
        key = (levels["h"], levels["l"], levels["phi2"])
        if key in states:
            raise ValueError(f"input {key} appears twice")
        states[key] = {name: levels[name] for name in OUTPUTS}
    if len(states) != 8:
        raise ValueError(f"expected 8 input states, found {len(states)}")
    return states


def mismatches(states):
    found = []
    for key, levels in sorted(states.items()):
        want = expected(*key)
        for name in OUTPUTS:
            if levels[name] != want[name]:
                found.append(f"h l phi2 = {key}: {name} is {levels[name]}, expected {want[name]}")
    return found


# ----------------------------------------------------------------------------
# Reader checks on known text
# ----------------------------------------------------------------------------

def state_line(step, key, levels, supply=1.8):
    h, l, phi2 = key
    words = [f"state {step} h {h * supply} l {l * supply} phi2 {phi2 * supply}"]
    words += [f"{name} {levels[name] * supply}" for name in OUTPUTS]
    return " ".join(words)


def good_text():
    keys = [(h, l, phi2) for h in (0, 1) for l in (0, 1) for phi2 in (0, 1)]
    return "\n".join(state_line(i, key, expected(*key)) for i, key in enumerate(keys))


def test_reader_accepts_known_table():
    assert mismatches(read_states(good_text(), 1.8)) == []


def test_reader_catches_swapped_selects():
    text = good_text().replace("dacp 1.8 dacpb 0.0 dacn 0.0 dacnb 1.8",
                               "dacp 0.0 dacpb 1.8 dacn 1.8 dacnb 0.0")
    assert mismatches(read_states(text, 1.8)) == [
        "h l phi2 = (1, 1, 1): dacp is 0, expected 1",
        "h l phi2 = (1, 1, 1): dacpb is 1, expected 0",
        "h l phi2 = (1, 1, 1): dacn is 1, expected 0",
        "h l phi2 = (1, 1, 1): dacnb is 0, expected 1",
    ]


def test_reader_rejects_missing_state():
    text = "\n".join(good_text().splitlines()[:-1])
    with pytest.raises(ValueError, match="expected 8"):
        read_states(text, 1.8)


def test_reader_rejects_garbled_line():
    lines = good_text().splitlines()
    lines[3] = lines[3][:40]
    with pytest.raises(ValueError, match="garbled"):
        read_states("\n".join(lines), 1.8)


def test_reader_rejects_middle_level():
    text = good_text().replace("d1 1.8", "d1 0.9", 1)
    with pytest.raises(ValueError, match="neither"):
        read_states(text, 1.8)


def test_reader_rejects_empty_output():
    with pytest.raises(ValueError):
        read_states("", 1.8)


# ----------------------------------------------------------------------------
# Reader of the RTL's table on known text
# ----------------------------------------------------------------------------

CODE_TEXT = """code h 0 l 0 d1 0 d0 0 plus 0 zero 0 minus 1
code h 0 l 1 d1 0 d0 1 plus 0 zero 1 minus 0
code h 1 l 0 d1 0 d0 1 plus 0 zero 1 minus 0
code h 1 l 1 d1 1 d0 0 plus 1 zero 0 minus 0
"""


def test_code_reader_accepts_known_table():
    table = read_code_table(CODE_TEXT)
    assert table[(1, 1)] == {"d1": 1, "d0": 0, "plus": 1, "zero": 0, "minus": 0}
    assert table[(0, 0)]["minus"] == 1 and table[(1, 0)]["zero"] == 1


def test_code_reader_rejects_unknown_level():
    with pytest.raises(ValueError, match="unknown"):
        read_code_table(CODE_TEXT.replace("plus 1 zero", "plus x zero"))


def test_code_reader_rejects_missing_code():
    with pytest.raises(ValueError, match="expected 4"):
        read_code_table(CODE_TEXT.split("code h 1 l 1")[0])


def test_code_reader_rejects_garbled_line():
    with pytest.raises(ValueError, match="garbled"):
        read_code_table(CODE_TEXT.replace(" minus 0\n", "\n", 1))


# ----------------------------------------------------------------------------
# Transistor decode at the typical corner
# ----------------------------------------------------------------------------

def test_decode_truth_tt():
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed, so the decode cannot be checked")
    folder = ROOT / "build" / "design" / BENCH
    folder.mkdir(parents=True, exist_ok=True)
    header = subprocess.run([sys.executable, str(ROOT / "scripts" / "header.py"), "tt"],
                            capture_output=True, text=True, check=True).stdout
    (folder / "hdr.spice").write_text(header)
    (folder / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\n")
    supply = float(header.split(".param vdd=")[1].split()[0])

    run = subprocess.run(["ngspice", "-b", f"../../../benches/design/{BENCH}.sp"],
                         cwd=folder, capture_output=True, text=True, timeout=600)
    assert run.returncode == 0, run.stderr[-2000:]
    assert mismatches(read_states(run.stdout, supply)) == []
    assert "positions_on_max = 1" in run.stdout
