# ============================================================================
# test_ac_post.py: figures of the small-signal benches
# ============================================================================

import cmath
import math
import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import ac_post  # noqa: E402

OP = ROOT / "tests" / "cases" / "op_valid.txt"
OP_SWING = ROOT / "tests" / "cases" / "op_full_swing.txt"


def values(path=OP):
    return dict(line.split() for line in Path(path).read_text().splitlines())


def write_values(path, entries):
    path.write_text("".join(f"{name} {value}\n" for name, value in entries.items()))


def flipped(entries):
    """The full-swing point with its two sides exchanged."""
    swapped = dict(entries)
    for left, right in (("voutp", "voutn"), ("fold1", "fold2"), ("a1", "a2"), ("b1", "b2"),
                        ("d3a", "d4a"), ("d3b", "d4b"), ("d3c", "d4c"), ("d9a", "d10a"),
                        ("d9b", "d10b"), ("d9", "d10")):
        swapped[left], swapped[right] = entries[right], entries[left]
    swapped["vod"] = str(-float(entries["vod"]))
    if "vinjp" in entries:
        swapped["vinjp"] = str(-float(entries["vinjp"]))
    return swapped


def gain_folder(tmp_path, mid=-4000 + 1j, plus=-1400 + 0j, minus=-1420 + 0j,
                swing=None):
    shutil.copy(OP, tmp_path / "op_mid.txt")
    swing = values(OP_SWING) if swing is None else swing
    write_values(tmp_path / "op_plus.txt", swing)
    write_values(tmp_path / "op_minus.txt", flipped(swing))
    for case, ratio in (("mid", mid), ("plus", plus), ("minus", minus)):
        write_table(tmp_path / f"gain_{case}.txt", [1.0, 10.0, 100.0],
                    {"a": [2 * ratio, ratio, ratio * 0.999]})
    return tmp_path


def write_table(path, frequencies, vectors):
    header = ["frequency"] + [name for name in vectors for _ in (0, 1)]
    lines = [" ".join(header)]
    for index, frequency in enumerate(frequencies):
        fields = [f"{frequency:.8e}"]
        for values in vectors.values():
            fields += [f"{values[index].real:.10e}", f"{values[index].imag:.10e}"]
        lines.append(" ".join(fields))
    path.write_text("\n".join(lines) + "\n")


def sweep(start=1.0, stop=1e10, per_decade=200):
    count = int(round(math.log10(stop / start) * per_decade))
    return [start * 10 ** (index / per_decade) for index in range(count + 1)]


def two_pole(frequency, dc=57735.0, first=1e3, second=86.6025e6):
    """Crosses unity near 50 MHz with 60 deg of margin."""
    return dc / ((1 + 1j * frequency / first) * (1 + 1j * frequency / second))


def injections(loop, ratio=0.3):
    """Tv and Ti of a loop with output-to-input impedance ratio 'ratio'."""
    forward = loop * (1 + ratio)
    return forward + ratio, (1 + forward) / ratio


def run(bench, folder, env=None):
    return subprocess.run([sys.executable, str(ROOT / "benches" / "ac_post.py"), bench,
                           str(folder)], capture_output=True, text=True, env=env)


def figure(output, name):
    for line in output.splitlines():
        if line.startswith(f"{name} = "):
            return float(line.split("=")[1])
    raise AssertionError(f"{name} not printed")


def mirror_response(frequency, natural=350e6, quality=1.3, zero=400e6, pole=3e9):
    """Diode node of a mirror with a deep-triode gate: a pair, its zero and a far pole."""
    s = 1j * frequency
    pair = 1 + s / (quality * natural) + (s / natural) ** 2
    return 1.4 * (1 + s / zero) / (pair * (1 + s / pole))


def loop_folder(tmp_path, amplify_cm=two_pole, sampling_cm=two_pole, diff=two_pole,
                mirror=mirror_response):
    for state in ("amplify", "sampling"):
        shutil.copy(OP, tmp_path / f"op_{state}.txt")
    frequencies = sweep()
    for state in ("amplify", "sampling"):
        write_table(tmp_path / f"loop_{state}_mirror.txt", frequencies,
                    {"mirror": [mirror(f) for f in frequencies]})
    shapes = {("amplify", "diff"): diff, ("amplify", "cm"): amplify_cm,
              ("sampling", "diff"): diff, ("sampling", "cm"): sampling_cm}
    for (state, mode), shape in shapes.items():
        pairs = [injections(shape(f)) for f in frequencies]
        for index, quantity in enumerate(("tv", "ti")):
            name = f"{quantity}_{mode}"
            write_table(tmp_path / f"loop_{state}_{name}.txt", frequencies,
                        {name: [pair[index] for pair in pairs]})
    return tmp_path


