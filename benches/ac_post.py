#!/usr/bin/env python3
# ============================================================================
# ac_post.py: figures of the small-signal benches
# ============================================================================

import cmath
import math
import os
import sys
from pathlib import Path

BOLTZMANN = 1.380649e-23
SWING = 0.45              # V, each output against t4
VDS_FLOOR = 0.075         # V, least drain-source voltage of a signal-path device
FULL_SWING = 0.8          # V, differential output of the full-swing gain cases
SWING_TOLERANCE = 0.05    # V
SAMPLING_CAP = 2e-12      # F per side, Cs + Cf
STAGE_GAIN = 2.0

# Signal-path devices of ota_core as (type, drain, source), by the nets that
# the decks print. The switches and the deep-triode devices are left out.
DEVICES = {
    "xm11": ("p", "tail", "vdd"),
    "xm1": ("p", "fold1", "tail"), "xm1a": ("p", "a1", "tail"),
    "xm2": ("p", "fold2", "tail"), "xm2a": ("p", "a2", "tail"),
    "xm3a": ("n", "d3a", "vss"), "xm3b": ("n", "d3b", "vss"),
    "xm3": ("n", "fold2", "vss"), "xm3c": ("n", "d3c", "vss"),
    "xm5a": ("n", "a1", "d3a"), "xm5b": ("n", "a1", "d3b"), "xm5c": ("n", "b1", "d3c"),
    "xm4a": ("n", "d4a", "vss"), "xm4b": ("n", "d4b", "vss"),
    "xm4": ("n", "fold1", "vss"), "xm4c": ("n", "d4c", "vss"),
    "xm6a": ("n", "a2", "d4a"), "xm6b": ("n", "a2", "d4b"), "xm6c": ("n", "b2", "d4c"),
    "xm9a": ("p", "d9a", "vdd"), "xm9b": ("p", "d9b", "vdd"), "xm9": ("p", "d9", "vdd"),
    "xm7a": ("p", "b1", "d9a"), "xm7b": ("p", "b1", "d9b"), "xm7": ("p", "voutn", "d9"),
    "xm10a": ("p", "d10a", "vdd"), "xm10b": ("p", "d10b", "vdd"), "xm10": ("p", "d10", "vdd"),
    "xm8a": ("p", "b2", "d10a"), "xm8b": ("p", "b2", "d10b"), "xm8": ("p", "voutp", "d10"),
    "xm5": ("n", "voutn", "fold1"), "xm6": ("n", "voutp", "fold2"),
    "xm3d": ("n", "fold1", "vss"), "xm4d": ("n", "fold2", "vss"),
}


class BenchError(Exception):
    pass


# ----------------------------------------------------------------------------
# Readers
# ----------------------------------------------------------------------------

def read_values(path):
    """Lines of 'name value', as written by the decks' echo."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"no file {path}")
    values = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        fields = line.split()
        if len(fields) != 2:
            raise BenchError(f"{path}:{number}: unparsed line {line!r}")
        try:
            values[fields[0]] = float(fields[1])
        except ValueError:
            raise BenchError(f"{path}:{number}: unparsed value {fields[1]!r}")
        if not math.isfinite(values[fields[0]]):
            raise BenchError(f"{path}:{number}: {fields[0]} is not finite")
    return values


def read_complex(path):
    """An ngspice wrdata table of complex vectors with a single frequency scale."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"no file {path}")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 2:
        raise BenchError(f"{path}: no data")
    header = lines[0]
    if header[0] != "frequency" or len(header) % 2 != 1:
        raise BenchError(f"{path}: unexpected header {header}")
    names = header[1::2]
    if names != header[2::2]:
        raise BenchError(f"{path}: columns are not real and imaginary pairs")
    table = {"frequency": []}
    table.update({name: [] for name in names})
    for row in lines[1:]:
        if len(row) != len(header):
            raise BenchError(f"{path}: row with {len(row)} fields")
        try:
            numbers = [float(field) for field in row]
        except ValueError as error:
            raise BenchError(f"{path}: unparsed value ({error})")
        if not all(math.isfinite(number) for number in numbers):
            raise BenchError(f"{path}: value that is not finite")
        table["frequency"].append(numbers[0])
        for index, name in enumerate(names):
            table[name].append(complex(numbers[1 + 2 * index], numbers[2 + 2 * index]))
    return table


