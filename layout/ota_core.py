# ============================================================================
# ota_core.py: drawn layout of the OTA core with its CMFB
# ============================================================================

import os
import sys

import klayout.db as db

# ----------------------------------------------------------------------------
# Devices
# ----------------------------------------------------------------------------
# Sizes follow cells/ota_core.spice. A change of size is an edit of this
# table; rows, tracks, rings and spines are computed from it.

DEVICES = [
    # name      model            w      l     nf   drain    gate     source
    ("xm11",    "pfet_01v8_lvt", 80,    0.5,  20,    "tail",  "vbp",   "vdd"),
    ("xm1",     "pfet_01v8_lvt", 70,    0.5,  10,    "fold1", "inp",   "tail"),
    ("xm1a",    "pfet_01v8_lvt", 70,    0.5,  10,    "a1",    "inp",   "tail"),
    ("xm2",     "pfet_01v8_lvt", 70,    0.5,  10,    "fold2", "inn",   "tail"),
    ("xm2a",    "pfet_01v8_lvt", 70,    0.5,  10,    "a2",    "inn",   "tail"),

    ("xm3a",    "nfet_01v8",     12,    0.35, 4,     "d3a",   "ga1",   "vss"),
    ("xm3b",    "nfet_01v8",     3,     0.35, 1,     "d3b",   "a2",    "vss"),
    ("xm3",     "nfet_01v8",     27,    0.35, 9,     "fold2", "a1",    "vss"),
    ("xm3c",    "nfet_01v8",     12,    0.35, 4,     "d3c",   "a1",    "vss"),
    ("xm5a",    "nfet_01v8",     34.4,  0.5,  4,     "a1",    "vbnc",  "d3a"),
    ("xm5b",    "nfet_01v8",     8.6,   0.5,  1,     "a1",    "vbnc",  "d3b"),
    ("xm5c",    "nfet_01v8",     34.4,  0.5,  4,     "b1",    "vbnc",  "d3c"),
    ("xmr1",    "nfet_03v3_nvt", 2.8,   0.9,  1,     "a1",    "vbr",   "ga1"),
    ("xmrp",    "pfet_01v8_lvt", 4,     0.5,  1,     "vbr",   "vbp",   "vdd"),
    ("xmrd",    "nfet_03v3_nvt", 1.4,   0.9,  1,     "vbr",   "vbr",   "ar"),
    ("xmra",    "nfet_01v8",     3,     0.35, 1,     "ar",    "ar",    "vss"),
    ("xmcp",    "pfet_01v8_lvt", 4,     0.5,  1,     "cpd",   "vbp",   "vdd"),
    ("xmcq",    "pfet_01v8_lvt", 8,     0.5,  1,     "vbcmf", "vbpc",  "cpd"),
    ("xmcc",    "nfet_01v8",     4,     0.5,  1,     "vbcmf", "vbnc",  "cmr"),
    ("xmcd",    "nfet_01v8",     9.6,   0.5,  1,     "cmr",   "vbcmf", "vss"),
    ("xm4a",    "nfet_01v8",     12,    0.35, 4,     "d4a",   "ga2",   "vss"),
    ("xm4b",    "nfet_01v8",     3,     0.35, 1,     "d4b",   "a1",    "vss"),
    ("xm4",     "nfet_01v8",     27,    0.35, 9,     "fold1", "a2",    "vss"),
    ("xm4c",    "nfet_01v8",     12,    0.35, 4,     "d4c",   "a2",    "vss"),
    ("xm6a",    "nfet_01v8",     34.4,  0.5,  4,     "a2",    "vbnc",  "d4a"),
    ("xm6b",    "nfet_01v8",     8.6,   0.5,  1,     "a2",    "vbnc",  "d4b"),
    ("xm6c",    "nfet_01v8",     34.4,  0.5,  4,     "b2",    "vbnc",  "d4c"),
    ("xcl1",    "nfet_01v8",     1,     0.5,  1,     "b1",    "b1",    "b2"),
    ("xcl2",    "nfet_01v8",     1,     0.5,  1,     "b2",    "b2",    "b1"),
    ("xmr2",    "nfet_03v3_nvt", 2.8,   0.9,  1,     "a2",    "vbr",   "ga2"),

    ("xm9a",    "pfet_01v8",     62.8,  0.5,  8,     "d9a",   "gb1",   "vdd"),
    ("xm9b",    "pfet_01v8",     15.7,  0.5,  2,     "d9b",   "b2",    "vdd"),
    ("xm9",     "pfet_01v8",     157,   0.5,  20,    "d9",    "b1",    "vdd"),
    ("xm7a",    "pfet_01v8",     114.4, 0.75, 8,     "b1",    "vbpc",  "d9a"),
    ("xm7b",    "pfet_01v8",     28.6,  0.75, 2,     "b1",    "vbpc",  "d9b"),
    ("xm7",     "pfet_01v8",     286,   0.75, 20,    "outn",  "vbpc",  "d9"),
    ("xmr3",    "nfet_03v3_nvt", 8,     0.5,  1,     "b1",    "vdd",   "gb1"),
    ("xm10a",   "pfet_01v8",     62.8,  0.5,  8,     "d10a",  "gb2",   "vdd"),
    ("xm10b",   "pfet_01v8",     15.7,  0.5,  2,     "d10b",  "b1",    "vdd"),
    ("xm10",    "pfet_01v8",     157,   0.5,  20,    "d10",   "b2",    "vdd"),
    ("xm8a",    "pfet_01v8",     114.4, 0.75, 8,     "b2",    "vbpc",  "d10a"),
    ("xm8b",    "pfet_01v8",     28.6,  0.75, 2,     "b2",    "vbpc",  "d10b"),
    ("xm8",     "pfet_01v8",     286,   0.75, 20,    "outp",  "vbpc",  "d10"),
    ("xmr4",    "nfet_03v3_nvt", 8,     0.5,  1,     "b2",    "vdd",   "gb2"),

    ("xm5",     "nfet_01v8",     68.8,  0.5,  8,     "outn",  "vbnc",  "fold1"),
    ("xm6",     "nfet_01v8",     68.8,  0.5,  8,     "outp",  "vbnc",  "fold2"),
    ("xm3d",    "nfet_01v8",     32,    0.5,  4,     "fold1", "cmi",   "vss"),
    ("xm4d",    "nfet_01v8",     32,    0.5,  4,     "fold2", "cmi",   "vss"),

    ("xshortn", "nfet_03v3_nvt", 24,    0.9,  3,     "outp",  "phi2b", "outn"),
    ("xshortp", "pfet_01v8_lvt", 8,     0.35, 1,     "outp",  "phi2",  "outn"),

    ("xrtpn",   "nfet_01v8",     1,     0.5,  1,     "rtopp", "phi1",  "vcmo"),
    ("xrtpp",   "pfet_01v8_lvt", 1,     0.35, 1,     "rtopp", "phi1b", "vcmo"),
    ("xrbpn",   "nfet_03v3_nvt", 1,     0.5,  1,     "rbotp", "phi1",  "vbcmf"),
    ("xrbpp",   "pfet_01v8_lvt", 1,     0.35, 1,     "rbotp", "phi1b", "vbcmf"),
    ("xrtnn",   "nfet_01v8",     1,     0.5,  1,     "rtopn", "phi1",  "vcmo"),
    ("xrtnp",   "pfet_01v8_lvt", 1,     0.35, 1,     "rtopn", "phi1b", "vcmo"),
    ("xrbnn",   "nfet_03v3_nvt", 1,     0.5,  1,     "rbotn", "phi1",  "vbcmf"),
    ("xrbnp",   "pfet_01v8_lvt", 1,     0.35, 1,     "rbotn", "phi1b", "vbcmf"),
    ("xctpn",   "nfet_03v3_nvt", 1,     0.5,  1,     "rtopp", "phi2",  "outp"),
    ("xctpp",   "pfet_01v8_lvt", 1,     0.35, 1,     "rtopp", "phi2b", "outp"),
    ("xcbpn",   "nfet_01v8",     1,     0.5,  1,     "rbotp", "phi2",  "cmo"),
    ("xcbpp",   "pfet_01v8_lvt", 1,     0.35, 1,     "rbotp", "phi2b", "cmo"),
    ("xctnn",   "nfet_03v3_nvt", 1,     0.5,  1,     "rtopn", "phi2",  "outn"),
    ("xctnp",   "pfet_01v8_lvt", 1,     0.35, 1,     "rtopn", "phi2b", "outn"),
    ("xcbnn",   "nfet_01v8",     1,     0.5,  1,     "rbotn", "phi2",  "cmo"),
    ("xcbnp",   "pfet_01v8_lvt", 1,     0.35, 1,     "rbotn", "phi2b", "cmo"),
]