def test_double_injection_recovers_the_loop():
    for frequency in (10.0, 1e6, 5e7):
        loop = two_pole(frequency)
        assert ac_post.loop_gain(*injections(loop)) == pytest.approx(loop, rel=1e-9)


def test_phase_margin_known_answer():
    frequencies = sweep()
    crossover, margin = ac_post.phase_margin(frequencies, [two_pole(f) for f in frequencies])
    assert crossover == pytest.approx(50e6, rel=0.01)
    assert margin == pytest.approx(60.0, abs=0.3)


def test_phase_margin_of_a_third_pole():
    frequencies = sweep()
    gains = [two_pole(f) / (1 + 1j * f / 200e6) for f in frequencies]
    _, margin = ac_post.phase_margin(frequencies, gains)
    assert 40 < margin < 50


def test_phase_margin_of_a_peak_beyond_crossover():
    # A resonant pair at 300 MHz with a Q of 20 lifts the loop gain back
    # above unity after the 50 MHz crossing; the loop rings there, so the
    # margin is the one at the later crossing, not the 60 deg of the first.
    def peaked(frequency):
        ratio = frequency / 300e6
        return two_pole(frequency) / (1 - ratio * ratio + 1j * ratio / 20)

    frequencies = sweep()
    crossover, margin = ac_post.phase_margin(frequencies, [peaked(f) for f in frequencies])
    assert 250e6 < crossover < 350e6
    assert margin < 0


def synthetic(points):
    frequencies = [point[0] for point in points]
    gains = [point[1] * cmath.exp(1j * math.radians(point[2])) for point in points]
    return frequencies, gains


def test_worst_crossing_in_both_orders():
    # Two downward crossings: 30 deg then 60 deg, and 60 deg then 30 deg.
    first_worse = synthetic([(1e3, 10, -10), (1e6, 10, -150), (2e6, 0.1, -150),
                             (3e6, 10, -120), (4e6, 0.1, -120)])
    second_worse = synthetic([(1e3, 10, -10), (1e6, 10, -120), (2e6, 0.1, -120),
                              (3e6, 10, -150), (4e6, 0.1, -150)])
    crossover, margin = ac_post.phase_margin(*first_worse)
    assert margin == pytest.approx(30.0, abs=1e-6)
    assert 1e6 < crossover < 2e6
    crossover, margin = ac_post.phase_margin(*second_worse)
    assert margin == pytest.approx(30.0, abs=1e-6)
    assert 3e6 < crossover < 4e6


@pytest.mark.parametrize("natural, quality", [(350e6, 1.3), (175e6, 2.0), (520e6, 0.8)])
def test_mirror_pair_known_answer(natural, quality):
    frequencies = sweep()
    response = [mirror_response(f, natural, quality) for f in frequencies]
    found, found_quality = ac_post.mirror_pair(frequencies, response, 100e6)
    assert found == pytest.approx(natural, rel=0.01)
    assert found_quality == pytest.approx(quality, rel=0.03)


def test_mirror_pair_ratio_printed(tmp_path):
    result = run("loop", loop_folder(tmp_path))
    assert result.returncode == 0, result.stderr
    crossover = 50e6 * 0.99
    ratio = figure(result.stdout, "mirror_pair_ratio")
    assert ratio == pytest.approx(350e6 / crossover, rel=0.03)
    slow = run("loop", loop_folder(tmp_path, mirror=lambda f: mirror_response(f, 175e6)))
    assert figure(slow.stdout, "mirror_pair_ratio") == pytest.approx(ratio / 2, rel=0.03)


def test_mirror_without_pair_fails():
    frequencies = sweep()
    response = [1.4 * (1 + 1j * f / 400e6)
                / ((1 + 1j * f / 200e6) * (1 + 1j * f / 900e6) * (1 + 1j * f / 3e9))
                for f in frequencies]
    with pytest.raises(ac_post.BenchError, match="no complex pole pair"):
        ac_post.mirror_pair(frequencies, response, 100e6)


def test_mirror_pair_fit_that_misses_fails():
    frequencies = sweep()
    response = [mirror_response(f) * mirror_response(f, 150e6, 4.0, 1e12, 1e12) / 1.4
                for f in frequencies]
    with pytest.raises(ac_post.BenchError, match="misses the response"):
        ac_post.mirror_pair(frequencies, response, 100e6)