def value_at(table, name, frequency):
    frequencies = table["frequency"]
    if name not in table:
        raise BenchError(f"no vector {name}")
    for index, point in enumerate(frequencies):
        if math.isclose(point, frequency, rel_tol=1e-6):
            return table[name][index]
    raise BenchError(f"no point at {frequency:g} Hz")


# ----------------------------------------------------------------------------
# Operating point gate
# ----------------------------------------------------------------------------

def drain_source(values):
    """Drain-source voltage of each signal-path device, positive when on."""
    levels = dict(values, vss=0.0)
    result = {}
    for name, (kind, drain, source) in DEVICES.items():
        for net in (drain, source):
            if net not in levels:
                raise BenchError(f"operating point lacks {net}")
        vds = levels[drain] - levels[source]
        result[name] = vds if kind == "n" else -vds
    return result


def check_operating_point(values):
    """Refuse an operating point that the loops do not hold.

    Mismatch offset is a valid operating point. The gate refuses an output
    out of its swing, or a signal-path device whose drain-source voltage is
    under VDS_FLOOR, which lies below the saturation voltage of every one of
    them at every corner (least 77 mV, xm5b at ss_cold, schematic). The
    saturation voltage itself is not printed, because the devices of an
    extracted core are renumbered and only its nets can be probed.
    """
    for name in ("vod", "cm", "t4", "voutp", "voutn", "vdd"):
        if name not in values:
            raise BenchError(f"operating point lacks {name}")
    vds = drain_source(values)
    least = min(vds, key=vds.get)
    print(f"operating point: vod {values['vod'] * 1e3:.3f} mV, "
          f"cm {(values['cm'] - values['t4']) * 1e3:+.2f} mV from t4 {values['t4']:.4f} V, "
          f"least vds {vds[least] * 1e3:.0f} mV ({least})")
    faults = []
    for name in ("voutp", "voutn"):
        offset = values[name] - values["t4"]
        if abs(offset) > SWING:
            faults.append(f"{name} is {offset * 1e3:+.1f} mV from t4, outside "
                          f"+- {SWING * 1e3:.0f} mV")
    low = [name for name in vds if vds[name] < VDS_FLOOR]
    if low:
        listed = ", ".join(f"{name} {vds[name] * 1e3:.0f} mV" for name in low)
        faults.append(f"drain-source voltage under {VDS_FLOOR * 1e3:.0f} mV: {listed}")
    if faults:
        raise BenchError("operating point not held by the loops: " + "; ".join(faults))


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

def loop_gain(voltage_ratio, current_ratio):
    """Double injection: T = (Tv Ti - 1) / (Tv + Ti + 2)."""
    return (voltage_ratio * current_ratio - 1) / (voltage_ratio + current_ratio + 2)


def unwrapped_phases(values):
    phases, previous = [], None
    for value in values:
        phase = math.degrees(cmath.phase(value))
        if previous is not None:
            while phase - previous > 180:
                phase -= 360
            while phase - previous < -180:
                phase += 360
        phases.append(phase)
        previous = phase
    return phases


def phase_margin(frequencies, gains):
    """Worst phase margin over every downward crossing of unity.

    A loop whose gain peaks back above unity after its first crossing (a
    resonant pole pair beyond crossover) is judged at its worst crossing,
    since the closed loop rings at that one. Each crossing is interpolated
    in log f; the crossover returned is the one with the least margin.
    """
    magnitudes = [abs(gain) for gain in gains]
    if magnitudes[0] <= 1:
        raise BenchError(f"loop gain {magnitudes[0]:.3g} at {frequencies[0]:g} Hz, "
                         "no crossover above it")
    phases = unwrapped_phases(gains)
    if abs(phases[0]) > 90:
        raise BenchError(f"loop gain phase {phases[0]:.1f} deg at {frequencies[0]:g} Hz, "
                         "the loop is not negative feedback there")
    crossings = []
    for index in range(1, len(frequencies)):
        if magnitudes[index - 1] > 1 >= magnitudes[index]:
            low, high = index - 1, index
            span = math.log(magnitudes[low]) - math.log(magnitudes[high])
            share = math.log(magnitudes[low]) / span
            log_f = (math.log(frequencies[low])
                     + share * (math.log(frequencies[high]) - math.log(frequencies[low])))
            phase = phases[low] + share * (phases[high] - phases[low])
            crossings.append((180 + phase, math.exp(log_f)))
    if not crossings:
        raise BenchError("loop gain never falls to unity")
    margin, crossover = min(crossings)
    return crossover, margin