# Layers that tell the kit's models apart
MODELS = {
    # model            implant  lvtn   native
    "nfet_01v8":      ("nsdm",  False, False),
    "pfet_01v8":      ("psdm",  False, False),
    "pfet_01v8_lvt":  ("psdm",  True,  False),
    "nfet_03v3_nvt":  ("nsdm",  True,  True),
}

# cap_mim_m3_1, top plate first
CAPACITORS = [
    # name    w    l    top      bottom
    ("xccp",  10,  10,  "outp",  "cmo"),
    ("xccn",  10,  10,  "outn",  "cmo"),
    ("xcrp",  7,   7,   "rtopp", "rbotp"),
    ("xcrn",  7,   7,   "rtopn", "rbotn"),
]

# ----------------------------------------------------------------------------
# Placement
# ----------------------------------------------------------------------------
# Rows run from the bottom of the cell up, each inside the guard ring of its
# group. A row is a list of segments (devices, arrangement). "interdigitate"
# spreads the devices' finger pairs evenly, "centroid" splits each device
# over the two rows of a quad, and "plain" keeps the listed order. A row
# with any matched segment ends in a dummy on the rail at each side. The gate
# side of each row is "up" or "down", and its drains and sources leave on
# the other side.

ROWS = [
    # group     gates   segments
    ("pmos",    "down", [(["xm11"], "interdigitate"), (["xmrp", "xmcp", "xmcq"], "plain")]),
    ("pmos",    "up",   [(["xm1", "xm2", "xm1a", "xm2a"], "centroid")]),
    ("pmos",    "down", [(["xm1", "xm2", "xm1a", "xm2a"], "centroid")]),
    ("nmos",    "down", [(["xm3a", "xm4a", "xm3b", "xm4b", "xm3", "xm4", "xm3c", "xm4c"], "interdigitate"),
                         (["xmra", "xmcd", "xmcc"], "plain")]),
    ("nmos",    "up",   [(["xm5a", "xm5b"], "interdigitate"), (["xm5c", "xcl1", "xcl2", "xm6c"], "plain"),
                         (["xm6b", "xm6a"], "interdigitate")]),
    ("nmos",    "down", [(["xrtpn", "xcbpn", "xm3d", "xm5", "xm6", "xm4d", "xcbnn", "xrtnn"],
                          "plain")]),
    ("native",  "up",   [(["xmr1", "xmr3", "xshortn", "xmrd", "xmr4", "xmr2"], "plain")]),
    ("native",  "down", [(["xctpn", "xrbpn", "xrbnn", "xctnn"], "plain")]),
    ("switch",  "up",   [(["xrtpp", "xctpp", "xcbpp", "xrbpp", "xrbnp", "xcbnp", "xctnp", "xrtnp"], "plain"),
                         (["xshortp"], "plain")]),
    ("switch",  "down", [(["xm7a", "xm7b"], "interdigitate"), (["xm7", "xm8"], "plain"),
                         (["xm8b", "xm8a"], "interdigitate")]),
    ("switch",  "up",   [(["xm9a", "xm10a", "xm9b", "xm10b", "xm9", "xm10"], "interdigitate")]),
]

