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
FULL_SWING = 0.4          # V, each output against t4 in the full-swing gain cases
SIDE_TOLERANCE = 0.002    # V, each output against its full-swing level
SAMPLING_CAP = 2e-12      # F per side, Cs + Cf
STAGE_GAIN = 2.0
NOISE_CLOSURE = 0.005     # share of the output noise power left to rounding
NOISE_NEGATIVE = 0.05     # share that the kit's negative densities may take off
NOISE_BANDS = (1e6, 10e6, 30e6, 100e6, 300e6)   # Hz, edges of the output bands
PAIR_BAND = (0.01, 8.0)   # fit band of the mirror pair, in crossovers
PAIR_RESIDUAL = 0.05      # largest relative miss of the pair fit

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

# Noise groups of ota_core by schematic name. A device of the core that is
# in none of them stops the split.
OTA_GROUPS = {
    "input quad":              "xm1 xm1a xm2 xm2a",
    "tail":                    "xm11",
    "lower mirrors":           "xm3 xm3a xm3b xm3c xm4 xm4a xm4b xm4c",
    "lower deep triode":       "xmr1 xmr2 xmrd xmra xmrp",
    "upper mirrors":           "xm9 xm9a xm9b xm10 xm10a xm10b",
    "upper deep triode":       "xmr3 xmr4",
    "cascodes":                "xm5 xm5a xm5b xm5c xm6 xm6a xm6b xm6c xm7 xm7a xm7b xm8 xm8a xm8b",
    "cmfb sinks":              "xm3d xm4d xmcp xmcq xmcc xmcd",
    "clamps":                  "xcl1 xcl2",
    "switches":                "xshortn xshortp xrtpn xrtpp xrbpn xrbpp xrtnn xrtnp xrbnn xrbnp "
                               "xctpn xctpp xcbpn xcbpp xctnn xctnp xcbnn xcbnp",
}

# The other blocks by instance path, as the noise bench places them. The
# samplers' switches join the core's, their resistors the stage's.
STAGE_GROUPS = (
    ("xdut.xbias.",   "bias cell"),
    ("xdut.xsamp.",   "switches"),
    ("xdut.xsamn.",   "switches"),
    ("xloadp.",       "next-stage load"),
    ("xloadn.",       "next-stage load"),
    ("xdut.xladder.", "resistors"),
    ("xdut.xrshn.",   "resistors"),
    ("xdut.xrshp.",   "resistors"),
    ("xdut.xcomph.",  "remainder"),
    ("xdut.xcompl.",  "remainder"),
    ("xdut.xdecode.", "remainder"),
)

NOISE_GROUPS = list(OTA_GROUPS) + ["bias cell", "next-stage load", "resistors", "remainder"]
DEEP_TRIODE = ("xmr1", "xmr2", "xmr3", "xmr4")

# ota_core's ports under the names that the noise bench gives their nets.
# The stage drives the core's phi2 and phi2b through its short-delay
# resistors xrshp and xrshn, from the nets phi2s and phi2bs.
OTA_PORTS = {
    "vdd": "vdd", "0": "vss", "gaten": "inp", "gatep": "inn", "voutp": "outp",
    "voutn": "outn", "xdut.t4": "vcmo", "xdut.vbp": "vbp", "xdut.vbpc": "vbpc",
    "xdut.vbnc": "vbnc", "cmo": "cmo", "cmi": "cmi", "phi1": "phi1", "phi1b": "phi1b",
    "xdut.phi2s": "phi2", "xdut.phi2bs": "phi2b",
}
OTA_PATH = "xdut.xota."
OTA_SCHEMATIC = Path(__file__).resolve().parent.parent / "cells" / "ota_core.spice"


class BenchError(Exception):
    pass


# ----------------------------------------------------------------------------
# Readers
# ----------------------------------------------------------------------------

def numbered_lines(path):
    """(number, text) of each line of a file that must exist, blank lines left out."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"no file {path}")
    return [(number, line) for number, line in enumerate(path.read_text().splitlines(), 1)
            if line.strip()]


def read_values(path):
    """Lines of 'name value', as written by the decks' echo."""
    values = {}
    for number, line in numbered_lines(path):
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


