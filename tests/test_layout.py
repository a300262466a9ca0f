# ============================================================================
# test_layout.py: device table and placement of the ota_core layout
# ============================================================================

import ast
import importlib.util
import math
from collections import Counter
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "layout" / "ota_core.py"
CELL = ROOT / "cells" / "ota_core.spice"
CASES = ROOT / "tests" / "cases"


@pytest.fixture(scope="module")
def script():
    pytest.importorskip("klayout.db")
    spec = importlib.util.spec_from_file_location("ota_core_layout", SCRIPT)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def rows(script):
    built, halves = [], {}
    for group, gates, segments in script.ROWS:
        key = tuple(tuple(names) for names, _ in segments)
        built.append(script.build_row(group, gates, segments, halves.get(key, 0)))
        halves[key] = halves.get(key, 0) + 1
    return built


def finger_centres(script, row):
    centres = {}
    for island in row["islands"]:
        for k, (name, _) in enumerate(island["fingers"]):
            if name:
                centres.setdefault(name, []).append(script.finger_x(island, k) + island["length"] / 2)
    return centres


# ----------------------------------------------------------------------------
# Device table against the schematic
# ----------------------------------------------------------------------------
# The table is read from the script's text, so this check runs without
# klayout. Bodies are not in the table: every nfet sits on vss and every
# pfet on vdd.

def table_devices(text):
    tables = {}
    for node in ast.parse(text).body:
        if isinstance(node, ast.Assign) and len(node.targets) == 1 and isinstance(node.targets[0], ast.Name):
            tables[node.targets[0].id] = node.value
    tables = {name: ast.literal_eval(tables[name]) for name in ("DEVICES", "CAPACITORS")}
    devices = {}
    for name, model, w, l, fingers, drain, gate, source in tables["DEVICES"]:
        body = "vss" if model.startswith("nfet") else "vdd"
        devices[name] = (model, w, l, fingers, (drain, gate, source, body))
    for name, w, l, top, bottom in tables["CAPACITORS"]:
        devices[name] = ("cap_mim_m3_1", w, l, 1, (top, bottom))
    return devices


def schematic_devices(path):
    """Instances of the ota_core subcircuit as (model, w, l, nf, nets)."""
    lines = []
    for line in Path(path).read_text().splitlines():
        line = line.split("$")[0].strip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line and not line.startswith("*"):
            lines.append(line)

    starts = [k for k, line in enumerate(lines) if line.lower().split()[:2] == [".subckt", "ota_core"]]
    if len(starts) != 1:
        raise ValueError(f"{path}: expected one .subckt ota_core, found {len(starts)}")
    ends = [k for k in range(starts[0], len(lines)) if lines[k].lower().startswith(".ends")]
    if not ends:
        raise ValueError(f"{path}: ota_core has no .ends")

    devices = {}
    for line in lines[starts[0] + 1:ends[0]]:
        words = line.split()
        name = words[0].lower()
        if not name.startswith("x"):
            raise ValueError(f"{path}: unexpected line: {line}")
        models = [k for k, word in enumerate(words) if word.startswith("sky130_fd_pr__")]
        if len(models) != 1:
            raise ValueError(f"{path}: no model on {name}")
        model, nets = words[models[0]].removeprefix("sky130_fd_pr__"), tuple(words[1:models[0]])
        if len(nets) != (2 if model.startswith("cap_") else 4):
            raise ValueError(f"{path}: {name} has {len(nets)} terminals")
        parameters = {}
        for word in words[models[0] + 1:]:
            key, sign, value = word.partition("=")
            if not sign:
                raise ValueError(f"{path}: {name}: unreadable parameter {word}")
            parameters[key.lower()] = float(value)
        if "w" not in parameters or "l" not in parameters:
            raise ValueError(f"{path}: {name} has no w or l")
        if name in devices:
            raise ValueError(f"{path}: {name} appears twice")
        fingers = parameters.get("nf", 1)
        if fingers != int(fingers):
            raise ValueError(f"{path}: {name} has nf = {fingers}")
        devices[name] = (model, parameters["w"], parameters["l"], int(fingers), nets)
    if not devices:
        raise ValueError(f"{path}: ota_core holds no devices")
    return devices


def differences(table, schematic):
    found = []
    for name in sorted(table.keys() | schematic.keys()):
        if name not in schematic:
            found.append(f"{name}: missing from the schematic")
        elif name not in table:
            found.append(f"{name}: missing from the layout table")
        else:
            (model, w, l, fingers, nets), expected = table[name], schematic[name]
            if (model, fingers, nets) != (expected[0], expected[3], expected[4]) or \
                    not math.isclose(w, expected[1], rel_tol=1e-6) or \
                    not math.isclose(l, expected[2], rel_tol=1e-6):
                found.append(f"{name}: layout {table[name]}, schematic {expected}")
    return found


