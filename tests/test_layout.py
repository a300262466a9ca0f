# ============================================================================
# test_layout.py: finger placement of the ota_core layout script
# ============================================================================

import importlib.util
from collections import Counter
from pathlib import Path

import pytest

pytest.importorskip("klayout.db")

SCRIPT = Path(__file__).resolve().parent.parent / "layout" / "ota_core.py"


@pytest.fixture(scope="module")
def script():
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