def solve(matrix, vector):
    """Gaussian elimination with partial pivoting."""
    size = len(vector)
    rows = [list(row) + [value] for row, value in zip(matrix, vector)]
    for column in range(size):
        pivot = max(range(column, size), key=lambda row: abs(rows[row][column]))
        if rows[pivot][column] == 0:
            raise BenchError("mirror pair fit: singular normal equations")
        rows[column], rows[pivot] = rows[pivot], rows[column]
        for row in range(column + 1, size):
            factor = rows[row][column] / rows[column][column]
            for index in range(column, size + 1):
                rows[row][index] -= factor * rows[column][index]
    result = [0.0] * size
    for row in reversed(range(size)):
        known = sum(rows[row][index] * result[index] for index in range(row + 1, size))
        result[row] = (rows[row][size] - known) / rows[row][row]
    return result


def mirror_pair(frequencies, response, crossover):
    """Natural frequency and Q of the lower mirror's complex pole pair.

    The diode node's response to the quad is fitted, from a hundredth of the
    crossover to 8 times it, as H0 (1 + d s) / ((1 + a s + b s^2) (1 + s / p)),
    the pair with the zero of the deep-triode gate and one pole of the
    wiring above it. The fit is linear in the cubic's coefficients, with s
    in units of the crossover.
    """
    low, high = (share * crossover for share in PAIR_BAND)
    points = [(frequency, value) for frequency, value in zip(frequencies, response)
              if low <= frequency <= high]
    if len(points) < 20 or frequencies[0] > low or frequencies[-1] < high:
        raise BenchError(f"mirror pair fit: the sweep does not span {low / 1e6:.3g} MHz "
                         f"to {high / 1e6:.3g} MHz")
    reference = points[0][1]
    matrix = [[0.0] * 4 for _ in range(4)]
    vector = [0.0] * 4
    for frequency, value in points:
        s = 1j * frequency / crossover
        columns = [s * value, s ** 2 * value, s ** 3 * value, -reference * s]
        target = reference - value
        for part in (lambda number: number.real, lambda number: number.imag):
            row = [part(column) for column in columns]
            for i in range(4):
                vector[i] += row[i] * part(target)
                for j in range(4):
                    matrix[i][j] += row[i] * row[j]
    first, second, third, zero = solve(matrix, vector)
    worst = 0.0
    for frequency, value in points:
        s = 1j * frequency / crossover
        model = reference * (1 + zero * s) / (1 + first * s + second * s ** 2 + third * s ** 3)
        worst = max(worst, abs(model - value) / abs(value))
    if worst > PAIR_RESIDUAL:
        raise BenchError(f"mirror pair fit: misses the response by {100 * worst:.1f} %")
    if second <= 0 or first <= 0:
        raise BenchError("mirror pair fit: a pole in the right half plane")

    # Real root of the cubic, then the quadratic left. With no third pole in
    # the band the fit leaves the cubic term near zero, of either sign.
    if third > 1e-6 * second:
        bound = 1 + max(abs(first), abs(second), 1) / third
        left, right = -bound, 0.0
        for _ in range(200):
            middle = (left + right) / 2
            if ((third * middle + second) * middle + first) * middle + 1 > 0:
                right = middle
            else:
                left = middle
        root = (left + right) / 2
        square, linear = third, second + third * root
        constant = first + linear * root
    else:
        square, linear, constant = second, first, 1.0
    if linear <= 0 or constant <= 0 or linear ** 2 >= 4 * square * constant:
        raise BenchError("mirror pair fit: no complex pole pair")
    natural = math.sqrt(constant / square)
    return natural * crossover, natural * square / linear


def thermal_noise(temperature_c, capacitance=SAMPLING_CAP):
    """Differential kT/C noise of two sampled sides, V rms."""
    return math.sqrt(2 * BOLTZMANN * (temperature_c + 273.15) / capacitance)


# ----------------------------------------------------------------------------
# Noise split
# ----------------------------------------------------------------------------

def read_noise_totals(path):
    """Lines of 'name = value', as print all writes the integrated noise.

    The kit's models leave nan where a generator's density is negative, so
    nan is read here and judged by the split.
    """
    totals = {}
    for number, line in numbered_lines(path):
        fields = line.split()
        if len(fields) != 3 or fields[1] != "=":
            raise BenchError(f"{path}:{number}: unparsed line {line!r}")
        try:
            value = float(fields[2])
        except ValueError:
            raise BenchError(f"{path}:{number}: unparsed value {fields[2]!r}")
        if math.isinf(value) or value < 0:
            raise BenchError(f"{path}:{number}: {fields[0]} is {value}")
        totals[fields[0]] = value
    if not totals:
        raise BenchError(f"{path}: no data")
    return totals