def edited_cell(tmp_path, name, old, new):
    """Copy of the schematic with one word of one instance replaced."""
    lines = CELL.read_text().splitlines()
    rows = [k for k, line in enumerate(lines) if line.split()[:1] == [name]]
    assert len(rows) == 1
    words = lines[rows[0]].split()
    assert words.count(old) == 1
    if new is None:
        del lines[rows[0]]
    else:
        lines[rows[0]] = " ".join(new if word == old else word for word in words)
    path = tmp_path / "ota_core.spice"
    path.write_text("\n".join(lines) + "\n")
    return path


def test_device_table_equals_the_schematic():
    table = table_devices(SCRIPT.read_text())
    schematic = schematic_devices(CELL)
    assert len(schematic) > 60
    assert differences(table, schematic) == []


@pytest.mark.parametrize("name, old, new", [
    ("xm7", "w=286", "w=143"),
    ("xm3", "l=0.35", "l=0.5"),
    ("xm9", "nf=20", "nf=10"),
    ("xshortn", "sky130_fd_pr__nfet_03v3_nvt", "sky130_fd_pr__nfet_01v8"),
    ("xm6c", "vbnc", "vbcn"),
    ("xmr3", "vss", "vdd"),
    ("xccp", "w=10", "w=12"),
    ("xm4b", "a1", None),
])
def test_schematic_edit_is_caught(tmp_path, name, old, new):
    found = differences(table_devices(SCRIPT.read_text()), schematic_devices(edited_cell(tmp_path, name, old, new)))
    assert [line.split(":")[0] for line in found] == [name]


@pytest.mark.parametrize("field, value", [(0, "pfet_01v8_lvt"), (1, 55), (2, 1), (3, 5),
                                          (4, ("d10", "b1", "vdd", "vdd"))])
def test_table_edit_is_caught(field, value):
    table = table_devices(SCRIPT.read_text())
    entry = list(table["xm10"])
    entry[field] = value
    table["xm10"] = tuple(entry)
    del table["xcl2"]
    found = differences(table, schematic_devices(CELL))
    assert [line.split(":")[0] for line in found] == ["xcl2", "xm10"]
    assert "missing from the layout table" in found[0]


def test_missing_cell_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        schematic_devices(tmp_path / "ota_core.spice")


@pytest.mark.parametrize("case", ["ota_core_garbled.spice", "ota_core_truncated.spice"])
def test_garbled_cell_fails(case):
    with pytest.raises(ValueError):
        schematic_devices(CASES / case)


# ----------------------------------------------------------------------------
# Placement
# ----------------------------------------------------------------------------

def test_every_finger_is_drawn_once(script):
    drawn = Counter()
    for row in rows(script):
        for island in row["islands"]:
            drawn.update(name for name, _ in island["fingers"] if name)
    assert drawn == {name: spec["fingers"] for name, spec in script.device.items()}


def test_quad_shares_one_centroid(script):
    quad = ["xm1", "xm1a", "xm2", "xm2a"]
    centroids = {}
    for row in rows(script):
        for name, xs in finger_centres(script, row).items():
            if name in quad:
                centroids.setdefault(name, []).extend(x - row["length"] / 2 for x in xs)
    offsets = [sum(xs) / len(xs) for xs in centroids.values()]
    assert len(offsets) == 4
    assert max(offsets) - min(offsets) < 1


def test_matched_rows_end_in_dummies_on_the_rail(script):
    for row, (group, _, segments) in zip(rows(script), script.ROWS):
        if all(arrangement == "plain" for _, arrangement in segments):
            continue
        rail = script.GROUPS[group]
        for end in (row["islands"][0], row["islands"][-1]):
            assert end["fingers"] == [(None, rail)]
            assert end["strips"] == [rail, rail]


def test_partner_spines_mirror_about_vdd(script):
    points = [("vdd", 500, 0), ("vdd", 500, 9000),
              ("a1", 300, 0), ("a1", 300, 5000),
              ("a2", 900, 1000), ("a2", 900, 6000),
              ("tail", 450, 0), ("tail", 450, 4000)]
    spines = script.place_spines(points, (0, 20000))
    middle = spines["vdd"]["x"]
    assert middle == 10000
    assert spines["a1"]["x"] + spines["a2"]["x"] == 2 * middle
    assert (spines["a1"]["low"], spines["a1"]["high"]) == (spines["a2"]["low"], spines["a2"]["high"])
    assert spines["a1"]["x"] != spines["a2"]["x"]


def test_shared_strips_keep_their_nets(script):
    for row in rows(script):
        for island in row["islands"]:
            for k, (name, _) in enumerate(island["fingers"]):
                if name:
                    spec = script.device[name]
                    assert {island["strips"][k], island["strips"][k + 1]} == {spec["drain"], spec["source"]}


# ----------------------------------------------------------------------------
# Bad tables
# ----------------------------------------------------------------------------

def test_unknown_device_fails(script):
    with pytest.raises(KeyError):
        script.build_row("nmos", "up", [(["xm99"], "plain")], 0)