def thermal_noise(temperature_c, capacitance=SAMPLING_CAP):
    """Differential kT/C noise of two sampled sides, V rms."""
    return math.sqrt(2 * BOLTZMANN * (temperature_c + 273.15) / capacitance)


# ----------------------------------------------------------------------------
# Benches
# ----------------------------------------------------------------------------

def gain(folder):
    check_operating_point(read_values(folder / "op_mid.txt"))
    table = read_complex(folder / "gain_mid.txt")
    print(f"dc_gain_db = {20 * math.log10(abs(value_at(table, 'a', 10.0))):.3f}")

    # Full swing: printed, judged by no row
    for case, sign in (("plus", 1), ("minus", -1)):
        values = read_values(folder / f"op_{case}.txt")
        try:
            check_operating_point(values)
            if abs(values["vod"] - sign * FULL_SWING) > SWING_TOLERANCE:
                raise BenchError(f"differential output {values['vod']:.4f} V, not "
                                 f"{sign * FULL_SWING:+.1f} V")
        except BenchError as error:
            message = f"{case} swing: no dc_gain_{case}_db, {error}"
            print(message)
            print(f"ac_post gain: {message}", file=sys.stderr)
            continue
        table = read_complex(folder / f"gain_{case}.txt")
        ratio = abs(value_at(table, "a", 10.0))
        print(f"dc_gain_{case}_db = {20 * math.log10(ratio):.3f}")


def loop(folder):
    states = []
    for state in ("amplify", "sampling"):
        check_operating_point(read_values(folder / f"op_{state}.txt"))
        loops = {}
        for mode in ("diff", "cm"):
            voltage = read_complex(folder / f"loop_{state}_tv_{mode}.txt")
            current = read_complex(folder / f"loop_{state}_ti_{mode}.txt")
            if voltage["frequency"] != current["frequency"]:
                raise BenchError(f"{state} {mode}: injections on different sweeps")
            gains = [loop_gain(tv, ti) for tv, ti in
                     zip(voltage[f"tv_{mode}"], current[f"ti_{mode}"])]
            if mode == "diff" and state == "sampling":
                continue
            crossover, margin = phase_margin(voltage["frequency"], gains)
            print(f"{state} phase, {mode} loop: crossover {crossover / 1e6:.2f} MHz, "
                  f"margin {margin:.2f} deg")
            loops[mode] = margin
        states.append(loops)
    print(f"pm_diff_deg = {states[0]['diff']:.3f}")
    print(f"pm_cm_deg = {min(states[0]['cm'], states[1]['cm']):.3f}")


def psrr(folder):
    check_operating_point(read_values(folder / "op.txt"))
    table = read_complex(folder / "psrr.txt")
    ratio = abs(value_at(table, "h", 1e6))
    if ratio == 0:
        raise BenchError("no supply transfer at 1 MHz")
    print(f"psrr_db = {20 * math.log10(2 / ratio):.3f}")


def noise(folder):
    check_operating_point(read_values(folder / "op.txt"))
    values = read_values(folder / "noise.txt")
    if "onoise_total" not in values:
        raise BenchError("noise result lacks onoise_total")
    try:
        temperature = float(os.environ["SIGNOFF_TEMP"])
    except (KeyError, ValueError):
        raise BenchError("SIGNOFF_TEMP missing or unparsed")
    amplifier = values["onoise_total"] / STAGE_GAIN
    sampled = thermal_noise(temperature)
    total = math.hypot(amplifier, sampled)
    print(f"estimate: amplify phase {amplifier * 1e6:.1f} uV, kT/C {sampled * 1e6:.1f} uV "
          "(input-referred, rms)")
    print(f"input_noise_uv = {total * 1e6:.3f}")


BENCHES = {"gain": gain, "loop": loop, "psrr": psrr, "noise": noise}


def main(argv):
    if len(argv) < 2 or argv[1] not in BENCHES:
        print(f"usage: ac_post.py {'|'.join(BENCHES)} [folder]", file=sys.stderr)
        return 2
    folder = Path(argv[2]) if len(argv) > 2 else Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        BENCHES[argv[1]](folder)
    except BenchError as error:
        print(f"ac_post {argv[1]}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