def read_listing(path):
    """Element name and nodes of each card of ngspice's expanded listing."""
    cards = {}
    for number, line in numbered_lines(path):
        if line.strip().startswith("*"):
            continue
        head, separator, card = line.partition(" : ")
        fields = card.split()
        if not separator or not head.strip().isdigit() or not fields:
            raise BenchError(f"{path}:{number}: unparsed line {line[:80]!r}")
        cards[fields[0]] = fields[1:]
    if not cards:
        raise BenchError(f"{path}: no cards")
    return cards


def read_spectrum(path):
    """An ngspice wrdata table of frequency and output noise density, V/sqrt(Hz)."""
    frequencies, densities = [], []
    for number, line in numbered_lines(path):
        fields = line.split()
        if len(fields) != 2:
            raise BenchError(f"{path}:{number}: unparsed line {line!r}")
        try:
            frequency, density = (float(field) for field in fields)
        except ValueError:
            raise BenchError(f"{path}:{number}: unparsed value in {line!r}")
        if not math.isfinite(frequency):
            raise BenchError(f"{path}:{number}: frequency {fields[0]}")
        if not (math.isfinite(density) and density > 0):
            raise BenchError(f"{path}:{number}: density {fields[1]}")
        if frequencies and not frequency > frequencies[-1]:
            raise BenchError(f"{path}:{number}: frequency {fields[0]} does not rise")
        frequencies.append(frequency)
        densities.append(density * density)
    if len(frequencies) < 2:
        raise BenchError(f"{path}: no spectrum")
    return frequencies, densities


def ota_signatures(path=OTA_SCHEMATIC):
    """Schematic name and group of each ota_core transistor.

    The key is the model, the gate net and the two channel nets, so the
    fingers of an extracted core, which Magic numbers afresh and may drain
    from either side, find their schematic device.
    """
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"no file {path}")
    group_of = {name: group for group, names in OTA_GROUPS.items() for name in names.split()}
    cards, inside = [], False
    for line in path.read_text().lower().splitlines():
        line = line.split("$")[0].strip()
        if line.startswith(".subckt ota_core"):
            inside = True
        elif line.startswith(".ends"):
            inside = False
        elif inside and line.startswith("+") and cards:
            cards[-1] += " " + line[1:]
        elif inside and line and not line.startswith("*"):
            cards.append(line)
    signatures, seen = {}, set()
    for card in cards:
        fields = card.split()
        if len(fields) < 6 or "fet" not in fields[5]:
            continue
        name, drain, gate, source, _, model = fields[:6]
        if name not in group_of:
            raise BenchError(f"ota_core device {name} is in no noise group")
        key = (model, gate, frozenset((drain, source)))
        if key in signatures and signatures[key][1] != group_of[name]:
            raise BenchError(f"{name} and {signatures[key][0]} have one signature "
                             "in two groups")
        signatures[key] = (name, group_of[name])
        seen.add(name)
    missing = sorted(set(group_of) - seen)
    if missing:
        raise BenchError(f"noise groups name devices that ota_core lacks: {', '.join(missing)}")
    return signatures


def ota_net(node):
    if node.startswith(OTA_PATH):
        return node[len(OTA_PATH):]
    if node in OTA_PORTS:
        return OTA_PORTS[node]
    raise BenchError(f"net {node} is neither inside ota_core nor one of its ports")


def noise_group(device, nodes, signatures):
    """Group, name and instance path of one noise contribution. The name is
    the schematic one for a device of ota_core, else the path."""
    if "." not in device:
        if device.startswith("r"):
            return "resistors", device, device
        raise BenchError(f"{device} belongs to no noise group")
    kind = device[0]
    path, element = device[2:].rsplit(".", 1)
    path += "."
    if path.startswith(OTA_PATH) and kind == "m":
        if len(nodes) < 3:
            raise BenchError(f"{device}: {len(nodes)} nodes")
        drain, gate, source = (ota_net(node) for node in nodes[:3])
        if drain == gate == source:
            return "remainder", path[:-1], path[:-1]
        key = (element[1:], gate, frozenset((drain, source)))
        if key not in signatures:
            raise BenchError(f"{device} belongs to no noise group: no ota_core "
                             f"{element[1:]} with gate {gate} between {drain} and {source}")
        name, group = signatures[key]
        return group, name, path[:-1]
    for prefix, group in STAGE_GROUPS:
        if path.startswith(prefix):
            if group == "switches" and kind != "m":
                group = "resistors"
            return group, path[:-1], path[:-1]
    raise BenchError(f"{device} belongs to no noise group")


