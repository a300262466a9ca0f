#!/usr/bin/env python3
# ============================================================================
# plots.py: datasheet curves from a sign-off run
# ============================================================================

import math
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import ac_post  # noqa: E402
import stage_post  # noqa: E402

CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold", "fs_hot"]


def loop_curve(folder, state, mode):
    voltage = ac_post.read_complex(folder / f"loop_{state}_tv_{mode}.txt")
    current = ac_post.read_complex(folder / f"loop_{state}_ti_{mode}.txt")
    gains = [ac_post.loop_gain(tv, ti) for tv, ti in
             zip(voltage[f"tv_{mode}"], current[f"ti_{mode}"])]
    magnitudes = [20 * math.log10(abs(gain)) for gain in gains]
    return voltage["frequency"], magnitudes, ac_post.unwrapped_phases(gains)


def loop_plot(run, target):
    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(6, 4.5))
    for corner in CORNERS:
        folder = run / "spec" / "loop" / corner
        frequency, magnitude, phase = loop_curve(folder, "amplify", "diff")
        top.semilogx(frequency, magnitude, label=corner)
        bottom.semilogx(frequency, phase, label=corner)
    top.axhline(0, color="gray", linewidth=0.5)
    top.set_ylabel("|T| (dB)")
    top.set_ylim(-40, 100)
    bottom.set_ylabel("phase of T (deg)")
    bottom.set_xlabel("frequency (Hz)")
    bottom.set_ylim(-270, 0)
    top.legend(fontsize=8)
    top.set_title("Differential loop gain, amplify phase (core extracted)", fontsize=10)
    figure.tight_layout()
    figure.savefig(target, dpi=90)


def stage_plot(run, target):
    figure, axis = plt.subplots(figsize=(6, 3.2))
    for name, label in (("tt", "tt"), ("tt_ripple_0.1", "tt, 100 mVpp ripple"),
                        ("ss_cold", "ss_cold"), ("ss_hot", "ss_hot"), ("fs_hot", "fs_hot")):
        path = run / "spec" / "stage" / name / "stage_samples.txt"
        conversions = stage_post.read_samples(path)
        axis.plot([c.index for c in conversions], [c.error * 1e3 for c in conversions],
                  marker="o", markersize=3, label=label)
    for limit in (1.6, -1.6):
        axis.axhline(limit, color="red", linewidth=0.8)
    axis.set_xlabel("conversion")
    axis.set_ylabel("residue error (mV)")
    axis.legend(fontsize=8, ncol=2)
    axis.set_title("Residue error per conversion (core extracted)", fontsize=10)
    figure.tight_layout()
    figure.savefig(target, dpi=90)


def main(argv):
    run = Path(argv[1]) if len(argv) > 1 else ROOT / "build" / "signoff" / "wurfold"
    target = ROOT / "doc" / "plots"
    target.mkdir(parents=True, exist_ok=True)
    try:
        loop_plot(run, target / "loop_gain.png")
        stage_plot(run, target / "residue_error.png")
    except (ac_post.BenchError, stage_post.SampleError, KeyError) as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
