#!/usr/bin/env python3
# Nevlin transconductor layout

import math
import re
import sys
from dataclasses import dataclass, replace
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
# Each row lists its left half from the outer end to the axis as (p, n) placements, and its
# right half is the mirror image drawn with the n devices. A pair group holds a p and an n
# device in common centroid across the axis, ABBA on the left and BAAB on the right, nested
# pairs outer first. A halves group interleaves two p devices ABBA on the left. Center items
# lie on the axis and must carry no paired net.
ROWS = [
    {"name": "tail", "kind": "pfet", "finger": 1.0, "sd": 0.6,
     "center": [("chain", "xms")]},
    {"name": "loads", "kind": "pfet", "finger": 7.5, "sd": 0.6,
     "left": [("pair", [("xmlpf", "xmlnf")]), ("pair", [("xmlps", "xmlns")]),
              ("pair", [("xmapt", "xmant")], {"finger": 9.0}),
              ("pair", [("xmup", "xmun")], {"dummy": True})]},
    {"name": "triode", "kind": "nfet", "finger": 6.6, "sd": 0.6,
     "left": [("plain", [("xmfp", "xmfn"), ("xmkp", "xmkn"), ("xmsgp", "xmsgn"),
                         ("xmsop", "xmson")]),
              ("pair", [("xmcp", "xmcn")]),
              ("pair", [("xmtp", "xmtn"), ("xmzp", "xmzn")], {"dummy": True, "sd": 1.0})]},
    {"name": "amplifiers", "kind": "pfet", "finger": 25.0, "sd": 0.6,
     "left": [("capacitors", [("xcfp", "xcfn"), ("xcgp", "xcgn")]),
              ("halves", [("xmap1", "xman1"), ("xmap2", "xman2")])]},
    {"name": "mirrors", "kind": "nfet", "finger": 16.0, "sd": 0.6,
     "left": [("halves", [("xmap3", "xman3"), ("xmap4", "xman4")])],
     "center": [("capacitor", "xcvt")]},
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
CENTER_GAP = 1600
AXIS_CLEAR = 2000
VIA_PAD = 400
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
    base: str = ""
    dummy: bool = False


@dataclass
class Item:
    kind: str
    fingers: list = None
    bulk: str = ""
    sd: int = 0
    device: Device = None
    flip: bool = False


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


def entries(row):
    for kind, pairs, *options in row.get("left", []):
        yield kind, pairs, options[0] if options else {}


def assign(devices):
    bases = []
    for row in ROWS:
        for _, pairs, _ in entries(row):
            for pair in pairs:
                bases.extend(pair)
        bases.extend(base for _, base in row.get("center", []))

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


# Pair every p net with its n partner from the placed (p, n) devices

def partner_nets(owner):
    swap = {}
    for row in ROWS:
        for _, pairs, _ in entries(row):
            for p, n in pairs:
                if len(owner[p]) != len(owner[n]):
                    raise LayoutError(f"{p} and {n}: unequal instance counts")
                for first, second in zip(owner[p], owner[n]):
                    if first.kind != second.kind:
                        raise LayoutError(f"{first.name} and {second.name}: different devices")
                    for a, b in zip(first.nets, second.nets):
                        for net, image in ((a, b), (b, a)):
                            if swap.setdefault(net, image) != image:
                                raise LayoutError(f"{first.name} and {second.name}: net {net} "
                                                  f"pairs with both {swap[net]} and {image}")
    return swap


# Split devices into fingers

def split(devices, kind, finger_max, multiple=1):
    counts = []
    for device in devices:
        if device.kind != kind:
            raise LayoutError(f"{device.name}: is {device.kind}, its row holds {kind}")
        counts.append(max(1, math.ceil(device.w / finger_max - 1e-9)))
    if sum(counts) % multiple:
        if len(counts) == 1:
            counts = [math.ceil(counts[0] / multiple) * multiple]
        else:
            counts = [count * multiple for count in counts]
    fingers = []
    for device, count in zip(devices, counts):
        d, g, s, b = device.nets
        w = snap(device.w / count)
        if w < 420:
            raise LayoutError(f"{device.name}: finger width {w / 1000} um is under 0.42 um")
        for _ in range(count):
            fingers.append(Finger(device.name, kind, d, g, s, b, w, snap(device.l)))
    return fingers


def abba(side_a, side_b):
    if len(side_a) != len(side_b):
        raise LayoutError(f"{side_a[0].device} and {side_b[0].device}: unequal finger counts "
                          f"({len(side_a)}, {len(side_b)}), no common centroid")
    sequence = []
    for k in range(len(side_a)):
        pair = (side_a[k], side_b[k]) if k % 2 == 0 or len(side_a) % 2 else (side_b[k], side_a[k])
        sequence.extend(pair)
    return sequence


def dummy(model, net):
    return Finger("dummy", model.kind, net, net, net, net, model.w, model.l, dummy=True)


def bulk_of(fingers, row):
    bulks = {finger.b for finger in fingers}
    if len(bulks) != 1:
        raise LayoutError(f"row {row['name']}: one group has bulks {sorted(bulks)}")
    return bulks.pop()


def shares(first, second):
    return not first.dummy and not second.dummy and first.w == second.w


def orient(sequence):
    oriented = []
    for index, finger in enumerate(sequence):
        nets = (finger.s, finger.d)
        if oriented and shares(oriented[-1][0], finger) and oriented[-1][2] in nets:
            left = oriented[-1][2]
        else:
            left = nets[0]
            following = sequence[index + 1] if index + 1 < len(sequence) else None
            if following is not None and shares(finger, following):
                ahead = (following.s, following.d)
                if nets[0] in ahead and nets[1] not in ahead:
                    left = nets[1]
        right = nets[1] if nets[0] == left else nets[0]
        oriented.append((finger, left, right))
    return oriented


# Left half, axis and mirrored right half of a row

def build_items(row, owner, swap):
    kind, sd = row["kind"], snap(row["sd"])
    partner, pools, left = {}, {}, []
    fingers = lambda base, finger, multiple=1: [
        replace(f, base=base) for f in split(owner[base], kind, finger, multiple)]
    for group, pairs, options in entries(row):
        finger = options.get("finger", row["finger"])
        for p, n in pairs:
            partner[p], partner[n] = n, p
        if group == "capacitors":
            for p, n in pairs:
                left.extend(Item("mim", device=device) for device in owner[p])
                pools[n] = list(owner[n])
            continue
        if group == "pair":
            sequence = []
            for p, n in pairs:
                side_a, side_b = fingers(p, finger, 4), fingers(n, finger, 4)
                half = len(side_a) // 2
                sequence.extend(abba(side_a[:half], side_b[:half]))
                pools[p], pools[n] = side_a[half:], side_b[half:]
            if options.get("dummy"):
                sequence.insert(0, dummy(sequence[0], bulk_of(sequence, row)))
        elif group == "halves":
            (p1, n1), (p2, n2) = pairs
            sequence = abba(fingers(p1, finger), fingers(p2, finger))
            pools[n1], pools[n2] = fingers(n1, finger), fingers(n2, finger)
        else:
            sequence = [f for p, n in pairs for f in fingers(p, finger)]
            pools.update((n, fingers(n, finger)) for p, n in pairs)
        left.append(Item("fingers", orient(sequence), bulk_of(sequence, row),
                         snap(options.get("sd", row["sd"]))))

    # center items carry no paired net
    center = []
    for group, base in row.get("center", []):
        nets = {net for device in owner[base] for net in device.nets}
        if any(swap.get(net, net) != net for net in nets):
            raise LayoutError(f"{base}: a center item cannot carry a paired net")
        if group == "capacitor":
            center.extend(Item("mim", device=device) for device in owner[base])
        else:
            sequence = fingers(base, row["finger"])
            center.append(Item("fingers", orient(sequence), bulk_of(sequence, row), sd))

    right = [mirror(item, partner, pools, swap) for item in reversed(left)]
    for base, rest in pools.items():
        if rest:
            raise LayoutError(f"{base}: {len(rest)} fingers have no mirror image on the left")

    # share the diffusion across the axis on an unpaired net, else keep the axis clear
    if left and not center and left[-1].kind == right[0].kind == "fingers" \
            and left[-1].bulk == right[0].bulk:
        last, first = left[-1].fingers[-1], right[0].fingers[0]
        if swap.get(last[2], last[2]) == last[2] and shares(last[0], first[0]):
            merged = replace(left[-1], fingers=left[-1].fingers + right[0].fingers)
            return left[:-1] + [merged] + right[1:]
        center = [Item("gap")]
    return left + center + right


def mirror(item, partner, pools, swap):
    image = lambda net: swap.get(net, net)
    if item.kind == "mim":
        device = item.device
        name = next(base for base in partner if matches(base, device.name))
        pool = pools[partner[name]]
        if not pool:
            raise LayoutError(f"{device.name}: no partner left to mirror it")
        twin = pool.pop(0)
        if twin.nets != [image(net) for net in device.nets] or (twin.w, twin.l) != (device.w, device.l):
            raise LayoutError(f"{device.name} and {twin.name} are not mirror images")
        return Item("mim", device=twin, flip=True)
    fingers = []
    for finger, left, right in reversed(item.fingers):
        if finger.dummy:
            twin = replace(finger, d=image(finger.d), g=image(finger.g), s=image(finger.s),
                           b=image(finger.b))
        else:
            pool = pools[partner[finger.base]]
            if not pool:
                raise LayoutError(f"{finger.device}: no partner finger left to mirror it")
            twin = pool.pop(0)
            expected = [image(net) for net in (finger.d, finger.g, finger.s, finger.b)]
            if [twin.d, twin.g, twin.s, twin.b] != expected or (twin.w, twin.l) != (finger.w, finger.l):
                raise LayoutError(f"{finger.device} and {twin.device} are not mirror images")
        fingers.append((twin, image(right), image(left)))
    return Item("fingers", fingers, image(item.bulk), item.sd)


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

def place_row(canvas, row, items):
    canvas.cell = canvas.layout.create_cell(f"{CELL}_{row['name']}")
    kind = row["kind"]
    wmax = max(f.w for item in items if item.kind == "fingers" for f, _, _ in item.fingers)
    upper = wmax + TAP_GAP
    heads, islands, contacts, wide = [], [], [], set()

    # walk the items, sharing diffusion where nets and widths allow
    x, previous = 0, None
    for item in items:
        if item.kind == "gap":
            x += CENTER_GAP - DIFF_GAP
            continue
        if item.kind == "mim":
            if previous == "fingers":
                x = islands[-1]["x2"] + TAP_EXTEND + WELL_MARGIN
            drawn, x = draw_capacitor(canvas, item.device, x + MIM_GAP, upper + TAP_HEIGHT, item.flip)
            contacts.extend(drawn)
            previous = "mim"
            continue
        if previous == "mim":
            x += MIM_GAP + TAP_EXTEND + WELL_MARGIN
        if previous == "mim" or not islands or islands[-1]["bulk"] != item.bulk:
            if islands and previous != "mim":
                x += ISLAND_GAP - DIFF_GAP
            islands.append({"bulk": item.bulk, "x1": x, "diffusions": []})
        previous = "fingers"
        if item.sd > snap(row["sd"]):
            wide |= {net for f, left, right in item.fingers for net in (left, right)}
        runs = []
        for entry in item.fingers:
            if runs and shares(runs[-1][-1][0], entry[0]) and runs[-1][-1][2] == entry[1]:
                runs[-1].append(entry)
            else:
                runs.append([entry])
        for run in runs:
            w, start = run[0][0].w, x
            nets = [run[0][1]] + [right for _, _, right in run]
            for k, net in enumerate(nets):
                contacts.append(draw_sd_contact(canvas, net, x, x + item.sd, w))
                if k < len(run):
                    heads.append((run[k][0], x + item.sd))
                    x += item.sd + run[k][0].l
            x += item.sd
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

    # put the axis at x = 0
    box = canvas.cell.bbox()
    if (box.left + box.right) % (2 * GRID):
        raise LayoutError(f"row {row['name']}: its axis is off the grid")
    shift = -(box.left + box.right) // 2
    canvas.cell.transform(db.Trans(shift, 0))
    contacts = [replace(c, x1=c.x1 + shift, x2=c.x2 + shift) for c in contacts]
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
# landing on met3 clear of its own MIM; a flipped MIM is the mirror image

def draw_capacitor(canvas, device, x, top, flip=False):
    w, l = snap(device.w), snap(device.l)
    plate_top, plate_bottom = device.nets
    stub = min(800, (w - 400) // 2 // GRID * GRID)
    landing = top - stub
    plate = landing - MIM_CLEAR
    capm = db.Box(x + MIM_M3, plate - MIM_M3 - l, x + MIM_M3 + w, plate - MIM_M3)
    right = capm.right + MIM_M3
    across = (lambda x1, x2: (x + right - x2, x + right - x1)) if flip else (lambda x1, x2: (x1, x2))

    def box(layer, x1, y1, x2, y2):
        x1, x2 = across(x1, x2)
        canvas.box(layer, x1, y1, x2, y2)

    def array(layer, x1, y1, x2, y2):
        x1, x2 = across(x1, x2)
        canvas.array(layer, VIA3, VIA3_PITCH, x1, y1, x2, y2)

    box("capm", capm.left, capm.bottom, capm.right, capm.top)
    box("met3", x, capm.bottom - MIM_M3, right, plate)
    box("met4", capm.left, capm.bottom, capm.right, capm.top)
    array("via3", capm.left + MIM_VIA3, capm.bottom + MIM_VIA3, capm.right - MIM_VIA3,
          capm.top - MIM_VIA3)
    box("met4", capm.left, capm.top - MIM_VIA3, capm.left + stub, top)
    box("met3", capm.left, landing, capm.left + stub, top)
    array("via3", capm.left + 90, landing + 90, capm.left + stub - 90, top - 90)
    for net in device.nets:
        canvas.count(net)
    contacts = [Contact(plate_bottom, *across(right - stub, right), plate, "sd", "met3"),
                Contact(plate_top, *across(capm.left, capm.left + stub), landing, "sd", "met3")]
    return contacts, right


# Channels of met2 tracks between the rows, joined by met3 spines. A track holds a net on
# the left and its partner on the right. A pair with contacts on both sides takes two tracks
# and changes sides at the axis, the first net over a met3 bridge, its partner on a met2 jog.

def channel(contacts, side, points, wide, swap):
    here = [c for c in contacts if c.side == side and points[c.net] > 1]
    nets = []
    for contact in here:
        if swap.get(contact.net, contact.net) != contact.net and contact.x1 < 0 < contact.x2:
            raise LayoutError(f"{contact.net}: a paired net has a contact on the axis")
        if contact.net not in nets:
            nets.append(contact.net)
    nets.sort(key=lambda net: net not in wide)
    tracks, done = [], set()
    for net in nets:
        image = swap.get(net, net)
        if net in done:
            continue
        done |= {net, image}
        for first in dict.fromkeys((net, image)):
            if first == image or any(c.net == first and c.x2 < 0 for c in here):
                tracks.append({"left": first, "right": swap.get(first, first),
                               "width": TRACK_WIDE if first in wide else TRACK})
    return tracks, here


def stack(canvas, rows, swap):
    channels = []
    cursor = 0
    for row in rows:
        tracks, here = channel(row["contacts"], "sd", canvas.points, row["wide"], swap)
        height = sum(t["width"] for t in tracks) + TRACK_SPACE * max(len(tracks) - 1, 0)
        top = cursor - height - CHANNEL_GAP if tracks else cursor
        offset = top - row["top"]
        y = top + CHANNEL_GAP
        for track in tracks:
            track.update(y1=y, y2=y + track["width"])
            y += track["width"] + TRACK_SPACE
        channels.append({"row": row, "side": "sd", "tracks": tracks, "contacts": here})
        y = offset + row["bottom"] - CHANNEL_GAP
        tracks, here = channel(row["contacts"], "gate", canvas.points, row["wide"], swap)
        for track in tracks:
            track.update(y1=y - track["width"], y2=y)
            y -= track["width"] + TRACK_SPACE
        channels.append({"row": row, "side": "gate", "tracks": tracks, "contacts": here})
        row["offset"] = offset
        cursor = min(y, offset + row["cell"].bbox().bottom - CHANNEL_GAP) - ROW_GAP
    return channels


def segments(channels):
    pieces = []
    for index, chan in enumerate(channels):
        for track in chan["tracks"]:
            spans = {}
            for half, net in (("left", track["left"]), ("right", track["right"])):
                xs = [x for c in chan["contacts"] if c.net == net
                      and (track["left"] == track["right"] or (c.x2 < 0) == (half == "left"))
                      for x in (c.x1 - 200, c.x2 + 200)]
                if xs:
                    spans[half] = [min(xs), max(xs)]
            if track["left"] == track["right"]:
                reach = max(abs(x) for x in spans["left"])
                pieces.append({"net": track["left"], "half": "both", "x1": -reach, "x2": reach,
                               "track": track, "channel": index})
                continue
            for half, net in (("left", track["left"]), ("right", track["right"])):
                if half in spans:
                    pieces.append({"net": net, "half": half, "x1": spans[half][0],
                                   "x2": spans[half][1], "track": track, "channel": index})
    return pieces


def crossings(canvas, channels, pieces):
    bridges = []
    find = lambda net, half, track: next(
        (p for p in pieces if p["net"] == net and p["half"] == half and p["track"] is track), None)
    for chan in channels:
        tracks = chan["tracks"]
        for first, second in zip(tracks, tracks[1:]):
            net = first["left"]
            if net == first["right"] or second["left"] != first["right"]:
                continue
            near, far = find(net, "left", first), find(first["right"], "left", second)
            near_image, far_image = find(first["right"], "right", first), find(net, "right", second)
            if not all((near, far, near_image, far_image)):
                continue
            if max(near["x2"], far["x2"]) > -(TRACK_SPACE + TRACK // 2):
                raise LayoutError(f"{net}: contacts too close to the axis to change sides")
            y1, y2 = min(first["y1"], second["y1"]), max(first["y2"], second["y2"])

            # the partner jogs on met2 at the axis, and the net bridges over it on met3
            edge = TRACK // 2 + TRACK_SPACE
            near["x2"], far_image["x1"] = -edge, edge
            near_image["x1"], far["x2"] = -(TRACK // 2), TRACK // 2
            canvas.box("met2", -(TRACK // 2), y1, TRACK // 2, y2)
            start, end = -edge - VIA_PAD, edge + VIA_PAD
            bridge = [db.Box(start, y1, -edge, y2),
                      db.Box(start, second["y1"], end, second["y2"])]
            for box in bridge:
                canvas.box("met3", box.left, box.bottom, box.right, box.top)
            canvas.array("via2", VIA2, VIA2_PITCH, start + 65, first["y1"] + 65,
                         -edge - 65, first["y2"] - 65)
            canvas.array("via2", VIA2, VIA2_PITCH, end - VIA_PAD + 65, second["y1"] + 65,
                         end - 65, second["y2"] - 65)
            near["bridge"] = start
            bridges.extend((net, box) for box in bridge)
    return bridges


def find_spine(net, members, width, obstacles, spines, low, high):
    y1 = min(p["track"]["y1"] for p in members) - 200
    y2 = max(p["track"]["y2"] for p in members) + 200
    left = max(p["x1"] for p in members)
    right = min(p["x2"] for p in members)
    if left + width <= right:
        ideal = (left + right - width) // 2
    else:
        centers = sorted((p["x1"] + p["x2"]) // 2 for p in members)
        ideal = centers[len(centers) // 2] - width // 2
    ideal = min(ideal, high - width) // GRID * GRID

    # try places nearest the ideal first, the mirror image clear as well
    clear = lambda box: all(not box.enlarged(margin, margin).overlaps(other)
                            for other, margin, owner in obstacles if owner != net) and \
        all(not box.enlarged(SPINE_SPACE, SPINE_SPACE).overlaps(other)
            for boxes in spines.values() for other in boxes)
    for step in range(0, (high - low) // 100 + 1):
        for x in (ideal + step * 100, ideal - step * 100):
            if x < low or x + width > high:
                continue
            box = db.Box(x, y1, x + width, y2)
            image = db.Box(-x - width, y1, -x, y2)
            if clear(box) and clear(image):
                return box, image
    raise LayoutError(f"no room for the spine of {net}")


def route(canvas, rows, channels, low, swap):
    canvas.cell = canvas.top
    wide = set().union(*(row["wide"] for row in rows))
    pieces = segments(channels)
    bridges = crossings(canvas, channels, pieces)

    # lay out each stripe from its contact to its track
    stripes = []
    for chan in channels:
        dy = chan["row"]["offset"]
        for contact in chan["row"]["contacts"]:
            if contact.side != chan["side"]:
                continue
            half = "left" if contact.x2 < 0 else "right"
            track = next((t for t in chan["tracks"] if t[half] == contact.net), None)
            y = contact.y + dy
            if track is None:
                if contact.layer == "met1":
                    end = y + 400 if contact.side == "sd" else y - 400
                    canvas.box("met1", contact.x1, min(y, end), contact.x2, max(y, end), contact.net)
                continue
            y1, y2 = (y, track["y2"]) if contact.side == "sd" else (track["y1"], y)
            stripes.append((contact, db.Box(contact.x1, y1, contact.x2, y2), track))

    # place a met3 spine on the left for every net with tracks in two channels, and its
    # mirror image for the partner, clear of the MIMs and the bridges
    obstacles = [(box, 300, None) for contact, box, _ in stripes if contact.layer == "met3"]
    obstacles += [(box, SPINE_SPACE, net) for net, box in bridges]
    for row in rows:
        for shape in row["cell"].shapes(canvas.index["capm"]).each():
            obstacles.append((shape.bbox().moved(0, row["offset"]), 1400, None))
    homes = {}
    for piece in pieces:
        if piece["half"] in ("left", "both"):
            homes.setdefault(piece["net"], []).append(piece)
    spines = {}
    order = sorted((net for net, members in homes.items()
                    if len({p["channel"] for p in members}) > 1),
                   key=lambda net: (net not in wide, -len(homes[net]), net))
    for net in order:
        image = swap.get(net, net)
        if image in spines:
            continue
        if image != net and len({p["channel"] for p in homes.get(image, [])}) > \
                len({p["channel"] for p in homes[net]}):
            continue
        reached = {p["channel"] for p in homes[net]}
        if reached != {p["channel"] for p in pieces if p["net"] == net}:
            raise LayoutError(f"{net}: some of its tracks lie only on the right, out of its spine's reach")
        width = SPINE_WIDE if net in wide else SPINE
        high = min([-AXIS_CLEAR] + [p["bridge"] - SPINE_SPACE for p in homes[net] if "bridge" in p])
        box, mirrored = find_spine(net, homes[net], width, obstacles, spines, low, high)
        spines[net] = [box] if image != net else [box, mirrored]
        if image != net:
            spines[image] = [mirrored]

    # reach each spine from its tracks
    for piece in pieces:
        for spine in spines.get(piece["net"], []):
            if piece["half"] == "both":
                reach = max(piece["x2"], abs(spine.left) + 100, abs(spine.right) + 100)
                piece["x1"], piece["x2"] = -reach, reach
            elif (spine.left < 0) == (piece["half"] == "left"):
                piece["x1"] = min(piece["x1"], spine.left - 100)
                piece["x2"] = max(piece["x2"], spine.right + 100)
            else:
                continue
            track = piece["track"]
            canvas.array("via2", VIA2, VIA2_PITCH, spine.left + 85, track["y1"] + 65,
                         spine.right - 85, track["y2"] - 65)

    # draw stripes, tracks and spines
    for contact, box, track in stripes:
        canvas.box(contact.layer, box.left, box.bottom, box.right, box.top, contact.net)
        if contact.layer == "met1":
            canvas.array("via1", VIA1, VIA1_PITCH, box.left + 55, track["y1"] + 85,
                         box.right - 55, track["y2"] - 85)
        else:
            canvas.array("via2", VIA2, VIA2_PITCH, box.left + 65, track["y1"] + 65,
                         box.right - 65, track["y2"] - 65)
    for piece in pieces:
        track = piece["track"]
        canvas.box("met2", piece["x1"], track["y1"], piece["x2"], track["y2"])
    for boxes in spines.values():
        for spine in boxes:
            canvas.box("met3", spine.left, spine.bottom, spine.right, spine.top)
    return pieces, spines, bridges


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
    swap = partner_nets(owner)
    print("paired nets: " + ", ".join(f"{a}-{b}" for a, b in sorted(swap.items()) if a < b))
    canvas = Canvas()

    # draw each row in its own cell, its axis at x = 0
    rows = []
    for row in ROWS:
        items = build_items(row, owner, swap)
        rows.append(place_row(canvas, row, items))
        count = sum(1 for item in items if item.kind == "fingers"
                    for finger, _, _ in item.fingers if not finger.dummy)
        mims = sum(1 for item in items if item.kind == "mim")
        print(f"row {row['name']}: {count} fingers in {len(items)} items, {mims} MIMs")

    # stack the rows, route and flatten
    channels = stack(canvas, rows, swap)
    low = min(row["cell"].bbox().left for row in rows)
    for row in rows:
        canvas.top.insert(db.CellInstArray(row["cell"].cell_index(), db.Trans(0, row["offset"])))
    pieces, spines, bridges = route(canvas, rows, channels, low, swap)
    canvas.top.flatten(-1, True)
    label_ports(canvas, ports)
    tracks = sum(len(chan["tracks"]) for chan in channels)
    print(f"routed {tracks} tracks in {len(pieces)} pieces, {sum(map(len, spines.values()))} "
          f"spines and {len(bridges) // 2} crossings at the axis")

    box = canvas.top.bbox()
    print(f"cell {box.width() / 1000:.2f} x {box.height() / 1000:.2f} um")
    output.parent.mkdir(parents=True, exist_ok=True)
    canvas.layout.write(str(output))
    print(f"wrote {output}")


if __name__ == "__main__":
    main()