def test_mirror_pair_needs_its_band(tmp_path):
    frequencies = sweep(stop=5e8)
    response = [mirror_response(f) for f in frequencies]
    with pytest.raises(ac_post.BenchError, match="does not span"):
        ac_post.mirror_pair(frequencies, response, 100e6)
    folder = loop_folder(tmp_path)
    (folder / "loop_amplify_mirror.txt").unlink()
    result = run("loop", folder)
    assert result.returncode != 0
    assert "mirror_pair_ratio" not in result.stdout


def test_inverted_loop_fails():
    frequencies = sweep()
    with pytest.raises(ac_post.BenchError, match="not negative feedback"):
        ac_post.phase_margin(frequencies, [-two_pole(f) for f in frequencies])


def test_lower_common_mode_margin_in_both_orders(tmp_path):
    def worse(frequency):
        return two_pole(frequency) / (1 + 1j * frequency / 150e6)

    result = run("loop", loop_folder(tmp_path, sampling_cm=worse))
    assert result.returncode == 0, result.stderr
    low = figure(result.stdout, "pm_cm_deg")
    assert low < 50
    assert figure(result.stdout, "pm_diff_deg") == pytest.approx(60.0, abs=0.3)
    result = run("loop", loop_folder(tmp_path, amplify_cm=worse))
    assert figure(result.stdout, "pm_cm_deg") == pytest.approx(low, abs=1e-3)


def test_gain_known_answer(tmp_path):
    result = run("gain", gain_folder(tmp_path))
    assert result.returncode == 0, result.stderr
    assert figure(result.stdout, "dc_gain_db") == pytest.approx(72.04, abs=0.01)
    assert figure(result.stdout, "dc_gain_plus_db") == pytest.approx(62.92, abs=0.01)
    assert figure(result.stdout, "dc_gain_minus_db") == pytest.approx(63.05, abs=0.01)


def test_full_swing_sides_are_not_swapped(tmp_path):
    folder = gain_folder(tmp_path)
    (folder / "op_plus.txt").write_text((folder / "op_minus.txt").read_text())
    result = run("gain", folder)
    assert "voutp is -400.0 mV from t4, not +400 mV" in result.stderr
    assert "voutn is +400.0 mV from t4, not -400 mV" in result.stderr
    assert "dc_gain_plus_db" not in result.stdout.replace("no dc_gain_plus_db", "")
    assert figure(result.stdout, "dc_gain_minus_db") == pytest.approx(63.05, abs=0.01)
    assert figure(result.stdout, "dc_gain_db") == pytest.approx(72.04, abs=0.01)


def swing_entries(outp, outn):
    """The full-swing point with its outputs moved, in mV from t4."""
    entries = values(OP_SWING)
    t4 = float(entries["t4"])
    entries.update(voutp=str(t4 + outp / 1e3), voutn=str(t4 + outn / 1e3),
                   vod=str((outp - outn) / 1e3), cm=str(t4 + (outp + outn) / 2e3))
    return entries


@pytest.mark.parametrize("outp, outn", [(401.9, -398.1), (398.1, -401.9), (401.5, -401.5)])
def test_full_swing_within_its_tolerance(tmp_path, outp, outn):
    result = run("gain", gain_folder(tmp_path, swing=swing_entries(outp, outn)))
    assert result.returncode == 0, result.stderr
    assert figure(result.stdout, "dc_gain_plus_db") == pytest.approx(62.92, abs=0.01)
    assert figure(result.stdout, "dc_gain_minus_db") == pytest.approx(63.05, abs=0.01)


@pytest.mark.parametrize("outp, outn, message", [
    # twice the swing's step would once have passed as 0.8 V +- 50 mV
    (430.0, -430.0, "voutp is +430.0 mV from t4, not +400 mV"),
    (370.0, -370.0, "voutn is -370.0 mV from t4, not -400 mV"),
    # the right difference about a common mode off t4
    (410.0, -390.0, "voutn is -390.0 mV from t4, not -400 mV"),
    (397.5, -402.5, "voutp is +397.5 mV from t4, not +400 mV"),
    # the refused point of the fixed 0.2 V offset at ss, 1.62 V, 85 C
    (483.6, -444.0, "voutp is +483.6 mV from t4, outside +- 450 mV"),
])
def test_full_swing_off_its_level_is_refused(tmp_path, outp, outn, message):
    result = run("gain", gain_folder(tmp_path, swing=swing_entries(outp, outn)))
    assert result.returncode == 0, result.stderr
    assert message in result.stderr
    assert "no dc_gain_plus_db" in result.stdout
    assert "no dc_gain_minus_db" in result.stdout
    assert figure(result.stdout, "dc_gain_db") == pytest.approx(72.04, abs=0.01)