def noise_groups(total, totals, cards, signatures):
    """Output noise power of each group and of each name (V^2), the power
    left over, and the generators that the kit's models leave as nan.

    A device whose own total is nan is counted by its finite generators. The
    nan ones have a negative density, which onoise_total includes, so the
    power left over stands for them.
    """
    prefix = "onoise_total"
    devices = {}
    for name, value in totals.items():
        if not name.startswith(prefix) or name == prefix:
            continue
        if name[len(prefix)] not in "._":
            raise BenchError(f"unparsed noise vector {name}")
        rest = name[len(prefix) + 1:]
        if rest in cards:
            devices.setdefault(rest, [None, {}])[0] = value
            continue
        for separator in "._":
            owner, _, generator = rest.rpartition(separator)
            if owner in cards:
                devices.setdefault(owner, [None, {}])[1][generator] = value
                break
        else:
            raise BenchError(f"noise vector {name} names no element of the listing")
    if not devices:
        raise BenchError("no noise contribution of any device")

    groups = dict.fromkeys(NOISE_GROUPS, 0.0)
    names, silent = {}, []
    for device, (value, generators) in sorted(devices.items()):
        if value is None:
            raise BenchError(f"{device}: noise generators without their total")
        group, name, path = noise_group(device, cards[device], signatures)
        if math.isnan(value):
            missing = sorted(generator for generator, part in generators.items()
                             if math.isnan(part))
            label = name if name == path else f"{name} in {path}"
            silent.append(f"{label} ({', '.join(missing) or 'total'})")
            power = sum(part * part for part in generators.values() if not math.isnan(part))
        else:
            power = value * value
        groups[group] += power
        names[name] = names.get(name, 0.0) + power

    # The nan generators' negative densities take power off onoise_total, so
    # with them the groups may exceed it, by a bounded share.
    left = total * total - sum(groups.values())
    low = -(NOISE_NEGATIVE if silent else NOISE_CLOSURE) * total * total
    if not low <= left <= NOISE_CLOSURE * total * total:
        raise BenchError(f"noise groups add up to {(1 - left / total ** 2) * 100:.2f} % "
                         "of the output noise power")
    return groups, names, left, silent


def band_power(frequencies, densities, low, high):
    """Power between low and high, each segment a power law as ngspice integrates it."""
    power = 0.0
    for index in range(1, len(frequencies)):
        first, last = frequencies[index - 1], frequencies[index]
        start, stop = max(first, low), min(last, high)
        if start >= stop:
            continue
        exponent = (math.log(densities[index] / densities[index - 1])
                    / math.log(last / first))
        scale = densities[index - 1] * first
        if abs(exponent + 1) < 1e-9:
            power += scale * math.log(stop / start)
        else:
            power += scale * ((stop / first) ** (exponent + 1)
                              - (start / first) ** (exponent + 1)) / (exponent + 1)
    return power


def noise_bands(total, frequencies, densities):
    """Output noise power in each band of NOISE_BANDS, V^2, by label."""
    if not frequencies[0] < NOISE_BANDS[0] or not frequencies[-1] > NOISE_BANDS[-1]:
        raise BenchError(f"spectrum from {frequencies[0]:g} Hz to {frequencies[-1]:g} Hz "
                         "does not span the bands")
    edges = (frequencies[0],) + NOISE_BANDS + (frequencies[-1],)
    bands = {}
    for low, high in zip(edges, edges[1:]):
        label = f"{frequency_label(low)} to {frequency_label(high)}"
        bands[label] = band_power(frequencies, densities, low, high)
    left = total * total - sum(bands.values())
    if abs(left) > NOISE_CLOSURE * total * total:
        raise BenchError(f"noise bands add up to {(1 - left / total ** 2) * 100:.2f} % "
                         "of the output noise power")
    return bands


def frequency_label(frequency):
    for unit, scale in (("GHz", 1e9), ("MHz", 1e6), ("kHz", 1e3)):
        if frequency >= scale:
            return f"{frequency / scale:g} {unit}"
    return f"{frequency:g} Hz"


