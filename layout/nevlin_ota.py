#!/usr/bin/env python3
# Nevlin transconductor layout

import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

CELL = "nevlin_ota"
MODELS = {
    "sky130_fd_pr__nfet_01v8": "nfet",
    "sky130_fd_pr__pfet_01v8": "pfet",
    "sky130_fd_pr__cap_mim_m3_1": "mim",
}

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20),
    "licon": (66, 44), "li1": (67, 20), "mcon": (67, 44), "met1": (68, 20),
    "met1_label": (68, 5), "via1": (68, 44), "met2": (69, 20), "via2": (69, 44),
    "met3": (70, 20), "via3": (70, 44), "met4": (71, 20), "capm": (89, 44),
    "nsdm": (93, 44), "psdm": (94, 20), "npc": (95, 20),
}

# Placement, top row first, keyed on instance names (xmtp also takes xmtp1, xmtp2, ...).
# A centroid entry lists (side A, side B) pairs, outer pair first, drawn in common centroid
# with a dummy at each end. An interleave entry alternates A and B, ABBA where it can.
# MIMs sit at either end of a row.
ROWS = [
    {"name": "tail", "kind": "pfet", "finger": 1.0, "sd": 0.6,
     "groups": [("chain", "xms")]},
    {"name": "loads", "kind": "pfet", "finger": 7.5, "sd": 0.6,
     "groups": [("interleave", ("xmlpf", "xmlnf")), ("interleave", ("xmlps", "xmlns")),
                ("interleave", ("xmapt", "xmant")), ("centroid", [("xmup", "xmun")])]},
    {"name": "triode", "kind": "nfet", "finger": 6.6, "sd": 0.6, "wide_sd": 1.0,
     "groups": [("centroid", [("xmtp", "xmtn"), ("xmzp", "xmzn")]),
                ("interleave", ("xmcp", "xmcn")),
                ("plain", ["xmfp", "xmkp", "xmsgp", "xmsop", "xmson", "xmsgn", "xmkn", "xmfn"])]},
    {"name": "amplifiers", "kind": "pfet", "finger": 25.0, "sd": 0.6,
     "groups": [("interleave", ("xmap1", "xmap2")), ("interleave", ("xman1", "xman2"))],
     "left_capacitors": ["xcfp", "xcgp"], "capacitors": ["xcgn", "xcfn"]},
    {"name": "mirrors", "kind": "nfet", "finger": 16.0, "sd": 0.6,
     "groups": [("interleave", ("xmap3", "xmap4")), ("interleave", ("xman3", "xman4"))],
     "capacitors": ["xcvt"]},
]

# Rules in nm (grid 5 nm)
GRID = 5
LICON = 170
LICON_PITCH = 340
MCON = 170
MCON_PITCH = 360
VIA1, VIA1_PITCH = 150, 320
VIA2, VIA2_PITCH = 200, 400
VIA3, VIA3_PITCH = 200, 400
DIFF_LICON_END = 60
POLY_CAP = 130
HEAD = 330
HEAD_LICON_GAP = 250
DIFF_GAP = 600
TAP_GAP = 300
TAP_HEIGHT = 410
TAP_EXTEND = 1000
ISLAND_GAP = 4400
WELL_MARGIN = 300
TRACK = 340
TRACK_WIDE = 800
TRACK_SPACE = 300
SPINE = 400
SPINE_WIDE = 1000
SPINE_SPACE = 400
CHANNEL_GAP = 400
ROW_GAP = 800
MIM_GAP = 3000
MIM_M3 = 140
MIM_VIA3 = 140
# Magic's capm.11 keeps unrelated met3 1.34 um from a MIM, which the top-plate landing must respect.
MIM_CLEAR = 1600


class LayoutError(Exception):
    pass


def fail(message):
    print(f"nevlin_ota.py: error: {message}", file=sys.stderr)
    sys.exit(1)


def snap(value_um):
    return int(round(value_um * 1000 / GRID)) * GRID


@dataclass
class Device:
    name: str
    kind: str
    nets: list
    w: float
    l: float


@dataclass
class Finger:
    device: str
    kind: str
    d: str
    g: str
    s: str
    b: str
    w: int
    l: int
    dummy: bool = False