@pytest.mark.parametrize("missing", ["vinjp", "vinjc", "steps"])
def test_full_swing_needs_its_search(tmp_path, missing):
    entries = values(OP_SWING)
    del entries[missing]
    result = run("gain", gain_folder(tmp_path, swing=entries))
    assert result.returncode != 0
    assert f"lacks {missing}" in result.stderr
    assert "dc_gain_plus_db" not in result.stdout


def test_full_swing_needs_its_files(tmp_path):
    folder = gain_folder(tmp_path)
    (folder / "gain_minus.txt").unlink()
    assert run("gain", folder).returncode != 0
def test_psrr_known_answer(tmp_path):
    shutil.copy(OP, tmp_path / "op.txt")
    write_table(tmp_path / "psrr.txt", [1e5, 1e6], {"h": [0.5 + 0j, 0.0012 + 0.0016j]})
    result = run("psrr", tmp_path)
    assert figure(result.stdout, "psrr_db") == pytest.approx(60.0, abs=0.01)


def test_noise_known_answer(tmp_path):
    result = run("noise", noise_folder(tmp_path), NOISE_ENV)
    assert result.returncode == 0, result.stderr
    sampled = math.sqrt(2 * 1.380649e-23 * 300.15 / 2e-12)
    assert sampled == pytest.approx(64.4e-6, rel=0.01)
    expected = math.hypot(50e-6, sampled) * 1e6
    assert figure(result.stdout, "input_noise_uv") == pytest.approx(expected, abs=0.01)


def offset(entries, vod, cm):
    """Move the outputs as a loop-held offset would, inner nets unchanged."""
    moved = dict(entries)
    middle = float(entries["t4"]) + cm
    moved.update(vod=str(vod), cm=str(middle), voutp=str(middle + vod / 2),
                 voutn=str(middle - vod / 2))
    return moved


def psrr_folder(tmp_path, entries):
    write_values(tmp_path / "op.txt", entries)
    write_table(tmp_path / "psrr.txt", [1e5, 1e6], {"h": [0.5 + 0j, 0.0012 + 0.0016j]})
    return tmp_path


@pytest.mark.parametrize("vod, cm", [(0.020, 0.025), (-0.020, -0.025), (0.0156, 0.031)])
def test_gate_passes_mismatch_offset(tmp_path, vod, cm):
    result = run("psrr", psrr_folder(tmp_path, offset(values(), vod, cm)))
    assert result.returncode == 0, result.stderr
    assert figure(result.stdout, "psrr_db") == pytest.approx(60.0, abs=0.01)


def test_gate_passes_full_swing():
    ac_post.check_operating_point({key: float(value) for key, value in values(OP_SWING).items()})


@pytest.mark.parametrize("change, message", [
    # an output 10 mV past the swing, on either side
    ({"voutp": "1.36"}, "voutp is +460.0 mV from t4"),
    ({"voutn": "0.44"}, "voutn is -460.0 mV from t4"),
    # railed: outp at the top, its PMOS cascode and source with no headroom
    ({"voutp": "1.52", "voutn": "0.30", "d10": "1.55", "vod": "1.22", "fold2": "0.31"},
     "xm8 30 mV"),
    # one stack device squeezed under the floor, outputs inside the swing
    ({"d3c": "0.25", "b1": "0.31"}, "xm5c 60 mV"),
    ({"d9": "1.73"}, "xm9 70 mV"),
])
def test_gate_refuses_what_the_loops_do_not_hold(tmp_path, change, message):
    entries = values()
    entries.update(change)
    result = run("psrr", psrr_folder(tmp_path, entries))
    assert result.returncode != 0
    assert message in result.stderr
    assert "psrr_db" not in result.stdout


def test_gate_floor_edge():
    entries = {key: float(value) for key, value in values().items()}
    entries["d9"] = entries["vdd"] - 0.076
    ac_post.check_operating_point(entries)
    entries["d9"] = entries["vdd"] - 0.074
    with pytest.raises(ac_post.BenchError, match="xm9 74 mV"):
        ac_post.check_operating_point(entries)


