# ============================================================================
# test_gm.py: ota_core Gm from ngspice against relation (12)
# ============================================================================

import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
import rfc  # noqa: E402

DECK = ROOT / "tests" / "cases" / "ota_gm.sp"
CELL = ROOT / "cells" / "ota_core.spice"
DEVICES = ("m1", "m1a", "m3", "m3a", "m3b", "m3c", "m9", "m9a", "m9b")


# ----------------------------------------------------------------------------
# Log parsing
# ----------------------------------------------------------------------------

def parse_gm(text):
    """Device gm and the total Gm, in siemens, from the deck's echo lines."""
    device, total = {}, None
    for line in text.splitlines():
        words = line.split()
        if len(words) != 3 or words[0] != "gm":
            continue
        value = float(words[2])
        if words[1] == "total":
            total = value
        else:
            device[words[1].removeprefix("x")] = value
    missing = [name for name in DEVICES if name not in device]
    if missing or total is None:
        raise ValueError(f"ngspice log lacks gm of {', '.join(missing) or 'the whole OTA'}")
    return device, total


def run_deck(folder):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed, so the Gm check cannot run")
    header = subprocess.run([sys.executable, str(ROOT / "scripts" / "header.py"), "tt"],
                            capture_output=True, text=True, check=True).stdout
    (folder / "hdr.spice").write_text(header)
    # same compatibility mode as the sign-off runs, which reads nf= as they do
    (folder / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\n")
    shutil.copy(CELL, folder / "ota_core.spice")
    shutil.copy(DECK, folder / DECK.name)
    result = subprocess.run(["ngspice", "-b", DECK.name], cwd=folder,
                            capture_output=True, text=True, timeout=300)
    return result.stdout + result.stderr


# ----------------------------------------------------------------------------
# Parser on known text
# ----------------------------------------------------------------------------

KNOWN = "\n".join([f"gm x{name} 1e-3" for name in DEVICES] + ["gm total 2e-3"])


def test_parse_known_text():
    device, total = parse_gm(KNOWN)
    assert device["m9b"] == 1e-3
    assert total == 2e-3


def test_parse_rejects_missing_device():
    with pytest.raises(ValueError):
        parse_gm(KNOWN.replace("gm xm3c 1e-3\n", ""))


def test_parse_rejects_garbled_value():
    with pytest.raises(ValueError):
        parse_gm(KNOWN.replace("gm total 2e-3", "gm total 2e-3x"))


def test_relation_on_hand_values():
    # gm3a - gm3b = gm9a - gm9b = 0.5 mS, so Gm = 1 + 1 / 0.5 (2 + 1 / 0.5 * 2) = 13 mS
    gm = dict(m1=1e-3, m1a=1e-3, m3=2e-3, m3a=1e-3, m3b=0.5e-3, m3c=1e-3,
              m9=2e-3, m9a=1e-3, m9b=0.5e-3)
    assert rfc.gm_from_devices(gm) == pytest.approx(13e-3, rel=1e-9)


# ----------------------------------------------------------------------------
# ngspice against relation (12)
# ----------------------------------------------------------------------------

def test_gm_matches_relation(tmp_path):
    device, total = parse_gm(run_deck(tmp_path))
    predicted = rfc.gm_from_devices(device)
    # Known answer: the recycling paths give several times gm1.
    assert total > 5 * device["m1"]
    assert predicted == pytest.approx(total, rel=0.25)