def split_lines(title, total, powers):
    lines = [f"{title} (share of output noise power, input-referred rms):"]
    for label, power in powers.items():
        lines.append(f"  {label:<20} {power / total ** 2 * 100:6.2f} %  "
                     f"{math.sqrt(power) / STAGE_GAIN * 1e6:7.1f} uV")
    return lines


# ----------------------------------------------------------------------------
# Benches
# ----------------------------------------------------------------------------

def check_full_swing(values, sign):
    """Refuse a full-swing point whose outputs are not t4 +- FULL_SWING.

    sign is +1 for voutp high. The deck searches its offsets for this
    point, so a miss means that the search did not converge.
    """
    faults = []
    for name, side in (("voutp", sign), ("voutn", -sign)):
        offset = values[name] - values["t4"]
        if abs(offset - side * FULL_SWING) > SIDE_TOLERANCE:
            faults.append(f"{name} is {offset * 1e3:+.1f} mV from t4, not "
                          f"{side * FULL_SWING * 1e3:+.0f} mV")
    if faults:
        raise BenchError(f"full swing not reached in {values['steps']:.0f} steps: "
                         + "; ".join(faults))


def gain(folder):
    check_operating_point(read_values(folder / "op_mid.txt"))
    table = read_complex(folder / "gain_mid.txt")
    print(f"dc_gain_db = {20 * math.log10(abs(value_at(table, 'a', 10.0))):.3f}")

    # Full swing: printed, judged by no row
    for case, sign in (("plus", 1), ("minus", -1)):
        values = read_values(folder / f"op_{case}.txt")
        for name in ("vinjp", "vinjc", "steps"):
            if name not in values:
                raise BenchError(f"op_{case}.txt lacks {name}")
        print(f"{case} swing: vinjp {values['vinjp'] * 1e3:+.1f} mV, "
              f"vinjc {values['vinjc'] * 1e3:+.1f} mV, {values['steps']:.0f} steps")
        try:
            check_operating_point(values)
            check_full_swing(values, sign)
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
            if mode == "diff":
                mirrors = read_complex(folder / f"loop_{state}_mirror.txt")
                natural, quality = mirror_pair(mirrors["frequency"], mirrors["mirror"],
                                               crossover)
                print(f"{state} phase, lower mirror pair: {natural / 1e6:.1f} MHz, "
                      f"Q {quality:.2f}, {natural / crossover:.2f} times the crossover")
                loops["pair"] = natural / crossover
        states.append(loops)
    print(f"pm_diff_deg = {states[0]['diff']:.3f}")
    print(f"pm_cm_deg = {min(states[0]['cm'], states[1]['cm']):.3f}")
    print(f"mirror_pair_ratio = {states[0]['pair']:.3f}")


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
    output = values["onoise_total"]
    if not output > 0:
        raise BenchError(f"onoise_total is {output}")
    try:
        temperature = float(os.environ["SIGNOFF_TEMP"])
    except (KeyError, ValueError):
        raise BenchError("SIGNOFF_TEMP missing or unparsed")

    # Split by group and by band
    groups, names, left, silent = noise_groups(
        output, read_noise_totals(folder / "noise_totals.txt"),
        read_listing(folder / "noise_devices.txt"), ota_signatures())
    bands = noise_bands(output, *read_spectrum(folder / "noise_spectrum.txt"))
    quad = groups["input quad"]
    if not quad > 0:
        raise BenchError("no noise from the input quad")
    for line in split_lines("output noise by group", output, groups):
        print(line)
    print(f"  {'left over':<20} {left / output ** 2 * 100:6.2f} %")
    if silent:
        print(f"nan from the kit's models, a negative density in the left over: "
              f"{'; '.join(silent)}")
    for line in split_lines("output noise by band", output, bands):
        print(line)
    own = sum(names.get(name, 0.0) for name in DEEP_TRIODE) / quad
    replica = (groups["lower deep triode"] + groups["upper deep triode"]) / quad
    print(f"deep-triode devices ({' '.join(DEEP_TRIODE)}) against the input quad: "
          f"{own:.3f} of its noise power, {math.sqrt(own):.3f} of its rms; "
          f"with the replica {replica:.3f} and {math.sqrt(replica):.3f}")

    amplifier = output / STAGE_GAIN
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