# Read the subcircuit

def parse_value(text, instance, key):
    try:
        return float(text)
    except ValueError:
        raise LayoutError(f"{instance}: cannot read {key}={text}")


def read_netlist(path):
    if not path.is_file():
        raise LayoutError(f"netlist {path} not found")
    lines = []
    for raw in path.read_text().splitlines():
        line = raw.split("$")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+"):
            if not lines:
                raise LayoutError(f"{path}: continuation line with nothing before it")
            lines[-1] += " " + line.lstrip()[1:]
        else:
            lines.append(line.strip())

    ports, devices, inside = None, [], False
    for line in lines:
        tokens = line.split()
        head = tokens[0].lower()
        if head == ".subckt" and len(tokens) > 1 and tokens[1] == CELL:
            ports, inside = tokens[2:], True
        elif head == ".ends" and inside:
            inside = False
            break
        elif inside:
            if not head.startswith("x"):
                raise LayoutError(f"{tokens[0]}: only kit subcircuits (x...) can be drawn")
            devices.append(read_instance(tokens))
    if ports is None:
        raise LayoutError(f"{path}: no .subckt {CELL}")
    if inside:
        raise LayoutError(f"{path}: .subckt {CELL} has no .ends")
    if not devices:
        raise LayoutError(f"{path}: .subckt {CELL} holds no device")
    return ports, devices


def read_instance(tokens):
    name = tokens[0]
    params = {}
    words = []
    for token in tokens[1:]:
        if "=" in token:
            key, _, value = token.partition("=")
            params[key.lower()] = value
        else:
            words.append(token)
    if not words or words[-1] not in MODELS:
        raise LayoutError(f"{name}: unknown or missing model ({' '.join(words[-1:])})")
    kind = MODELS[words[-1]]
    nets = words[:-1]
    count = 2 if kind == "mim" else 4
    if len(nets) != count:
        raise LayoutError(f"{name}: {kind} needs {count} nets, found {len(nets)}")
    for key in ("m", "mult", "nf"):
        if key in params and parse_value(params[key], name, key) != 1:
            raise LayoutError(f"{name}: {key}={params[key]} is not supported, repeat the instance")
    for key in ("w", "l"):
        if key not in params:
            raise LayoutError(f"{name}: no {key.upper()}")
    w = parse_value(params["w"], name, "W")
    l = parse_value(params["l"], name, "L")
    if w <= 0 or l <= 0:
        raise LayoutError(f"{name}: W and L must be positive")
    return Device(name, kind, nets, w, l)


# Key devices to placement entries

def matches(base, name):
    if name == base:
        return True
    rest = name[len(base):] if name.startswith(base) else None
    if rest is None:
        return False
    if base[-1].isdigit():
        return re.fullmatch(r"_\d+|[a-z]", rest) is not None
    return re.fullmatch(r"_?\d+", rest) is not None


def finger_order(name):
    digits = re.findall(r"\d+", name)
    return (int(digits[-1]) if digits else 0, name)


def assign(devices):
    bases = []
    for row in ROWS:
        for kind, entry in row["groups"]:
            if kind == "centroid":
                for pair in entry:
                    bases.extend(pair)
            elif kind == "interleave":
                bases.extend(entry)
            elif kind == "chain":
                bases.append(entry)
            else:
                bases.extend(entry)
        bases.extend(row.get("left_capacitors", []) + row.get("capacitors", []))

    owner = {}
    for device in devices:
        hits = [base for base in bases if matches(base, device.name)]
        if not hits:
            raise LayoutError(f"{device.name}: no placement for this instance")
        if len(hits) > 1:
            raise LayoutError(f"{device.name}: matches several placements ({', '.join(hits)})")
        owner.setdefault(hits[0], []).append(device)
    for base in bases:
        if base not in owner:
            raise LayoutError(f"{base}: placement has no instance in the netlist")
    for base in owner:
        owner[base].sort(key=lambda device: finger_order(device.name))
    return owner


# Split devices into fingers