@pytest.mark.parametrize("missing", ["t4", "voutn", "vdd", "fold1", "d10b", "tail"])
def test_gate_needs_every_entry(tmp_path, missing):
    entries = values()
    del entries[missing]
    result = run("psrr", psrr_folder(tmp_path, entries))
    assert result.returncode != 0
    assert f"lacks {missing}" in result.stderr


@pytest.mark.parametrize("damage, message", [
    ("cm 0.9 0.1", "unparsed line"),
    ("cm nan", "not finite"),
    ("cm 0.9o", "unparsed value"),
])
def test_gate_garbled_fails(tmp_path, damage, message):
    lines = [line for line in OP.read_text().splitlines() if not line.startswith("cm ")]
    (tmp_path / "op.txt").write_text("\n".join(lines + [damage]) + "\n")
    write_table(tmp_path / "psrr.txt", [1e6], {"h": [0.001 + 0j]})
    result = run("psrr", tmp_path)
    assert result.returncode != 0
    assert message in result.stderr


@pytest.mark.parametrize("bench", ["gain", "loop", "psrr", "noise"])
def test_missing_files_fail(tmp_path, bench):
    result = run(bench, tmp_path)
    assert result.returncode != 0
    assert " = " not in result.stdout


def test_garbled_table_fails(tmp_path):
    folder = gain_folder(tmp_path)
    (folder / "gain_mid.txt").write_text("frequency a a\n10 -4000 0 7\n")
    assert run("gain", folder).returncode != 0
    (folder / "gain_mid.txt").write_text("frequency a a\n10 -4000 zero\n")
    assert run("gain", folder).returncode != 0
    (folder / "gain_mid.txt").write_text("frequency a a\n20 -4000 0\n")
    assert "no point at 10 Hz" in run("gain", folder).stderr


def test_noise_without_temperature_fails(tmp_path):
    env = {key: value for key, value in os.environ.items() if key != "SIGNOFF_TEMP"}
    assert run("noise", noise_folder(tmp_path), env).returncode != 0


# ----------------------------------------------------------------------------
# Noise split
# ----------------------------------------------------------------------------

LISTING = ROOT / "tests" / "cases" / "noise_devices.txt"
NOISE_ENV = dict(os.environ, SIGNOFF_TEMP="27")
QUAD_FINGER = "m.xdut.xota.x17.msky130_fd_pr__pfet_01v8_lvt"        # xm1, drain and source swapped
QUAD_DEVICE = "m.xdut.xota.xm1a.msky130_fd_pr__pfet_01v8_lvt"       # schematic name
DEEP_TRIODE = "m.xdut.xota.x180.msky130_fd_pr__nfet_03v3_nvt"       # xmr1
REPLICA = "m.xdut.xota.x3.msky130_fd_pr__nfet_03v3_nvt"             # xmrd
UPPER_TRIODE = "m.xdut.xota.x156.msky130_fd_pr__nfet_03v3_nvt"      # xmr3
DUMMY = "m.xdut.xota.x29.msky130_fd_pr__pfet_01v8"
BIAS = "m.xdut.xbias.xpleft.msky130_fd_pr__pfet_01v8_lvt"
SAMPLER_RESISTOR = "r.xdut.xsamp.xrflipn.rbody"
SHORT = "m.xdut.xota.x210.msky130_fd_pr__nfet_03v3_nvt"           # xshortn, gate on phi2bs
SHORT_RESISTOR = "r.xdut.xrshn.rbody"                              # delays the short's gate
# In the listing but in no group
STRAY_FINGER = "m.xdut.xota.x300.msky130_fd_pr__nfet_01v8"
STRAY_BLOCK = "m.xdut.xnew.x1.msky130_fd_pr__nfet_01v8"


def noise_vector(device, generator=None):
    """ngspice's name: a dot after onoise_total and before a MOSFET's
    generator, an underscore for a resistor."""
    mosfet = device.startswith("m.")
    name = "onoise_total" + ("." if mosfet else "_") + device
    if generator:
        name += ("." if mosfet else "_") + generator
    return name


def write_totals(path, total, powers, nan=()):
    """Integrated noise of each device from its power (V^2), two generators
    each, the listed devices' channel noise as nan."""
    lines = ["inoise_total = 4.4e+01", f"onoise_total = {total:.10e}"]
    for device, power in powers.items():
        flicker, channel = 0.25 * power, 0.75 * power
        names = ("1overf", "id") if device.startswith("m.") else ("1overf", "thermal")
        if device in nan:
            lines.append(f"{noise_vector(device)} = -nan")
            lines.append(f"{noise_vector(device, names[0])} = {math.sqrt(flicker):.10e}")
            lines.append(f"{noise_vector(device, names[1])} = -nan")
            continue
        lines.append(f"{noise_vector(device)} = {math.sqrt(power):.10e}")
        lines.append(f"{noise_vector(device, names[0])} = {math.sqrt(flicker):.10e}")
        lines.append(f"{noise_vector(device, names[1])} = {math.sqrt(channel):.10e}")
    path.write_text("\n".join(lines) + "\n")