PORTS = ("vdd vss inp inn outp outn vcmo vbp vbpc vbnc cmo cmi "
         "phi1 phi1b phi2 phi2b").split()
SUPPLIES = {"vss": "n", "vdd": "p"}

# Nets of the two halves, kept apart on tracks and spines
HALVES = ("inp fold1 a1 b1 ga1 gb1 d3a d3b d3c d9 d9a d9b outn rtopn rbotn".split(),
          "inn fold2 a2 b2 ga2 gb2 d4a d4b d4c d10 d10a d10b outp rtopp rbotp".split())
PARTNERS = dict(zip(HALVES[0], HALVES[1])) | dict(zip(HALVES[1], HALVES[0]))
GROUPS = {"nmos": "vss", "native": "vss", "pmos": "vdd", "switch": "vdd"}

# ----------------------------------------------------------------------------
# Layers and rules (nm)
# ----------------------------------------------------------------------------

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20),
    "licon": (66, 44), "li": (67, 20), "mcon": (67, 44), "m1": (68, 20),
    "via1": (68, 44), "m2": (69, 20), "via2": (69, 44), "m3": (70, 20),
    "via3": (70, 44), "m4": (71, 20), "capm": (89, 44), "nsdm": (93, 44),
    "psdm": (94, 20), "npc": (95, 20), "hvi": (75, 20), "lvtn": (125, 44),
    "hvntm": (125, 20), "lvid": (81, 60), "boundary": (235, 4),
    "m2label": (69, 5), "m3label": (70, 5), "m2pin": (69, 16), "m3pin": (70, 16),
}

SD = 290               # contacted source or drain strip
ISLAND_GAP = 400       # diffusion break
CUT = 170              # licon and mcon
CUT_PITCH = 360
GATE_CUT = 235         # poly contact from the diffusion edge
TRACK = 140            # metal 2 track width
SUPPLY_TRACK = 400
PAD_HALF = 140         # half height of a via pad on a track
TRACK_GAP = 150
SPINE = 330
SUPPLY_SPINE = 800
SPINE_GAP = 300
SIGNAL_GAP = 600       # between signal spines, against coupling
PARTNER_GAP = 1500     # between the spines of a net and its partner
RING = 340             # guard ring tap and metal width
RING_MARGIN = 800      # ring to rows and tracks
GROUP_GAP = 1800
BAR_GAP = 300          # tap bar to the tracks on either side
CAP_GAP = 1300         # metal 3 beside a capacitor's bottom plate


def nm(value):
    return int(round(value * 1000 / 5)) * 5