def split(devices, kind, finger_max, even=False):
    counts = []
    for device in devices:
        if device.kind != kind:
            raise LayoutError(f"{device.name}: is {device.kind}, its row holds {kind}")
        counts.append(max(1, math.ceil(device.w / finger_max - 1e-9)))
    if even and sum(counts) % 2:
        counts = [counts[0] + 1] if len(counts) == 1 else [2 * count for count in counts]
    fingers = []
    for device, count in zip(devices, counts):
        d, g, s, b = device.nets
        w = snap(device.w / count)
        if w < 420:
            raise LayoutError(f"{device.name}: finger width {w / 1000} um is under 0.42 um")
        for _ in range(count):
            fingers.append(Finger(device.name, kind, d, g, s, b, w, snap(device.l)))
    return fingers


def centroid(side_a, side_b):
    if len(side_a) != len(side_b):
        raise LayoutError(f"{side_a[0].device} and {side_b[0].device}: unequal finger counts "
                          f"({len(side_a)}, {len(side_b)}), no common centroid")
    sequence = []
    for k in range(len(side_a)):
        pair = (side_a[k], side_b[k]) if k % 2 == 0 else (side_b[k], side_a[k])
        sequence.extend(pair)
    return sequence


def dummy(model, net):
    return Finger("dummy", model.kind, net, net, net, net, model.w, model.l, dummy=True)


def interleave(side_a, side_b):
    if len(side_a) != len(side_b):
        raise LayoutError(f"{side_a[0].device} and {side_b[0].device}: unequal finger counts "
                          f"({len(side_a)}, {len(side_b)}), cannot interleave")
    if len(side_a) % 2:
        return [finger for pair in zip(side_a, side_b) for finger in pair]
    return centroid(side_a, side_b)


def bulk_of(fingers, row):
    bulks = {finger.b for finger in fingers}
    if len(bulks) != 1:
        raise LayoutError(f"row {row['name']}: one group has bulks {sorted(bulks)}")
    return bulks.pop()


def build_segments(row, owner):
    segments = []
    for kind, entry in row["groups"]:
        fingers = lambda base, even=False: split(owner[base], row["kind"], row["finger"], even)
        if kind == "centroid":
            sequence = []
            for side_a, side_b in reversed(entry):
                outer = centroid(fingers(side_a, True), fingers(side_b, True))
                half = len(outer) // 2
                sequence = outer[:half] + sequence + outer[half:]
            bulk = bulk_of(sequence, row)
            sd = row.get("wide_sd", row["sd"])
            segments.append(([dummy(sequence[0], bulk)], bulk, sd))
            segments.append((sequence, bulk, sd))
            segments.append(([dummy(sequence[-1], bulk)], bulk, sd))
        elif kind == "interleave":
            sequence = interleave(fingers(entry[0]), fingers(entry[1]))
            segments.append((sequence, bulk_of(sequence, row), row["sd"]))
        elif kind == "chain":
            sequence = fingers(entry)
            segments.append((sequence, bulk_of(sequence, row), row["sd"]))
        else:
            sequence = [finger for base in entry for finger in fingers(base)]
            segments.append((sequence, bulk_of(sequence, row), row["sd"]))
    return segments


# Drawing primitives

class Canvas:
    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(CELL)
        self.cell = self.top
        self.index = {name: self.layout.layer(*pair) for name, pair in LAYERS.items()}
        self.points = {}
        self.met1 = {}

    def box(self, layer, x1, y1, x2, y2, net=None):
        if x2 <= x1 or y2 <= y1:
            raise LayoutError(f"empty {layer} box at ({x1}, {y1})")
        box = db.Box(x1, y1, x2, y2)
        self.cell.shapes(self.index[layer]).insert(box)
        if net is not None and layer == "met1":
            self.met1.setdefault(net, []).append(box)
        return box

    def count(self, net):
        self.points[net] = self.points.get(net, 0) + 1

    def array(self, layer, size, pitch, x1, y1, x2, y2):
        nx = (x2 - x1 - size) // pitch + 1
        ny = (y2 - y1 - size) // pitch + 1
        if nx < 1 or ny < 1:
            raise LayoutError(f"no room for {layer} in ({x1}, {y1}, {x2}, {y2})")
        left = x1 + ((x2 - x1) - (size + (nx - 1) * pitch)) // 2 // GRID * GRID
        bottom = y1 + ((y2 - y1) - (size + (ny - 1) * pitch)) // 2 // GRID * GRID
        for i in range(nx):
            for j in range(ny):
                self.box(layer, left + i * pitch, bottom + j * pitch,
                         left + i * pitch + size, bottom + j * pitch + size)

    def label(self, text, x, y):
        self.top.shapes(self.index["met1_label"]).insert(db.Text(text, db.Trans(x, y)))