def write_spectrum(path, density, start=10.0, stop=1e10):
    """density(f) in V^2/Hz on ngspice's grid of 20 points a decade."""
    lines = []
    for frequency in sweep(start, stop, 20):
        lines.append(f" {frequency:.10e}  {math.sqrt(density(frequency)):.10e} ")
    path.write_text("\n".join(lines) + "\n")


def white(power, start=10.0, stop=1e10):
    return lambda frequency: power / (stop - start)


def noise_folder(tmp_path, powers=None, total=None, density=None, nan=()):
    """Ten units of 1e-9 V^2 unless told, 100 uV in all."""
    if powers is None:
        powers = {QUAD_FINGER: 2e-9, QUAD_DEVICE: 1e-9, DEEP_TRIODE: 1e-9, REPLICA: 1e-9,
                  DUMMY: 0.0, BIAS: 1e-9, SAMPLER_RESISTOR: 4e-9}
    if total is None:
        total = math.sqrt(sum(powers.values()))
    shutil.copy(OP, tmp_path / "op.txt")
    (tmp_path / "noise.txt").write_text(f"onoise_total {total:.10e}\n")
    write_totals(tmp_path / "noise_totals.txt", total, powers, nan)
    shutil.copy(LISTING, tmp_path / "noise_devices.txt")
    write_spectrum(tmp_path / "noise_spectrum.txt", density or white(total * total))
    return tmp_path


def split(output, title):
    """Printed rows of one split as {label: (percent, uV)}."""
    rows, inside = {}, False
    for line in output.splitlines():
        if line.startswith(title):
            inside = True
        elif inside and line.startswith("  "):
            label, numbers = line[2:22].strip(), line[22:].split()
            rows[label] = (float(numbers[0]), float(numbers[2]) if len(numbers) > 2 else None)
        elif inside:
            break
    return rows


def test_noise_split_by_group_in_both_orders(tmp_path):
    # 75 % quad, 25 % deep triode, then the other way round
    for quad, deep in ((3e-8, 1e-8), (1e-8, 3e-8)):
        folder = noise_folder(tmp_path, {QUAD_FINGER: quad * 2 / 3, QUAD_DEVICE: quad / 3,
                                         DEEP_TRIODE: deep, DUMMY: 0.0})
        result = run("noise", folder, NOISE_ENV)
        assert result.returncode == 0, result.stderr
        rows = split(result.stdout, "output noise by group")
        share = quad / (quad + deep) * 100
        assert rows["input quad"][0] == pytest.approx(share, abs=0.01)
        assert rows["lower deep triode"][0] == pytest.approx(100 - share, abs=0.01)
        assert rows["input quad"][1] == pytest.approx(math.sqrt(quad) / 2 * 1e6, abs=0.1)
        assert rows["lower deep triode"][1] == pytest.approx(math.sqrt(deep) / 2 * 1e6, abs=0.1)
        assert rows["upper mirrors"] == (0.0, 0.0)
        assert rows["left over"][0] == pytest.approx(0.0, abs=0.01)
        ratio = deep / quad
        assert (f"input quad: {ratio:.3f} of its noise power, {math.sqrt(ratio):.3f} of its rms"
                in result.stdout)
        expected = math.hypot(math.sqrt(quad + deep) / 2, 64.4e-6) * 1e6
        assert figure(result.stdout, "input_noise_uv") == pytest.approx(expected, rel=0.01)


def test_noise_split_places_every_block(tmp_path):
    result = run("noise", noise_folder(tmp_path), NOISE_ENV)
    rows = split(result.stdout, "output noise by group")
    assert rows["input quad"][0] == pytest.approx(30.0, abs=0.01)
    assert rows["lower deep triode"][0] == pytest.approx(20.0, abs=0.01)
    assert rows["bias cell"][0] == pytest.approx(10.0, abs=0.01)
    assert rows["resistors"][0] == pytest.approx(40.0, abs=0.01)
    assert rows["remainder"][0] == 0.0
    assert ("input quad: 0.333 of its noise power, 0.577 of its rms; "
            "with the replica 0.667 and 0.816") in result.stdout