def snap(value):
    return int(round(value / 5)) * 5


# ----------------------------------------------------------------------------
# Drawing
# ----------------------------------------------------------------------------

layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("ota_core")
index = {name: layout.layer(*pair) for name, pair in LAYERS.items()}


def box(layer, x1, y1, x2, y2):
    top.shapes(index[layer]).insert(db.Box(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def cut_span(y1, y2):
    """First and last edge of a column of cuts centred between y1 and y2."""
    count = max(1, (y2 - y1 - CUT) // CUT_PITCH + 1)
    start = snap(y1 + (y2 - y1 - (count - 1) * CUT_PITCH - CUT) / 2)
    return start, start + (count - 1) * CUT_PITCH + CUT


def via1(x, y, pad=True):
    box("via1", x - 75, y - 75, x + 75, y + 75)
    box("m1", x - 130, y - 160, x + 130, y + 160)
    if pad:
        box("m2", x - 160, y - PAD_HALF, x + 160, y + PAD_HALF)


def via2(x, y, spine=SPINE, pad=True):
    box("via2", x - 100, y - 100, x + 100, y + 100)
    if pad:
        box("m2", x - 185, y - PAD_HALF, x + 185, y + PAD_HALF)
    box("m3", x - spine // 2, y - 190, x + spine // 2, y + 190)


def pads(y, spans):
    """Metal 2 pads of one track, merged where a gap would be a notch."""
    merged = []
    for left, right in sorted(spans):
        if merged and left - merged[-1][1] < 300:
            merged[-1][1] = max(merged[-1][1], right)
        else:
            merged.append([left, right])
    for left, right in merged:
        box("m2", left, y - PAD_HALF, right, y + PAD_HALF)


def via3(x, y, spine=SPINE):
    box("via3", x - 100, y - 100, x + 100, y + 100)
    box("m3", x - spine // 2, y - 190, x + spine // 2, y + 190)
    box("m4", x - 185, y - 185, x + 185, y + 185)


# ----------------------------------------------------------------------------
# Rows of fingers
# ----------------------------------------------------------------------------

device = {row[0]: dict(zip(("model", "w", "l", "fingers", "drain", "gate", "source"), row[1:]))
          for row in DEVICES}


def units(name, fingers=None):
    """Finger pairs that share a drain, then a single finger if one is left."""
    count = device[name]["fingers"] if fingers is None else fingers
    return [(name, 2)] * (count // 2) + [(name, 1)] * (count % 2)


def arrange(names, arrangement, quad_half):
    """Runs of units, each run drawn on islands of its own."""
    if arrangement == "plain":
        return [[unit for name in names for unit in units(name)]]

    singles, middle = [], []
    if arrangement == "centroid":
        halves = [units(name, device[name]["fingers"] // 2) for name in names]
        singles = [unit for half in halves for unit in half if unit[1] == 1]
        pairs = [[unit for unit in half if unit[1] == 2] for half in halves]
        middle = [unit for k in range(max(map(len, pairs))) for half in pairs if k < len(half)
                  for unit in [half[k]]]
    else:
        spread = []
        for rank, name in enumerate(names):
            pieces = units(name)
            singles += [unit for unit in pieces if unit[1] == 1]
            pairs = [unit for unit in pieces if unit[1] == 2]
            spread += [((k + 0.5) / len(pairs), rank, unit) for k, unit in enumerate(pairs)]
        middle = [unit for _, _, unit in sorted(spread)]

    # Single fingers go to the ends, where they break no shared diffusion.
    # Only two fit there, so the others pair up on islands of their own,
    # each pair sharing its source.
    extra, ends = singles[:-2], singles[-2:]
    runs = [extra[k:k + 2] for k in range(0, len(extra), 2)]
    runs.append(ends[:1] + middle + ends[1:])

    # The second row of a quad mirrors the first.
    if arrangement == "centroid" and quad_half:
        runs = [run[::-1] for run in runs[::-1]]
    return runs


def options(unit):
    name, count = unit
    drain, source = device[name]["drain"], device[name]["source"]
    if count == 2:
        return [[source, drain, source], [drain, source, drain]]
    return [[source, drain], [drain, source]]


def shape(name):
    """Finger width, length and model, which every finger of an island shares."""
    spec = device[name]
    return nm(spec["w"] / spec["fingers"]), nm(spec["l"]), spec["model"]


def islands(order):
    """Strips and fingers of each diffusion island, sharing strips of one net."""
    result, current = [], None
    for k, unit in enumerate(order):
        name, count = unit
        choices = options(unit)
        fingers = [(name, device[name]["gate"])] * count
        if current and current["shape"] == shape(name):
            fits = [strips for strips in choices if strips[0] == current["strips"][-1]]
            if fits:
                current["strips"] += fits[0][1:]
                current["fingers"] += fingers
                continue

        # a new island faces the units that follow with the net most of them share
        following = [strips for later in order[k + 1:] if shape(later[0]) == shape(name)
                     for strips in options(later)]
        choices = sorted(choices, key=lambda strips: -sum(later[0] == strips[-1] for later in following))
        current = {"shape": shape(name), "model": device[name]["model"],
                   "strips": list(choices[0]), "fingers": fingers}
        result.append(current)
    return result


def add_dummies(row):
    """A dummy finger at each end of a row, on its own island at the rail.

    The dummy repeats the end finger's shape one diffusion break away, with
    its gate and both strips on the group's rail. Sharing the end strip
    instead would hang a dummy's gate and junction on whichever net ends
    the row, and only one net of each matched pair ends a row, so a supply
    step would reach the two halves unequally.
    """
    rail = GROUPS[row["group"]]

    def dummy(end):
        return {"shape": end["shape"], "model": end["model"],
                "strips": [rail, rail], "fingers": [(None, rail)]}

    row["islands"] = [dummy(row["islands"][0])] + row["islands"] + [dummy(row["islands"][-1])]


def build_row(group, gates, segments, quad_half):
    """Row geometry with the gate side at y = 0 and the diffusion below it."""
    row = {"group": group, "gates": gates, "islands": [], "pins": []}
    for names, arrangement in segments:
        for run in arrange(names, arrangement, quad_half):
            row["islands"] += islands(run)
    if any(arrangement != "plain" for _, arrangement in segments):
        add_dummies(row)
    x = 0
    for island in row["islands"]:
        island.update(x=x, width=island["shape"][0], length=island["shape"][1])
        x += len(island["strips"]) * SD + len(island["fingers"]) * island["length"] + ISLAND_GAP
    row["length"] = x - ISLAND_GAP
    row["depth"] = max(island["width"] for island in row["islands"])
    implants = {MODELS[island["model"]][0] for island in row["islands"]}
    if len(implants) > 1:
        raise ValueError(f"ota_core.py: a row mixes {' and '.join(sorted(implants))}")
    row["implant"] = implants.pop()
    return row


def strip_x(island, k):
    return island["x"] + k * (SD + island["length"])


def finger_x(island, k):
    return strip_x(island, k) + SD


# ----------------------------------------------------------------------------
# Channel tracks
# ----------------------------------------------------------------------------
# Each row has a band of metal 2 tracks on its gate side and one on its
# drain side, one track per net. Metal 1 stubs come down from every finger
# and strip to the track of its net. Supplies take the outermost track.

def band_nets(row, side):
    nets = []
    for island in row["islands"]:
        if side == "gate":
            items = [gate for name, gate in island["fingers"] if name]
        else:
            items = island["strips"]
        for net in items:
            if net not in nets:
                nets.append(net)
    def place(net):
        if net in SUPPLIES:
            return 3
        return 0 if net in HALVES[0] else 2 if net in HALVES[1] else 1
    return sorted(nets, key=place)


def track_offsets(nets, start):
    """Centre of each track, counted away from the row."""
    offsets, edge = {}, start
    for net in nets:
        half = max((SUPPLY_TRACK if net in SUPPLIES else TRACK) // 2, PAD_HALF)
        offsets[net] = edge + TRACK_GAP + half
        edge = offsets[net] + half
    return offsets, edge + TRACK_GAP


GATE_TOP = GATE_CUT + CUT + 80    # poly pad above the diffusion


def row_extent(row):
    gate_tracks, gate_edge = track_offsets(band_nets(row, "gate"), GATE_TOP + 120)
    sd_tracks, sd_edge = track_offsets(band_nets(row, "sd"), row["depth"] + 130 + 120)
    row.update(gate_tracks=gate_tracks, sd_tracks=sd_tracks)
    return gate_edge, sd_edge


def place_rows(rows):
    """Stack the rows from y = 0 upward, with rings between groups."""
    y, previous, rings = 0, None, []
    for row in rows:
        gate_edge, sd_edge = row_extent(row)
        below, above = (gate_edge, sd_edge) if row["gates"] == "down" else (sd_edge, gate_edge)
        if row["group"] != previous:
            if previous is not None:
                rings[-1]["top"] = y + RING_MARGIN + RING
                y += RING_MARGIN + RING + GROUP_GAP
            rings.append({"group": row["group"], "bottom": y, "rows": [], "bars": []})
            y += RING + RING_MARGIN
            previous = row["group"]
        elif rings[-1]["rows"]:
            rings[-1]["bars"].append(y + BAR_GAP)
            y += 2 * BAR_GAP + RING
        row["origin"] = y + below
        row["flip"] = -1 if row["gates"] == "down" else 1
        y += below + above
        rings[-1]["rows"].append(row)
    rings[-1]["top"] = y + RING_MARGIN + RING
    return rings


# ----------------------------------------------------------------------------
# Devices, stubs and tracks of one row
# ----------------------------------------------------------------------------

def draw_row(row, x0, pins):
    flip, origin = row["flip"], row["origin"]

    def Y(local):
        return origin + flip * local

    def rect(layer, x1, y1, x2, y2):
        box(layer, x0 + x1, Y(y1), x0 + x2, Y(y2))

    for island in row["islands"]:
        native = MODELS[island["model"]][2]
        width, length = island["width"], island["length"]
        count = len(island["fingers"])
        right = strip_x(island, count) + SD
        rect("diff", island["x"], -width, right, 0)

        # gates and poly contacts
        for k, (name, gate) in enumerate(island["fingers"]):
            left = finger_x(island, k)
            centre = left + length // 2
            rect("poly", left, -width - 130, left + length, GATE_TOP)
            rect("licon", centre - CUT // 2, GATE_CUT, centre + CUT // 2, GATE_CUT + CUT)
            rect("li", centre - CUT // 2, GATE_CUT - 90, centre + CUT // 2, GATE_CUT + CUT + 90)
            if native:
                rect("lvid", left - 100, -width - 100, left + length + 100, 100)
            if name is None:
                tie = strip_x(island, 0 if k == 0 else count) + SD // 2
                rect("li", min(tie, centre) - CUT // 2, GATE_CUT - 90, max(tie, centre) + CUT // 2,
                     GATE_CUT + CUT + 90)
                rect("li", tie - CUT // 2, -width + 60, tie + CUT // 2, GATE_CUT + CUT + 90)
                continue
            rect("mcon", centre - CUT // 2, GATE_CUT, centre + CUT // 2, GATE_CUT + CUT)
            track = row["gate_tracks"][gate]
            rect("m1", centre - 130, GATE_CUT - 60, centre + 130, track + 160)
            pins.append((gate, x0 + centre, Y(track), row, "gate"))
        rect("npc", finger_x(island, 0) - 50, GATE_CUT - 100,
             finger_x(island, count - 1) + length + 50, GATE_CUT + CUT + 100)

        # source and drain contacts
        for k, net in enumerate(island["strips"]):
            centre = strip_x(island, k) + SD // 2
            low, high = cut_span(-width + 60, -200)
            for y in range(low, high, CUT_PITCH):
                rect("licon", centre - CUT // 2, y, centre + CUT // 2, y + CUT)
                rect("mcon", centre - CUT // 2, y, centre + CUT // 2, y + CUT)
            rect("li", centre - CUT // 2, low - 80, centre + CUT // 2, high + 80)
            track = row["sd_tracks"][net]
            rect("m1", centre - 130, -track - 160, centre + 130, high + 60)
            pins.append((net, x0 + centre, Y(-track), row, "sd"))

    # implant over the whole row
    bottom = -row["depth"]
    rect(row["implant"], -125, bottom - 125, row["length"] + 125, 125)

    # threshold layers over each run of islands that takes them
    runs = []
    for island in row["islands"]:
        layers = MODELS[island["model"]][1:]
        right = strip_x(island, len(island["fingers"])) + SD
        if runs and runs[-1][0] == layers:
            runs[-1][2] = right
        else:
            runs.append([layers, island["x"], right])
    for (lvtn, native), left, right in runs:
        if lvtn:
            rect("lvtn", left - 180, bottom - 180, right + 180, 180)
        if native:
            rect("hvntm", left - 185, bottom - 185, right + 185, 185)


def draw_tracks(pins, spines):
    """Metal 2 tracks from the first to the last pin of each band."""
    bands = {}
    for net, x, y, row, side in pins:
        bands.setdefault((id(row), side, net), []).append((x, y))
    for (_, _, net), points in bands.items():
        y = points[0][1]
        xs = [x for x, _ in points]
        if net in spines:
            xs.append(spines[net]["x"])
        half = (SUPPLY_TRACK if net in SUPPLIES else TRACK) // 2
        box("m2", min(xs) - 160, y - half, max(xs) + 160, y + half)
        spans = []
        for x, _ in points:
            via1(x, y, pad=False)
            spans.append((x - 160, x + 160))
        if net in spines:
            via2(spines[net]["x"], y, spines[net]["width"], pad=False)
            spans.append((spines[net]["x"] - 185, spines[net]["x"] + 185))
        pads(y, spans)


# ----------------------------------------------------------------------------
# Guard rings
# ----------------------------------------------------------------------------

# Tap bars between the rows of a group keep every diffusion within the
# latch-up distance of a tap. They carry no metal 1, so the stubs of the
# rows on either side stay clear of them.

def draw_ring(x1, y1, x2, y2, group, bars):
    net = GROUPS[group]
    implant = "nsdm" if net == "vdd" else "psdm"
    sides = [(x1, y1, x2, y1 + RING), (x1, y2 - RING, x2, y2),
             (x1, y1 + RING, x1 + RING, y2 - RING), (x2 - RING, y1 + RING, x2, y2 - RING)]
    for bar in bars:
        box("tap", x1 + RING, bar, x2 - RING, bar + RING)
        box("li", x1 + RING, bar, x2 - RING, bar + RING)
        box(implant, x1 + RING, bar - 125, x2 - RING, bar + RING + 125)
        for x in range(x1 + RING + 200, x2 - RING - 200 - CUT, CUT_PITCH):
            box("licon", x, bar + 85, x + CUT, bar + 85 + CUT)
    for k, (a, b, c, d) in enumerate(sides):
        box("tap", a, b, c, d)
        box("li", a, b, c, d)
        box("m1", a, b, c, d)
        middle = (a + c) // 2 if k >= 2 else (b + d) // 2
        if k < 2:
            for x in range(a + 200, c - 200 - CUT, CUT_PITCH):
                for layer in ("licon", "mcon"):
                    box(layer, x, middle - CUT // 2, x + CUT, middle + CUT // 2)
        else:
            for y in range(b + 200, d - 200 - CUT, CUT_PITCH):
                for layer in ("licon", "mcon"):
                    box(layer, middle - CUT // 2, y, middle + CUT // 2, y + CUT)
    box(implant, x1 - 125, y1 - 125, x2 + 125, y1 + RING + 125)
    box(implant, x1 - 125, y2 - RING - 125, x2 + 125, y2 + 125)
    box(implant, x1 - 125, y1 - 125, x1 + RING + 125, y2 + 125)
    box(implant, x2 - RING - 125, y1 - 125, x2 + 125, y2 + 125)
    if net == "vdd":
        box("nwell", x1 - 180, y1 - 180, x2 + 180, y2 + 180)
    if group == "native":
        box("hvi", x1 - 185, y1 - 185, x2 + 185, y2 + 185)
    return [(net, (x1 + x2) // 2, (y1 + y1 + RING) // 2), (net, (x1 + x2) // 2, (y2 + y2 - RING) // 2)]


# ----------------------------------------------------------------------------
# Capacitors
# ----------------------------------------------------------------------------
# The bottom plate is reached by via3 on its metal 3 beside the capacitor,
# as in the kit's own cell. That contact is kept to the lower corner so that
# the top plate's metal 4 strap can pass above it.

def draw_capacitor(x, y, width, length):
    """cap_mim_m3_1 with its capm corner at (x, y); returns the terminal points."""
    box("capm", x, y, x + width, y + length)
    box("m3", x - 1660, y - 200, x + width + 200, y + length + 200)
    for vx in range(x + 260, x + width - 260 - 200 + 1, 400):
        for vy in range(y + 260, y + length - 260 - 200 + 1, 400):
            box("via3", vx, vy, vx + 200, vy + 200)
    box("m4", x + 195, y + 195, x + width - 195, y + length - 195)
    contact = x - 1160 - 480
    for vy in range(y + 140, y + 1200 - 140 - 200 + 1, 400):
        box("via3", contact + 140, vy, contact + 340, vy + 200)
    box("m4", contact, y, contact + 480, y + 1200)
    return (x + 600, y + length - 500), (contact + 240, y + 500)


# ----------------------------------------------------------------------------
# Spines
# ----------------------------------------------------------------------------
# A net that reaches more than one band, ring or capacitor gets one vertical
# metal 3 spine. vdd runs up the middle of the cell. The two nets of each
# matched pair then take mirror places about it, over the same span, so
# that a step on the supply or a neighbour reaches both halves alike. A
# greedy placement put a1 beside vdd and a2 four microns away, and a supply
# step reached the output as a differential error of 6 mV. Other nets go
# nearest the middle of their pins where they clear the spines placed.

def gap(net, other):
    if net in SUPPLIES or other in SUPPLIES:
        return SPINE_GAP
    return PARTNER_GAP if PARTNERS.get(net) == other else SIGNAL_GAP


def place_spines(points, limit):
    wanted = {}
    for net, x, y in points:
        wanted.setdefault(net, []).append((x, y))
    wanted = {net: places for net, places in wanted.items() if len({y for _, y in places}) > 1}
    middle = snap((limit[0] + limit[1]) / 2)
    spines = {}

    def span(net):
        nets = [net] + ([PARTNERS[net]] if PARTNERS.get(net) in wanted else [])
        ys = [y for name in nets for _, y in wanted[name]]
        return min(ys) - 300, max(ys) + 300

    def clear(net, x, low, high, width):
        if x - width // 2 < limit[0] or x + width // 2 > limit[1]:
            return False
        for other in spines.values():
            if other["low"] - SPINE_GAP < high and low < other["high"] + SPINE_GAP and \
                    abs(other["x"] - x) < (other["width"] + width) // 2 + gap(net, other["net"]):
                return False
        return True

    def put(net, x, low, high, width):
        spines[net] = {"x": x, "low": low, "high": high, "width": width, "net": net}

    def target(net):
        return snap(sum(x for x, _ in wanted[net]) / len(wanted[net]))

    order = sorted(wanted, key=lambda net: (net != "vdd", net not in SUPPLIES,
                                            net not in PARTNERS, -len(wanted[net])))
    for net in order:
        if net in spines:
            continue
        width = SUPPLY_SPINE if net in SUPPLIES else SPINE
        low, high = span(net)
        partner = PARTNERS.get(net) if PARTNERS.get(net) in wanted else None
        if net == "vdd":
            if not clear(net, middle, low, high, width):
                sys.exit("ota_core.py: no room for vdd in the middle")
            put(net, middle, low, high, width)
            continue
        if partner:
            # net at middle - offset, partner at middle + offset
            start = snap(((middle - target(net)) + (target(partner) - middle)) / 2)
            for step in range(4000):
                offset = start + (step + 1) // 2 * 10 * (1 if step % 2 else -1)
                a, b = middle - offset, middle + offset
                if abs(a - b) >= width + PARTNER_GAP and clear(net, a, low, high, width) \
                        and clear(partner, b, low, high, width):
                    break
            else:
                sys.exit(f"ota_core.py: no room for the spines of {net} and {partner}")
            put(net, a, low, high, width)
            put(partner, b, low, high, width)
            continue
        for step in range(4000):
            x = target(net) + (step + 1) // 2 * 10 * (1 if step % 2 else -1)
            if clear(net, x, low, high, width):
                break
        else:
            sys.exit(f"ota_core.py: no room for the spine of {net}")
        put(net, x, low, high, width)
    return spines


# ----------------------------------------------------------------------------
# Cell
# ----------------------------------------------------------------------------

def main(path):
    rows, halves = [], {}
    for group, gates, segments in ROWS:
        key = tuple(tuple(names) for names, _ in segments)
        half = halves.get(key, 0)
        halves[key] = half + 1
        rows.append(build_row(group, gates, segments, half))

    rings = place_rows(rows)
    width = max(row["length"] for row in rows)
    inner = RING + RING_MARGIN
    x_right = width + 2 * inner

    # rows centred in a common column
    pins, ring_points = [], []
    for ring in rings:
        for row in ring["rows"]:
            draw_row(row, inner + (width - row["length"]) // 2, pins)
        ring_points += draw_ring(0, ring["bottom"], x_right, ring["top"], ring["group"], ring["bars"])

    # capacitors in a column beside the rows
    cap_points = []
    cap_x = x_right + CAP_GAP + 1660
    cap_y = next(ring["bottom"] for ring in rings if ring["group"] == "native")
    for name, cap_w, cap_l, top_net, bottom_net in CAPACITORS:
        top_point, bottom_point = draw_capacitor(cap_x, cap_y, nm(cap_w), nm(cap_l))
        cap_points += [(top_net, top_point), (bottom_net, bottom_point)]
        cap_y += nm(cap_l) + 2000

    points = [(net, x, y) for net, x, y, _, _ in pins]
    points += [(net, x_right // 2, y) for net, _, y in ring_points if any(p[0] == net for p in points)]
    points += [(net, x_right, y) for net, (_, y) in cap_points]
    spines = place_spines(points, (0, x_right))
    draw_tracks(pins, spines)

    for net, spine in spines.items():
        box("m3", spine["x"] - spine["width"] // 2, spine["low"], spine["x"] + spine["width"] // 2, spine["high"])
    for net, x, y in ring_points:
        if net in spines:
            via1(spines[net]["x"], y)
            via2(spines[net]["x"], y, spines[net]["width"])
    for net, (x, y) in cap_points:
        spine = spines[net]
        via3(spine["x"], y, spine["width"])
        box("m4", spine["x"], y - 165, x, y + 165)

    # port labels on metal
    for net in PORTS:
        if net in spines:
            spine = spines[net]
            x, y, layer = spine["x"], (spine["low"] + spine["high"]) // 2, "m3"
            half = spine["width"] // 2
        else:
            x, y = next((px, py) for n, px, py, _, _ in pins if n == net)
            layer, half = "m2", 65
        top.shapes(index[layer + "label"]).insert(db.Text(net, db.Trans(db.Vector(x, y))))
        box(layer + "pin", x - half, y - half, x + half, y + half)

    bbox = top.bbox()
    box("boundary", bbox.left, bbox.bottom, bbox.right, bbox.top)
    os.makedirs(os.path.dirname(path) or ".", exist_ok=True)
    layout.write(path)
    print(f"ota_core.py: {path}, {bbox.width() / 1000:.2f} x {bbox.height() / 1000:.2f} um")


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "build/gds/ota_core.gds")
