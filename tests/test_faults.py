# ============================================================================
# test_faults.py: the planted faults of the sign-off configurations
# ============================================================================
#
# Each fault is a patch that signoff applies to a copy of the project. A
# patch whose context has drifted from the cells would either fail to apply
# or apply by fuzz to the wrong lines, so each must apply exactly, with no
# fuzz and no offset, and must say in its first line that it is a
# deliberate test bug.

import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CONFIGS = sorted((ROOT / "signoff").glob("*.toml"))
FIRST_WORDS = "Deliberate test bug"


def planted_patches():
    patches = []
    for config in CONFIGS:
        patches += re.findall(r'^patch\s*=\s*"([^"]+)"', config.read_text(), re.M)
    return sorted(set(patches))


def apply(patch, tree):
    """patch's verdict on a copy: exact, or the reason it is not."""
    result = subprocess.run(["patch", "-p1", "-F0", "--dry-run", "-i", str(patch)],
                            cwd=tree, capture_output=True, text=True)
    text = result.stdout + result.stderr
    if result.returncode != 0:
        return f"fails: {text.strip()}"
    if "offset" in text or "fuzz" in text:
        return f"inexact: {text.strip()}"
    return "exact"


def copy_of(tmp_path, names):
    for name in names:
        target = tmp_path / name
        target.parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(ROOT / name, target)
    return tmp_path


def touched(patch):
    return re.findall(r"^\+\+\+ b/(\S+)", patch.read_text(), re.M)


def test_configurations_plant_faults():
    assert planted_patches(), "no [[fault]] patch in signoff/*.toml"


@pytest.mark.parametrize("name", planted_patches())
def test_patch_applies_exactly(tmp_path, name):
    patch = ROOT / name
    assert patch.is_file(), f"{name} is missing"
    assert patch.read_text().splitlines()[0].startswith(FIRST_WORDS)
    files = touched(patch)
    assert files, f"{name} changes no file"
    assert apply(patch, copy_of(tmp_path, files)) == "exact"


def test_drifted_context_is_refused(tmp_path):
    # Known answer: one context line of the cell changed under the patch
    name = "tests/faults/weak_startup.patch"
    tree = copy_of(tmp_path, touched(ROOT / name))
    cell = tree / "cells" / "bias.spice"
    text = cell.read_text()
    line = next(l for l in text.splitlines() if l.startswith("xsense"))
    cell.write_text(text.replace(line, line.replace("w=2", "w=3")))
    assert apply(ROOT / name, tree).startswith("fails")


def test_moved_lines_are_refused(tmp_path):
    # Known answer: the same lines two lines further down apply only by offset
    name = "tests/faults/weak_startup.patch"
    tree = copy_of(tmp_path, touched(ROOT / name))
    cell = tree / "cells" / "bias.spice"
    cell.write_text("* one\n* two\n" + cell.read_text())
    assert apply(ROOT / name, tree).startswith("inexact")


def test_missing_patch_fails(tmp_path):
    verdict = apply(tmp_path / "absent.patch", tmp_path)
    assert verdict.startswith("fails")