def test_noise_split_places_the_delayed_short(tmp_path):
    # The core's phi2b port is the stage's net phi2bs behind xrshn
    folder = noise_folder(tmp_path, {QUAD_FINGER: 3e-9, SHORT: 1e-9, SHORT_RESISTOR: 4e-9,
                                     DUMMY: 0.0})
    result = run("noise", folder, NOISE_ENV)
    assert result.returncode == 0, result.stderr
    rows = split(result.stdout, "output noise by group")
    assert rows["input quad"][0] == pytest.approx(37.5, abs=0.01)
    assert rows["switches"][0] == pytest.approx(12.5, abs=0.01)
    assert rows["resistors"][0] == pytest.approx(50.0, abs=0.01)


def test_noise_split_by_band(tmp_path):
    # 1/f from 10 Hz to 10 GHz: each band holds the log of its span, and
    # the 30 MHz and 300 MHz edges fall between the points
    folder = noise_folder(tmp_path, density=lambda frequency: 1e-8 / frequency)
    (folder / "noise.txt").write_text(f"onoise_total {math.sqrt(1e-8 * math.log(1e9)):.10e}\n")
    write_totals(folder / "noise_totals.txt", math.sqrt(1e-8 * math.log(1e9)),
                 {QUAD_FINGER: 1e-8 * math.log(1e9)})
    result = run("noise", folder, NOISE_ENV)
    assert result.returncode == 0, result.stderr
    rows = split(result.stdout, "output noise by band")
    spans = {"10 Hz to 1 MHz": 1e5, "1 MHz to 10 MHz": 10, "10 MHz to 30 MHz": 3,
             "30 MHz to 100 MHz": 10 / 3, "100 MHz to 300 MHz": 3, "300 MHz to 10 GHz": 100 / 3}
    assert list(rows) == list(spans)
    for label, span in spans.items():
        assert rows[label][0] == pytest.approx(math.log(span) / math.log(1e9) * 100, abs=0.01)


def test_band_power_of_a_steep_segment():
    frequencies = sweep(1e6, 1e7, 20)
    densities = [frequency ** -2 for frequency in frequencies]
    power = ac_post.band_power(frequencies, densities, 2e6, 5e6)
    assert power == pytest.approx(1 / 2e6 - 1 / 5e6, rel=1e-9)
    flat = ac_post.band_power(frequencies, [3.0] * len(frequencies), 2e6, 5e6)
    assert flat == pytest.approx(9e6, rel=1e-9)


def test_noise_nan_of_the_kit_is_left_over(tmp_path):
    # The channel noise of xmr3 reads nan; its flicker share still counts,
    # and the total holds its small negative channel power.
    powers = {QUAD_FINGER: 3e-8, UPPER_TRIODE: 4e-10}
    total = math.sqrt(3e-8 + 1e-10 - 1e-11)
    result = run("noise", noise_folder(tmp_path, powers, total, nan={UPPER_TRIODE}), NOISE_ENV)
    assert result.returncode == 0, result.stderr
    rows = split(result.stdout, "output noise by group")
    assert rows["upper deep triode"][0] == pytest.approx(1e-10 / total ** 2 * 100, abs=0.01)
    assert rows["left over"][0] == pytest.approx(-1e-11 / total ** 2 * 100, abs=0.01)
    assert "in the left over: xmr3 in xdut.xota.x156 (id)" in result.stdout


@pytest.mark.parametrize("total, message", [
    (math.sqrt(3e-8 * 1.02), "groups add up to 98.04 %"),
    (math.sqrt(3e-8 * 0.98), "groups add up to 102.04 %"),
])
def test_noise_groups_must_add_up(tmp_path, total, message):
    folder = noise_folder(tmp_path, {QUAD_FINGER: 3e-8}, total)
    result = run("noise", folder, NOISE_ENV)
    assert result.returncode != 0
    assert message in result.stderr
    assert " = " not in result.stdout


def test_noise_bands_must_add_up(tmp_path):
    folder = noise_folder(tmp_path, {QUAD_FINGER: 3e-8}, density=white(3e-8 * 0.9))
    result = run("noise", folder, NOISE_ENV)
    assert result.returncode != 0
    assert "bands add up to 90.00 %" in result.stderr