@dataclass
class Contact:
    net: str
    x1: int
    x2: int
    y: int
    side: str
    layer: str


# Row of fingers, drawn in its own cell with the diffusion bottom at y = 0

def sequence_runs(segment):
    runs = []
    previous, previous_right = None, None
    for index, finger in enumerate(segment):
        pair = (finger.s, finger.d)
        shared = (previous is not None and not finger.dummy and not previous.dummy
                  and previous.w == finger.w and previous_right in pair)
        if shared:
            left = previous_right
            right = pair[1] if pair[0] == left else pair[0]
            runs[-1].append((finger, left, right))
        else:
            following = segment[index + 1] if index + 1 < len(segment) else None
            left, right = pair
            if following is not None and following.w == finger.w and not following.dummy:
                nets = (following.s, following.d)
                if left in nets and right not in nets:
                    left, right = right, left
            runs.append([(finger, left, right)])
        previous, previous_right = finger, right
    return runs


def place_row(canvas, row, segments, owner):
    canvas.cell = canvas.layout.create_cell(f"{CELL}_{row['name']}")
    kind = row["kind"]
    wmax = max(finger.w for segment, _, _ in segments for finger in segment)
    heads, islands = [], []

    # draw the MIMs at the left end
    upper = wmax + TAP_GAP
    contacts, x = place_capacitors(canvas, row.get("left_capacitors", []), owner, -MIM_GAP,
                                   upper + TAP_HEIGHT)
    x = x + MIM_GAP + TAP_EXTEND + WELL_MARGIN if contacts else 0

    # walk the fingers, sharing diffusion where nets and widths allow
    wide = set()
    for segment, bulk, sd in segments:
        sd = snap(sd)
        if sd > snap(row["sd"]):
            wide |= {net for finger in segment for net in (finger.d, finger.s)}
        if not islands or islands[-1]["bulk"] != bulk:
            if islands:
                x += ISLAND_GAP - DIFF_GAP
            islands.append({"bulk": bulk, "x1": x, "diffusions": []})
        for run in sequence_runs(segment):
            w = run[0][0].w
            start = x
            nets = [run[0][1]] + [right for _, _, right in run]
            for k, net in enumerate(nets):
                contacts.append(draw_sd_contact(canvas, net, x, x + sd, w))
                if k < len(run):
                    heads.append((run[k][0], x + sd))
                    x += sd + run[k][0].l
            x += sd
            islands[-1]["diffusions"].append((start, x, w))
            islands[-1]["x2"] = x
            x += DIFF_GAP

    # draw gates with a contacted head below the diffusion
    licon_top = -HEAD_LICON_GAP
    licon_bottom = licon_top - LICON
    for finger, gate in heads:
        center = gate + finger.l // 2
        half = max(finger.l, HEAD) // 2
        canvas.box("poly", gate, licon_bottom - 50, gate + finger.l, finger.w + POLY_CAP)
        canvas.box("poly", center - half, licon_bottom - 50, center + half, licon_top + 50)
        canvas.box("licon", center - 85, licon_bottom, center + 85, licon_top)
        canvas.box("li1", center - 85, licon_bottom - 90, center + 85, licon_top + 90)
        canvas.box("mcon", center - 85, licon_bottom, center + 85, licon_top)
        contacts.append(Contact(finger.g, center - 130, center + 130, licon_top + 60, "gate", "met1"))
        canvas.count(finger.g)

    # draw diffusion, implants, well and tap strips above and below each island
    implant, tap_implant = ("nsdm", "psdm") if kind == "nfet" else ("psdm", "nsdm")
    boundary = wmax + TAP_GAP // 2 // GRID * GRID
    lower = licon_bottom - 100 - TAP_GAP - TAP_HEIGHT
    for island in islands:
        x1, x2, bulk = island["x1"], island["x2"], island["bulk"]
        for start, end, w in island["diffusions"]:
            canvas.box("diff", start, 0, end, w)
        canvas.box(implant, x1 - 125, -125, x2 + 125, boundary)
        canvas.box("npc", x1 - 100, licon_bottom - 100, x2 + 100, licon_top + 100)
        tap_x1, tap_x2 = x1 - TAP_EXTEND, x2 + TAP_EXTEND
        for tap_y1 in (upper, lower):
            tap_y2 = tap_y1 + TAP_HEIGHT
            canvas.box("tap", tap_x1, tap_y1, tap_x2, tap_y2)
            low = boundary if tap_y1 == upper else tap_y1 - 125
            canvas.box(tap_implant, tap_x1 - 125, low, tap_x2 + 125, tap_y2 + 125)
            licon_y = tap_y1 + (TAP_HEIGHT - LICON) // 2 // GRID * GRID
            canvas.array("licon", LICON, LICON_PITCH, tap_x1 + 120, licon_y, tap_x2 - 120, licon_y + LICON)
            canvas.box("li1", tap_x1 + 40, licon_y, tap_x2 - 40, licon_y + LICON)
            for left in (tap_x1 + 150, tap_x2 - 610):
                canvas.box("mcon", left + 145, licon_y, left + 315, licon_y + LICON)

        # join both strips at each end and take them up to the channel
        licon_y = lower + (TAP_HEIGHT - LICON) // 2 // GRID * GRID
        for left in (tap_x1 + 150, tap_x2 - 610):
            contacts.append(Contact(bulk, left, left + 460, licon_y - 60, "sd", "met1"))
            canvas.count(bulk)
        if kind == "pfet":
            canvas.box("nwell", tap_x1 - WELL_MARGIN, lower - WELL_MARGIN, tap_x2 + WELL_MARGIN,
                       upper + TAP_HEIGHT + WELL_MARGIN)

    # draw the MIMs at the right end
    drawn, _ = place_capacitors(canvas, row.get("capacitors", []), owner,
                                islands[-1]["x2"] + TAP_EXTEND + WELL_MARGIN, upper + TAP_HEIGHT)
    contacts.extend(drawn)

    wide |= {island["bulk"] for island in islands}
    return {"name": row["name"], "cell": canvas.cell, "contacts": contacts,
            "top": upper + TAP_HEIGHT + 125, "bottom": lower - 125, "wide": wide}