@pytest.mark.parametrize("stray, message", [
    (STRAY_FINGER, "no ota_core sky130_fd_pr__nfet_01v8 with gate b1 between fold1 and vss"),
    (STRAY_BLOCK, "belongs to no noise group"),
])
def test_noise_contribution_in_no_group_fails(tmp_path, stray, message):
    folder = noise_folder(tmp_path, {QUAD_FINGER: 3e-8, stray: 1e-12})
    result = run("noise", folder, NOISE_ENV)
    assert result.returncode != 0
    assert message in result.stderr
    assert " = " not in result.stdout


def test_noise_vector_of_no_listed_device_fails(tmp_path):
    folder = noise_folder(tmp_path, {QUAD_FINGER: 3e-8, "m.xdut.xota.x999.mnone": 1e-12})
    result = run("noise", folder, NOISE_ENV)
    assert "names no element of the listing" in result.stderr


@pytest.mark.parametrize("missing", ["noise.txt", "noise_totals.txt", "noise_devices.txt",
                                     "noise_spectrum.txt", "op.txt"])
def test_noise_needs_every_file(tmp_path, missing):
    folder = noise_folder(tmp_path)
    (folder / missing).unlink()
    result = run("noise", folder, NOISE_ENV)
    assert result.returncode != 0
    assert f"no file {folder / missing}" in result.stderr
    assert " = " not in result.stdout


@pytest.mark.parametrize("name, damage, message", [
    ("noise_totals.txt", "onoise_total.m.x = 1e-3 2e-3", "unparsed line"),
    ("noise_totals.txt", "onoise_total.m.x = small", "unparsed value"),
    ("noise_totals.txt", "onoise_total.m.x = inf", "is inf"),
    ("noise_spectrum.txt", "1e11 1e-9 5", "unparsed line"),
    ("noise_spectrum.txt", "1e11 zero", "unparsed value"),
    ("noise_spectrum.txt", "1e3 1e-9", "does not rise"),
    ("noise_spectrum.txt", "1e11 nan", "density nan"),
    ("noise_devices.txt", "m.xdut.xota.x1 a b c d", "unparsed line"),
])
def test_noise_garbled_fails(tmp_path, name, damage, message):
    folder = noise_folder(tmp_path)
    with open(folder / name, "a") as stream:
        stream.write(damage + "\n")
    result = run("noise", folder, NOISE_ENV)
    assert result.returncode != 0
    assert message in result.stderr
    assert " = " not in result.stdout


def test_noise_spectrum_must_span_the_bands(tmp_path):
    folder = noise_folder(tmp_path)
    write_spectrum(folder / "noise_spectrum.txt", white(1e-8, 10.0, 1e8), 10.0, 1e8)
    assert "does not span the bands" in run("noise", folder, NOISE_ENV).stderr


def test_every_ota_core_device_has_one_group():
    signatures = ac_post.ota_signatures()
    names = [name for name, _ in signatures.values()]
    assert len(names) == len(set(names))
    listed = [name for names in ac_post.OTA_GROUPS.values() for name in names.split()]
    assert sorted(names) == sorted(listed)
    assert len(listed) == len(set(listed))


def test_ota_core_device_without_group_fails(tmp_path):
    schematic = (ROOT / "cells" / "ota_core.spice").read_text().replace(
        ".ends ota_core", "xm99 fold1 b1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5\n.ends ota_core")
    (tmp_path / "ota_core.spice").write_text(schematic)
    with pytest.raises(ac_post.BenchError, match="xm99 is in no noise group"):
        ac_post.ota_signatures(tmp_path / "ota_core.spice")


@pytest.mark.parametrize("negative, passes", [(0.01, True), (0.045, True), (0.06, False)])
def test_noise_negative_share_with_nan_is_bounded(tmp_path, negative, passes):
    # With a nan generator the groups may exceed the total by up to 5 %.
    powers = {QUAD_FINGER: 3e-8, UPPER_TRIODE: 4e-10}
    counted = 3e-8 + 1e-10
    total = math.sqrt(counted * (1 - negative))
    result = run("noise", noise_folder(tmp_path, powers, total, nan={UPPER_TRIODE}), NOISE_ENV)
    assert (result.returncode == 0) == passes, result.stderr
    if not passes:
        assert "groups add up to" in result.stderr


def test_noise_excess_without_nan_still_fails(tmp_path):
    # 1 % more in the groups than in the total, and no nan to explain it
    folder = noise_folder(tmp_path, {QUAD_FINGER: 3e-8}, math.sqrt(3e-8 * 0.99))
    result = run("noise", folder, NOISE_ENV)
    assert result.returncode != 0
    assert "groups add up to 101.01 %" in result.stderr