def draw_sd_contact(canvas, net, x1, x2, w):
    center = (x1 + x2) // 2
    y1, y2 = DIFF_LICON_END, w - DIFF_LICON_END
    canvas.array("licon", LICON, LICON_PITCH, center - 85, y1, center + 85, y2)
    canvas.box("li1", center - 85, y1 - 80, center + 85, y2 + 80)
    canvas.array("mcon", MCON, MCON_PITCH, center - 85, y1, center + 85, y2)
    canvas.count(net)
    return Contact(net, x1 + 70, x2 - 70, y1 - 60, "sd", "met1")


# MIMs: the bottom plate leaves on met3 at the right, the top plate on met4 at the left,
# landing on met3 clear of its own MIM

def draw_capacitor(canvas, device, x, top):
    w, l = snap(device.w), snap(device.l)
    plate_top, plate_bottom = device.nets
    stub = min(800, (w - 400) // 2 // GRID * GRID)
    landing = top - stub
    plate = landing - MIM_CLEAR
    capm = db.Box(x + MIM_M3, plate - MIM_M3 - l, x + MIM_M3 + w, plate - MIM_M3)
    canvas.box("capm", capm.left, capm.bottom, capm.right, capm.top)
    canvas.box("met3", x, capm.bottom - MIM_M3, capm.right + MIM_M3, plate)
    canvas.box("met4", capm.left, capm.bottom, capm.right, capm.top)
    canvas.array("via3", VIA3, VIA3_PITCH, capm.left + MIM_VIA3, capm.bottom + MIM_VIA3,
                 capm.right - MIM_VIA3, capm.top - MIM_VIA3)
    canvas.box("met4", capm.left, capm.top - MIM_VIA3, capm.left + stub, top)
    canvas.box("met3", capm.left, landing, capm.left + stub, top)
    canvas.array("via3", VIA3, VIA3_PITCH, capm.left + 90, landing + 90,
                 capm.left + stub - 90, top - 90)
    for net in device.nets:
        canvas.count(net)
    contacts = [Contact(plate_bottom, capm.right + MIM_M3 - stub, capm.right + MIM_M3, plate, "sd", "met3"),
                Contact(plate_top, capm.left, capm.left + stub, landing, "sd", "met3")]
    return contacts, capm.right + MIM_M3


def place_capacitors(canvas, bases, owner, x, top):
    contacts = []
    for base in bases:
        for device in owner[base]:
            if device.kind != "mim":
                raise LayoutError(f"{device.name}: placed as a capacitor but is {device.kind}")
            drawn, right = draw_capacitor(canvas, device, x + MIM_GAP, top)
            contacts.extend(drawn)
            x = right
    return contacts, x


# Channels of met2 tracks between the rows, joined by met3 spines

def channel(contacts, side, points, wide):
    nets = []
    for contact in contacts:
        if contact.side == side and points[contact.net] > 1 and contact.net not in nets:
            nets.append(contact.net)
    nets.sort(key=lambda net: net not in wide)
    return [(net, TRACK_WIDE if net in wide else TRACK) for net in nets]


def stack(canvas, rows):
    tracks = []
    cursor = 0
    for row in rows:
        contacts = row["contacts"]
        above = channel(contacts, "sd", canvas.points, row["wide"])
        height = sum(width for _, width in above) + TRACK_SPACE * max(len(above) - 1, 0)
        top = cursor - height - CHANNEL_GAP if above else cursor
        offset = top - row["top"]
        y = top + CHANNEL_GAP
        for net, width in above:
            tracks.append({"net": net, "y1": y, "y2": y + width, "side": "sd", "row": row})
            y += width + TRACK_SPACE
        y = offset + row["bottom"] - CHANNEL_GAP
        for net, width in channel(contacts, "gate", canvas.points, row["wide"]):
            tracks.append({"net": net, "y1": y - width, "y2": y, "side": "gate", "row": row})
            y -= width + TRACK_SPACE
        row["offset"] = offset
        cursor = min(y, offset + row["cell"].bbox().bottom - CHANNEL_GAP) - ROW_GAP
    return tracks


def find_spine(net, members, width, obstacles, spines, low, high):
    y1 = min(track["y1"] for track in members) - 200
    y2 = max(track["y2"] for track in members) + 200
    left = max(min(track["x"]) for track in members)
    right = min(max(track["x"]) for track in members)
    if left + width <= right:
        ideal = (left + right - width) // 2
    else:
        centers = sorted((min(track["x"]) + max(track["x"])) // 2 for track in members)
        ideal = centers[len(centers) // 2] - width // 2
    ideal = ideal // GRID * GRID

    # try places nearest the ideal first
    for step in range(0, (high - low) // 100 + 1):
        for x in (ideal + step * 100, ideal - step * 100):
            if x < low or x + width > high:
                continue
            box = db.Box(x, y1, x + width, y2)
            clear = all(not box.enlarged(margin, margin).overlaps(other)
                        for other, margin in obstacles)
            clear = clear and all(not box.enlarged(SPINE_SPACE, SPINE_SPACE).overlaps(other)
                                  for other in spines.values())
            if clear:
                return box
    raise LayoutError(f"no room for the spine of {net}")


def route(canvas, rows, tracks, low, high):
    canvas.cell = canvas.top
    wide = set().union(*(row["wide"] for row in rows))

    # lay out each stripe from its contact to its track
    stripes = []
    for row in rows:
        dy = row["offset"]
        for contact in row["contacts"]:
            track = next((t for t in tracks if t["row"] is row and t["net"] == contact.net
                          and t["side"] == contact.side), None)
            y = contact.y + dy
            if track is None:
                if contact.layer == "met1":
                    end = y + 400 if contact.side == "sd" else y - 400
                    canvas.box("met1", contact.x1, min(y, end), contact.x2, max(y, end), contact.net)
                continue
            track.setdefault("x", []).extend([contact.x1 - 200, contact.x2 + 200])
            y1, y2 = (y, track["y2"]) if contact.side == "sd" else (track["y1"], y)
            stripes.append((contact, db.Box(contact.x1, y1, contact.x2, y2), track))

    # place a met3 spine for every net with tracks in two channels, clear of the MIMs
    obstacles = []
    for contact, box, _ in stripes:
        if contact.layer == "met3":
            obstacles.append((box, 300))
    for row in rows:
        capm = canvas.index["capm"]
        for shape in row["cell"].shapes(capm).each():
            obstacles.append((shape.bbox().moved(0, row["offset"]), 1400))
    channels = {}
    for track in tracks:
        channels.setdefault(track["net"], []).append(track)
    spines = {}
    order = sorted((net for net, members in channels.items() if len(members) > 1),
                   key=lambda net: (net not in wide, -len(channels[net])))
    for net in order:
        width = SPINE_WIDE if net in wide else SPINE
        spines[net] = find_spine(net, channels[net], width, obstacles, spines, low, high)

    # draw stripes, tracks, spines and the vias between them
    for contact, box, track in stripes:
        canvas.box(contact.layer, box.left, box.bottom, box.right, box.top, contact.net)
        if contact.layer == "met1":
            canvas.array("via1", VIA1, VIA1_PITCH, box.left + 55, track["y1"] + 85,
                         box.right - 55, track["y2"] - 85)
        else:
            canvas.array("via2", VIA2, VIA2_PITCH, box.left + 65, track["y1"] + 65,
                         box.right - 65, track["y2"] - 65)
    for track in tracks:
        x1, x2 = min(track["x"]), max(track["x"])
        spine = spines.get(track["net"])
        if spine:
            x1, x2 = min(x1, spine.left - 100), max(x2, spine.right + 100)
            canvas.array("via2", VIA2, VIA2_PITCH, spine.left + 85, track["y1"] + 65,
                         spine.right - 85, track["y2"] - 65)
        canvas.box("met2", x1, track["y1"], x2, track["y2"])
    for spine in spines.values():
        canvas.box("met3", spine.left, spine.bottom, spine.right, spine.top)
    return spines


def label_ports(canvas, ports):
    for port in ports:
        boxes = canvas.met1.get(port)
        if boxes:
            box = max(boxes, key=lambda b: b.height())
            canvas.label(port, box.center().x, box.center().y)
            continue
        raise SystemExit(f"port {port} reaches no device")


def main():
    if len(sys.argv) != 3:
        fail("usage: nevlin_ota.py NETLIST OUTPUT.gds")
    try:
        write_layout(Path(sys.argv[1]), Path(sys.argv[2]))
    except LayoutError as error:
        fail(str(error))


def write_layout(netlist, output):
    ports, devices = read_netlist(netlist)
    print(f"read {len(devices)} devices and {len(ports)} ports from {netlist}")
    owner = assign(devices)
    canvas = Canvas()

    # draw each row in its own cell
    rows = []
    for row in ROWS:
        segments = build_segments(row, owner)
        rows.append(place_row(canvas, row, segments, owner))
        count = sum(1 for segment, _, _ in segments for finger in segment if not finger.dummy)
        mims = sum(len(owner[base]) for base in row.get("capacitors", []))
        print(f"row {row['name']}: {count} fingers in {len(segments)} segments, {mims} MIMs")

    # stack the rows, route and flatten
    tracks = stack(canvas, rows)
    low = min(row["cell"].bbox().left for row in rows)
    high = max(row["cell"].bbox().right for row in rows)
    for row in rows:
        canvas.top.insert(db.CellInstArray(row["cell"].cell_index(), db.Trans(0, row["offset"])))
    spines = route(canvas, rows, tracks, low, high)
    canvas.top.flatten(-1, True)
    label_ports(canvas, ports)
    print(f"routed {len(tracks)} tracks and {len(spines)} spines")

    box = canvas.top.bbox()
    print(f"cell {box.width() / 1000:.2f} x {box.height() / 1000:.2f} um")
    output.parent.mkdir(parents=True, exist_ok=True)
    canvas.layout.write(str(output))
    print(f"wrote {output}")


if __name__ == "__main__":
    main()
