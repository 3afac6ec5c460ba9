import math
import re
import sys
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parent.parent
OUTPUT = Path(globals().get("output") or ROOT / "build/layout/pixel.gds")
TOP = "pixel"

# LAYERS
ACTIV, GATPOLY, CONT, PSD, NWELL = (1, 0), (5, 0), (6, 0), (14, 0), (31, 0)
METAL1, METAL2, METAL3, METAL4, METAL5, TOPMETAL1 = (8, 0), (10, 0), (30, 0), (50, 0), (67, 0), (126, 0)
VIA1, VIA2, VIA3, VIA4, TOPVIA1 = (19, 0), (29, 0), (49, 0), (66, 0), (125, 0)
LABEL = 25

# SIZES IN NM
COLUMN = 500  # pitch of the vertical wires from the rows
TRACK = 480  # pitch of the channel tracks
CORE_TRACK = 500  # lets a column from each row of the core end on neighbouring tracks
WIRE = 200
WIRE_SPACE = 210  # Metal2 and Metal3
CUT = 190
ENDCAP = 145  # wire end beyond a cut's centre
FINGER_MAX = 2500
RAIL = 1000
RAIL_GAP = 700
CHANNEL_GAP = 800  # row line to the first track
CORE_GAP = 400  # row line to the first track of the core
PART_GAP = 960  # between the innermost tracks of the two parts
SEGMENT_GAP = 300
TAP_PITCH = 5000
FIRST_DEVICE = 1500
GUTTER = 1000  # between the core and the blocks beside it
NODE_CLEARANCE = 1100  # node's column to the core's first PMOS
CORE_CLEARANCE = 800  # core rail to the tracks that pass over the core
UNDER_GAP = 700  # core's NMOS diffusion to the tracks under it
STRIP_VIA = -150  # local height of a strip's via, below the row line
GATE_Y = 350  # local height of the gate bar's centre, above the row line
GATE_GAP = 450  # core gate's column to its nearest strip: the least for the pads, and a shorter gate bar
PLATE_MARGIN = 600  # Metal5 and TopMetal1 beyond the MIM
PLATE_GAP = 300
ISLAND = 620
TILE_MARGIN = 820  # half of the TopMetal1 space
UNIT_PITCH = 3800
STRIP = 1640  # TopMetal1's least width
SHIELD_MARGIN = 1000  # Metal5 shield beyond the TopMetal1 above it
MIM_TOP_INSET = 370  # the MIM PCell's TopMetal1 inside its edge

# Array positions by trim bit; '-' is the dummy. Each bit's units are symmetric about the
# centre but bit 0, which pairs with the dummy.
CENTROID = ("3322",
            "3301",
            "1-33",
            "2233")

BLOCK_ORDER = ["xtrim", "xintegrator", "xhillock", "xoneshot", "xhandshake"]
CORE = "xhillock"  # in its own short rows between the blocks before and after it
ONESHOT = "xoneshot"  # a core of its own right of CORE, placed along its signal from ONESHOT_INPUT
ONESHOT_INPUT = "fire"


def fail(text):
    # klayout -zz ends with status 0 on sys.exit, so a failed build raises instead.
    raise RuntimeError(f"pixel.py: {text}")


def nm(value):
    return int(round(value * 1000 / 5)) * 5


# NETLIST
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6}


def number(text):
    match = re.fullmatch(r"([-+0-9.eE]+)(meg|[fpnumk])?\w*", text.lower())
    if not match:
        fail(f"cannot read the value {text}")
    return float(match[1]) * SCALE.get(match[2] or "", 1)


def read_circuits(folder):
    circuits = {}
    for path in sorted(folder.glob("*.spice")):
        lines = []
        for raw in path.read_text().splitlines():
            line = raw.split(";")[0].strip()
            if not line or line.startswith("*"):
                continue
            if line.startswith("+") and lines:
                lines[-1] += " " + line[1:]
            else:
                lines.append(line)
        inside = None
        for line in lines:
            words = line.split()
            head = words[0].lower()
            if head == ".subckt":
                inside = circuits[words[1].lower()] = ([word for word in words[2:] if "=" not in word], [])
            elif head == ".ends":
                inside = None
            elif inside is not None and head[0] in "xcrm":
                inside[1].append(words)
    return circuits


class Device:
    def __init__(self, name, block, model, nets, w, l):
        self.name, self.block, self.model, self.nets, self.w, self.l = name, block, model, nets, w, l


def flatten(circuits, name, prefix="", block="", outer=None):
    ports, elements = circuits[name]
    outer = outer or {port: port for port in ports}
    devices = []
    for words in elements:
        plain = [word for word in words if "=" not in word]
        values = {key.lower(): value for key, value in (word.split("=", 1) for word in words if "=" in word)}
        model = plain[-1].lower()

        def net(node):
            return outer.get(node) or prefix + node

        if words[0][0].lower() in "cr" and len(plain) == 4:
            # LVS refuses ideal elements, so this is only a note here.
            print(f"pixel.py: {prefix}{words[0]} is an ideal element and is not drawn", file=sys.stderr)
        elif words[0][0].lower() != "x" or len(plain) < 3:
            fail(f"{prefix}{words[0]} is no subcircuit or kit device")
        elif model in circuits:
            child = circuits[model][0]
            if len(child) != len(plain) - 2:
                fail(f"{prefix}{plain[0]} has {len(plain) - 2} nodes and {model} has {len(child)} ports")
            devices += flatten(circuits, model, prefix + plain[0] + ".", block or plain[0],
                               {port: net(node) for port, node in zip(child, plain[1:-1])})
        elif model in ("sg13_lv_nmos", "sg13_lv_pmos", "cap_cmim"):
            if "m" in values or "nf" in values:
                fail(f"{prefix}{words[0]} uses m or nf, which this script does not draw")
            devices.append(Device(prefix + plain[0], block, model, [net(node) for node in plain[1:-1]],
                                  nm(number(values["w"]) * 1e6), nm(number(values["l"]) * 1e6)))
        else:
            fail(f"{prefix}{words[0]} has the model {model}, which this script does not draw")
    return devices


# LAYOUT
layout = db.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"
top = layout.create_cell(TOP)
pcells = {}


def pcell(name, **params):
    key = (name, tuple(sorted(params.items())))
    if key not in pcells:
        cell = layout.create_cell(name, "SG13_dev", {k: v for k, v in params.items()})
        if cell is None or cell.bbox().empty():
            fail(f"the kit's {name} PCell drew nothing for {params}")
        pcells[key] = cell
    return pcells[key]


def um(value):
    return f"{value / 1000:g}u"


def shape_boxes(cell, layer):
    region = db.Region(cell.begin_shapes_rec(layout.layer(*layer))).merged()
    return sorted((polygon.bbox() for polygon in region.each()), key=lambda box: box.left)


def rect(layer, x0, y0, x1, y1):
    top.shapes(layout.layer(*layer)).insert(db.Box(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))


def square(layer, x, y, size):
    rect(layer, x - size // 2, y - size // 2, x + size - size // 2, y + size - size // 2)


def label(layer, text, x, y):
    top.shapes(layout.layer(layer[0], LABEL)).insert(db.Text(text, x, y))


# ROWS
class Row:
    """Devices in NMOS orientation: local y grows towards the channel, the row line is the top of the diffusion."""

    def __init__(self, model, rail):
        self.model, self.rail = model, rail
        self.placed, self.shapes, self.straps, self.columns = [], [], [], []
        self.cursor, self.depth, self.base, self.first = FIRST_DEVICE, 0, 0, None
        self.last_strip = None

    def y(self, local):
        return self.base + local if self.model.endswith("nmos") else self.base - local

    def layout(self, device, swap=False, gate_left=False, abut=None, pad=0, gap=COLUMN):
        """The device's cell and strips if it were added pad after the cursor, or with its first strip at abut,
        turned as asked, with its gate's column gap from the nearest strip."""
        drain, gate, source, body = device.nets
        if body != self.rail:
            fail(f"{device.name} has its body on {body}, not on the row's rail {self.rail}")
        fingers = next((n for n in range(1, 50) if device.w % n == 0 and device.w // n <= FINGER_MAX
                        and (device.w // n) % 5 == 0 and ((device.w // n) % 10 == 0 or device.w // n >= 300)), None)
        if fingers is None:
            # The kit's PCells draw no contacts in a finger under 0.3 um that is off the 10 nm grid.
            fail(f"{device.name}: no finger width on the kit's grid gives w = {device.w} nm")
        cell = pcell(device.model.split("_")[-1], w=um(device.w), l=um(device.l), ng=str(fingers))
        activ = shape_boxes(cell, ACTIV)[0]
        strips = [box.center().x for box in shape_boxes(cell, METAL1) if box.overlaps(activ)]
        if swap:
            drain, source = source, drain
        if abut is not None:
            shift = abut - strips[0]
            gate_x = strips[-1] + shift + gap
            after = gate_x + COLUMN
        elif gate_left:
            gate_x = self.cursor + pad
            shift = gate_x + gap - strips[0]
            # One more pitch after the last strip keeps the next device's diffusion clear.
            after = strips[-1] + shift + 2 * COLUMN
        else:
            shift = self.cursor + pad - strips[0]
            gate_x = strips[-1] + shift + gap
            after = gate_x + COLUMN
        nets = [source if index % 2 == 0 else drain for index in range(len(strips))]
        return cell, activ, [x + shift for x in strips], nets, shift, gate_x, after

    def facing(self, device, away_from_gate, gate_left=False):
        """Whether to swap source and drain so that no net in away_from_gate lies beside the gate's column."""
        drain, _, source, _ = device.nets
        _, _, strips, _, _, _, _ = self.layout(device, False, gate_left)
        beside = 0 if gate_left else len(strips) - 1
        return (source if beside % 2 == 0 else drain) in away_from_gate

    def add(self, device, swap=False, gate_left=False, abut=None, pad=0, internal=None, gap=COLUMN):
        """Adds the device. Abutted, its first strip is the previous device's last one and is not drawn again;
        a strip on the internal net joins only diffusions and has no column."""
        cell, activ, strips, nets, shift, gate_x, after = self.layout(device, swap, gate_left, abut, pad, gap)
        polys = [box.moved(shift, 0) for box in shape_boxes(cell, GATPOLY)]
        height = activ.height()
        self.depth = max(self.depth, height)
        self.first = self.cursor + pad if self.first is None else self.first
        self.placed.append((cell, shift, activ.top))

        # S/D strips
        for index, (x, net) in enumerate(zip(strips, nets)):
            if index == 0 and abut is not None:
                continue
            if net == self.rail:
                self.straps.append((x, -height + 20))
            else:
                # An internal strip keeps its pad: the PCell's strip alone is under Metal1's least area.
                self.shapes.append((METAL1, x - 105, STRIP_VIA - 225, x + 105, STRIP_VIA + 225))
                if net != internal:
                    self.shapes.append((VIA1, x - CUT // 2, STRIP_VIA - CUT // 2, x + CUT - CUT // 2, STRIP_VIA + CUT - CUT // 2))
                    self.columns.append((net, x, STRIP_VIA, device))

        # Gate bar and contact
        for poly in polys:
            self.shapes.append((GATPOLY, poly.left, 0, poly.right, GATE_Y - 150))
        if gate_left:
            self.shapes.append((GATPOLY, gate_x - 150, GATE_Y - 150, polys[-1].right, GATE_Y + 150))
        else:
            self.shapes.append((GATPOLY, polys[0].left, GATE_Y - 150, gate_x + 150, GATE_Y + 150))
        self.shapes.append((CONT, gate_x - 80, GATE_Y - 80, gate_x + 80, GATE_Y + 80))
        self.shapes.append((METAL1, gate_x - 160, GATE_Y - 160, gate_x + 160, GATE_Y + 160))
        self.shapes.append((VIA1, gate_x - CUT // 2, GATE_Y - CUT // 2, gate_x + CUT - CUT // 2, GATE_Y + CUT - CUT // 2))
        self.columns.append((device.nets[1], gate_x, GATE_Y, device))
        self.cursor, self.last_strip = after, strips[-1]

    def rail_y(self):
        return self.y(-(self.depth + RAIL_GAP + RAIL // 2))

    def draw(self, left, right, labelled=True):
        mirror = not self.model.endswith("nmos")
        for cell, shift, activ_top in self.placed:
            if mirror:
                trans = db.Trans(db.Trans.M0, shift, self.base + activ_top)
            else:
                trans = db.Trans(0, False, shift, self.base - activ_top)
            top.insert(db.CellInstArray(cell.cell_index(), trans))
        for layer, x0, y0, x1, y1 in self.shapes:
            rect(layer, x0, self.y(y0), x1, self.y(y1))
        rail_top = -(self.depth + RAIL_GAP)
        for x, bottom in self.straps:
            rect(METAL1, x - 80, self.y(bottom), x + 80, self.y(rail_top))

        # Rail and taps
        rect(METAL1, left, self.y(rail_top), right, self.y(rail_top - RAIL))
        tap = pcell("ntap1" if mirror else "ptap1", w="1u", l="1u")
        for x in range(left + 2000, right - 1000, TAP_PITCH):
            top.insert(db.CellInstArray(tap.cell_index(), db.Trans(0, False, x - 500, min(self.y(rail_top), self.y(rail_top - RAIL)))))
        if labelled:
            label(METAL1, self.rail, left + 500, self.y(rail_top - RAIL // 2))

        # Well and implant
        if mirror:
            rect(NWELL, left - 300, self.y(600), right + 300, self.y(rail_top - RAIL - 600))
            if self.placed:
                rect(PSD, self.first - 600, self.y(300), self.cursor, self.y(-self.depth - 300))


# CAPACITORS
class Tile:
    """Capacitors under one TopMetal1 piece, in their own coordinates, placed later."""

    def __init__(self, top_net):
        self.top_net = top_net
        self.units = []  # (device, x, y, bottom net): each MIM by its lower left corner
        self.island = None  # x range and y of the island's centre
        self.strips = []  # TopMetal1
        self.width = self.height = 0
        self.x = self.y = self.shelf = 0


def mim_size(device, warned=set()):
    if min(device.w, device.l) < 1145 or device.w * device.l < 1.3e6:
        # The PCell fails under 1.14 um and MIM.f wants 1.3 um2, so draw the least legal square and let LVS report it.
        if device.name not in warned:
            warned.add(device.name)
            print(f"pixel.py: {device.name} ({device.w} x {device.l} nm) is below the kit's smallest MIM "
                  f"and is drawn at 1.145 x 1.145 um", file=sys.stderr)
        return max(device.w, 1145), max(device.l, 1145)
    return device.w, device.l


def node_tile(trim, others, node):
    tile = Tile(node)
    groups = {}
    for device in trim:
        if device.nets[0] != node:
            fail(f"the trim unit {device.name} has its top plate on {device.nets[0]}, not on {node}")
        groups.setdefault(device.nets[1], []).append(device)
    bits = {round(math.log2(len(units))): net for net, units in groups.items()}
    wanted = {int(bit): "".join(CENTROID).count(bit) for bit in "0123"}
    if sorted(map(len, groups.values())) != sorted(wanted.values()) or set(bits) != set(wanted):
        fail(f"the trim bank has groups of {sorted(map(len, groups.values()))} units; the array is drawn for 1, 2, 4 and 8")
    sizes = {(device.w, device.l) for device in trim}
    if len(sizes) != 1:
        fail(f"the trim units differ in size: {sizes}")
    unit_w, unit_l = sizes.pop()
    # The PCell's TopMetal1 overhangs a unit by 35 nm each side and needs its space to the next unit's.
    pitch = max(UNIT_PITCH, max(unit_w, unit_l) + 2 * PLATE_MARGIN + PLATE_GAP, max(unit_w, unit_l) + 70 + STRIP)
    size = len(CENTROID)
    for row, text in enumerate(CENTROID):
        for column, bit in enumerate(text):
            x, y = PLATE_MARGIN + column * pitch, PLATE_MARGIN + (size - 1 - row) * pitch
            if bit == "-":
                tile.units.append((Device("dummy", "xtrim", "cap_cmim", [node, node], unit_w, unit_l), x, y, node))
            else:
                device = groups[bits[int(bit)]].pop()
                tile.units.append((device, x, y, device.nets[1]))

    # Other node capacitors in a column to the right, above the island
    left = size * pitch + 200  # the column's strip clears the last units' TopMetal1
    column_width = max([ISLAND + 2000] + [mim_size(device)[0] + 2 * PLATE_MARGIN for device in others])
    centre = left + column_width // 2 // 10 * 10
    y = size * pitch - PLATE_GAP
    for device in others:
        w, l = mim_size(device)
        y -= l + PLATE_MARGIN
        tile.units.append((device, centre - w // 2 // 10 * 10, y, device.nets[1]))
        y -= PLATE_MARGIN + PLATE_GAP
    spine = PLATE_MARGIN + unit_l // 2 // 10 * 10
    if y < spine + ISLAND // 2 + PLATE_GAP:
        fail("the node capacitors beside the trim array do not fit above its island")
    tile.island = (left + 630, left + column_width - 630, spine)
    tile.width, tile.height = left + column_width, size * pitch - PLATE_GAP

    # TopMetal1: a strip down each column, a spine along the bottom row to the island
    half = STRIP // 2
    for column in range(size):
        x = PLATE_MARGIN + column * pitch + unit_w // 2 // 10 * 10
        tile.strips.append(db.Box(x - half, spine - half, x + half, PLATE_MARGIN + (size - 1) * pitch + unit_l // 2 // 10 * 10 + half))
    tile.strips.append(db.Box(PLATE_MARGIN + unit_w // 2 // 10 * 10 - half, spine - half, tile.width, spine + half))
    if others:
        highest = max(bottom + mim_size(device)[1] // 2 // 10 * 10 for device, _, bottom, _ in tile.units[size * size:])
        tile.strips.append(db.Box(centre - half, spine, centre + half, highest + half))
    return tile


def solo_tile(device):
    tile = Tile(device.nets[0])
    w, l = mim_size(device)
    tile.units.append((device, PLATE_MARGIN, PLATE_MARGIN, device.nets[1]))
    plate_right = w + 2 * PLATE_MARGIN
    tile.island = (plate_right + PLATE_GAP + ISLAND // 2, plate_right + PLATE_GAP + ISLAND // 2 + 1000, PLATE_MARGIN + l // 2 // 10 * 10)
    tile.width, tile.height = tile.island[1] + 630, l + 2 * PLATE_MARGIN
    tile.strips.append(db.Box(0, 0, tile.width, tile.height))
    return tile


def plate_tile(capacitors):
    """Capacitors side by side under one TopMetal1 piece with no island: TopMetal1 joins it to the node tile."""
    tile = Tile(capacitors[0].nets[0])
    x = PLATE_MARGIN
    for device in capacitors:
        w, l = mim_size(device)
        tile.units.append((device, x, PLATE_MARGIN, device.nets[1]))
        x += w + 2 * PLATE_MARGIN + PLATE_GAP
    tile.width = x - PLATE_MARGIN - PLATE_GAP
    tile.height = max(mim_size(device)[1] for device in capacitors) + 2 * PLATE_MARGIN
    # TopMetal1 only along the middle: over the rest of the bottom plates it would add to the feedback.
    tile.arm = PLATE_MARGIN + min(mim_size(device)[1] for device in capacitors) // 2 // 10 * 10
    tile.strips.append(db.Box(0, tile.arm - STRIP // 2, tile.width - PLATE_MARGIN - MIM_TOP_INSET, tile.arm + STRIP // 2))
    return tile


def pack(tiles, left, width):
    """Shelves from left to right; returns their heights."""
    shelves, x, shelf = [0], left, 0
    for tile in sorted(tiles, key=lambda tile: -tile.height):
        if x + tile.width + 2 * TILE_MARGIN > width and x > left:
            shelves.append(0)
            x, shelf = left, shelf + 1
        tile.x, tile.shelf = x + TILE_MARGIN, shelf
        x += tile.width + 2 * TILE_MARGIN
        shelves[shelf] = max(shelves[shelf], tile.height + 2 * TILE_MARGIN)
    return shelves


# VERTICAL COLUMNS ON METAL4
class Columns:
    def __init__(self):
        self.taken = []

    def take(self, low, high, prefer, avoid=(), keep_out=(), widen=0, limit=(0, 10**9)):
        """A free x in [low, high] within limit, widened step by step by widen where that is full."""
        def allowed(x):
            return (x >= FIRST_DEVICE and all(abs(x - other) >= COLUMN for other in self.taken)
                    and not any(a - COLUMN < x < b + COLUMN for a, b in keep_out))

        while True:
            low, high = max(low, limit[0]), min(high, limit[1])
            candidates = [x for x in range(low - low % 50 + 50, high, 50) if allowed(x)]
            if candidates or not widen or (low <= limit[0] and high >= limit[1]) or high - low > 200_000:
                break
            low, high = low - widen, high + widen
        if not candidates:
            fail(f"no free Metal4 column between {low} and {high} nm")
        # Twice the pitch to the next column where there is room: neighbouring columns couple strongly.
        x = min(candidates, key=lambda x: (any(a - COLUMN < x < b + COLUMN for a, b in avoid),
                                           any(abs(x - other) < 2 * COLUMN for other in self.taken), abs(x - prefer)))
        self.taken.append(x)
        return x


# TRACKS
def assign(spans, keys, isolated=(), spread=2):
    """Left-edge packing in the order given; an isolated key keeps spread tracks empty on each side over its span."""
    def meet(a, b, gap):
        return not (a[1] + gap <= b[0] or b[1] + gap <= a[0])

    index, used = {}, []
    for key in keys:
        span = spans[key]
        i = 0
        while True:
            if i < len(used) and any(meet(span, other, SEGMENT_GAP) for other, _ in used[i]):
                i += 1
                continue
            beside = [(other, name) for j in range(i - spread, i + spread + 1) if j != i and 0 <= j < len(used)
                      for other, name in used[j]]
            if any(meet(span, other, 0) and (key in isolated or name in isolated) for other, name in beside):
                i += 1
                continue
            break
        while len(used) <= i:
            used.append([])
        used[i].append((span, key))
        index[key] = i
    return index


# Wiring estimates in aF per um
METAL2_GROUND = 74
METAL3_GROUND = 65
METAL4_GROUND = 60
BESIDE = 117  # more on each of two Metal3 tracks at the core's pitch
NEXT_BUT_ONE = 19  # with one track between them
BESIDE_GATE = 100  # an outside net's gate one pitch from a column of the core
STRIP_CAP = 60  # a strip's pad and cut
GATE_CAP = 170  # a gate's poly bar, pad and cut
# Beyond this many devices the track search for every trial placement is too slow, so a core is placed by
# the lengths of its nets alone.
EXACT_DEVICES = 12
ONESHOT_SEARCH = 20_000  # visits of the one-shot's track search for each track count: about 2 s in all


def core_tracks(nets, spans, lower, upper, rising, falling, weight, leaving=(), limit=400_000, fixed=None):
    """Tracks of the core's channel that give the least weighted wiring capacitance. lower and upper hold
    (net, x, local y) of the columns from each row, rising and falling the nets whose Metal4 leaves the
    channel upwards or downwards, leaving the (row, x) of gates that leave it on Metal2. A column from the
    NMOS row takes a lower track than any column from the PMOS row that it would meet, and neither ends on
    the track next to a gate that leaves beside it. A net in fixed keeps the track given."""
    fixed = fixed or {}
    reach = WIRE + WIRE_SPACE
    below = {(a, b) for a, xa, _ in lower for b, xb, _ in upper if a != b and abs(xa - xb) < reach}
    lowest = {net for net, x, _ in upper for row, at in leaving if row == "N" and abs(x - at) < reach}
    highest = {net for net, x, _ in lower for row, at in leaving if row == "P" and abs(x - at) < reach}

    def overlap(a, b):
        return min(spans[a][1], spans[b][1]) - max(spans[a][0], spans[b][0])

    crossing = {(a, b): max(0, overlap(a, b)) for a in nets for b in nets if a < b and overlap(a, b) > -SEGMENT_GAP}
    near = {}
    for u in lower + upper:
        for v in lower + upper:
            if u[0] < v[0] and WIRE < abs(u[1] - v[1]) < 1100:
                near.setdefault((u[0], v[0]), []).append((u, v))
    order = sorted(nets, key=lambda net: (-sum(net in pair for pair in below), -(spans[net][1] - spans[net][0]), net))

    def extent(column, low_row, index, count):
        """Low and high end of a column's Metal2, in nm above the NMOS row line."""
        net, x, local = column
        track = CORE_GAP + index * CORE_TRACK
        if low_row:
            low, high = local - ENDCAP, track + ENDCAP
            return (min(low, high - 800), high)
        row_line = 2 * CORE_GAP + (count - 1) * CORE_TRACK
        low, high = track - ENDCAP, row_line - local + ENDCAP
        return (low, max(high, low + 800))

    def own(net, index, count, weighted=True):
        total = 0
        for low_row, columns in ((True, lower), (False, upper)):
            for column in columns:
                if column[0] == net:
                    low, high = extent(column, low_row, index, count)
                    total += (high - low) * METAL2_GROUND
        track = CORE_GAP + index * CORE_TRACK
        row_line = 2 * CORE_GAP + (count - 1) * CORE_TRACK
        total += (row_line - track) * METAL4_GROUND * (net in rising) + track * METAL4_GROUND * (net in falling)
        return total * (weight(net) if weighted else 1) / 1000

    def pair(a, ia, b, ib, count, weighted=True):
        total = 0
        key = (min(a, b), max(a, b))
        if key in crossing and abs(ia - ib) in (1, 2):
            total += crossing[key] * (BESIDE if abs(ia - ib) == 1 else NEXT_BUT_ONE) / 1000
        for u, v in near.get(key, ()):
            ends = [extent(column, column in lower, ia if column[0] == a else ib, count) for column in (u, v)]
            length = min(ends[0][1], ends[1][1]) - max(ends[0][0], ends[1][0])
            if length > 0:
                gap = (abs(u[1] - v[1]) - WIRE) / 1000
                total += length / 1000 * max(0, 41 / (gap - 0.033) - 35)
        return total * (weight(a) + weight(b) if weighted else 1)

    best, stale = (math.inf, None), 0
    for count in range(1, 2 * len(nets) + 2):
        if stale > 1:
            break
        before = best[0]
        visits = [0]
        floor = {net: min(own(net, index, count) for index in range(count)) for net in nets}

        def search(depth, chosen, cost):
            nonlocal best
            visits[0] += 1
            if visits[0] > limit or cost + sum(floor[net] for net in order[depth:]) >= best[0]:
                return
            if depth == len(order):
                best = (cost, dict(chosen), count)
                return
            net = order[depth]
            for index in range(count):
                if any(chosen.get(b, count) <= index for a, b in below if a == net) or \
                        any(chosen.get(a, -1) >= index for a, b in below if b == net):
                    continue
                if (net in lowest and index == 0) or (net in highest and index == count - 1):
                    continue
                if fixed.get(net, index) != index:
                    continue
                if any(other_index == index and (min(net, other), max(net, other)) in crossing
                       for other, other_index in chosen.items()):
                    continue
                extra = own(net, index, count) + sum(pair(net, index, other, other_index, count)
                                                     for other, other_index in chosen.items())
                chosen[net] = index
                search(depth + 1, chosen, cost + extra)
                del chosen[net]

        search(0, {}, 0)
        stale = stale + 1 if best[1] is not None and best[0] >= before else 0
    if best[1] is None:
        fail(f"the core's columns cross in a cycle among {sorted(nets)}; turn or reorder its devices")

    # Share of each net
    cost, chosen, count = best
    each = {net: own(net, chosen[net], count, False) for net in nets}
    for a in nets:
        for b in nets:
            if a < b:
                coupling = pair(a, chosen[a], b, chosen[b], count, False)
                each[a] += coupling
                each[b] += coupling
    return cost, chosen, each


# CORE PLACEMENT
def signal_ranks(devices, start, rails):
    """Steps from start to each net, through gates to diffusions and across series devices."""
    rank = {start: 0}
    changed = True
    while changed:
        changed = False
        for device in devices:
            drain, gate, source, _ = device.nets
            ends = [net for net in (drain, source) if net not in rails]
            for net in ends:
                feeds = [rank[other] for other in ends if other != net and other in rank]
                if gate in rank:
                    feeds.append(rank[gate])
                if feeds and min(feeds) + 1 < rank.get(net, math.inf):
                    rank[net] = min(feeds) + 1
                    changed = True
    return rank


def crossed(lower, upper):
    """Whether the columns of a core cross in a cycle: each column from the NMOS row has to end below
    every column from the PMOS row that it would meet."""
    reach = WIRE + WIRE_SPACE
    below = {(a, b) for a, xa, _ in lower for b, xb, _ in upper if a != b and abs(xa - xb) < reach}
    left = {net for pair in below for net in pair}
    while left:
        bottom = {a for a in left if not any(b == a and c in left for c, b in below)}
        if not bottom:
            return True
        left -= bottom
    return False


def place_core(devices, nrow, prow, node, rails, outside, weight, start, signal=None, leaving=None):
    """The core's devices along its signal from the node, or from the net signal. Two devices of one row at
    one step of the signal, or alone on a net, share that diffusion; an inverter's two devices stand one above
    the other; each device or group is turned and spaced for the shortest wiring. Gates on the nets in
    leaving, by default those from outside, leave the core's channel."""
    leaving = outside - rails if leaving is None else leaving
    entry = None
    if signal is None:
        entries = [device for device in devices if node in device.nets]
        if len(entries) != 1 or entries[0].nets[1] != node or not entries[0].model.endswith("nmos"):
            fail(f"the core is drawn for the node on one NMOS gate, not on {[device.name for device in entries]}")
        entry = entries[0]
    rank = signal_ranks(devices, signal or node, rails)

    def row_of(device):
        return nrow if device.model.endswith("nmos") else prow

    def step(device):
        ends = [rank.get(net, math.inf) for net in (device.nets[0], device.nets[2]) if net not in rails]
        return max(ends, default=math.inf)

    def outputs(device):
        return {device.nets[0], device.nets[2]} - rails

    def strip_shape(device):
        """The diffusion's height and the contacts of the device's first strip, from the top of the diffusion."""
        cell, activ = row_of(device).layout(device)[:2]
        strip = shape_boxes(cell, METAL1)[0]
        cuts = [box for box in shape_boxes(cell, CONT) if box.overlaps(strip)]
        return activ.height(), tuple(sorted((activ.top - box.top, activ.top - box.bottom) for box in cuts))

    ordered = sorted(devices, key=lambda device: (device is not entry, step(device), devices.index(device)))
    single = {id(device) for device in devices if len(row_of(device).layout(device)[2]) == 2}
    terminals = {}
    for device in devices:
        for net in device.nets[:3]:
            terminals.setdefault(net, []).append(device)

    # Shared diffusions and inverters
    groups, grouped = [], {id(entry)}
    for device in ordered:
        if id(device) in grouped:
            continue
        partner = None
        for other in ordered:
            # The kit's contacts differ between strips of other shapes, so only like single fingers share.
            if id(other) in grouped or other is device or other.model != device.model or id(device) not in single \
                    or id(other) not in single or strip_shape(device) != strip_shape(other):
                continue
            for net in sorted(outputs(device) & outputs(other)):
                internal = len(terminals[net]) == 2 and net not in outside
                if internal or step(device) == step(other):
                    partner = ("chain", other, net, internal)
                    break
            if partner:
                break
        if not partner:
            partner = next((("twin", other) for other in ordered if id(other) not in grouped and other.model != device.model
                            and other.nets[1] == device.nets[1] and outputs(other) & outputs(device)), None)
        if partner:
            grouped.add(id(partner[1]))
        grouped.add(id(device))
        groups.append((device, partner))

    # Options of each group
    pads = [n * COLUMN for n in range(4)]
    options = []
    for device, partner in groups:
        if partner and partner[0] == "chain":
            options.append([(order, pad) for order in (0, 1) for pad in pads])
        elif partner:
            options.append([(gate_left, pad) for gate_left in (False, True) for pad in pads])
        else:
            options.append([(swap, gate_left, pad) for swap in (False, True) for gate_left in (False, True) for pad in pads])

    def build(choice, nrow, prow):
        nrow.cursor, prow.cursor = start, start + (NODE_CLEARANCE if entry else 0)
        if entry:
            # The source faces the node's gate: the output beside the node's column would couple to it in Miller.
            nrow.add(entry, nrow.facing(entry, {node, entry.nets[0]}, True), True, gap=GATE_GAP)
        for (device, partner), option in zip(groups, choice):
            row = nrow if device.model.endswith("nmos") else prow
            if partner and partner[0] == "chain":
                _, other, net, internal = partner
                first, second = (device, other) if option[0] == 0 else (other, device)
                row.add(first, first.nets[2] == net, True, pad=option[1], internal=net if internal else None, gap=GATE_GAP)
                row.add(second, second.nets[0] == net, abut=row.last_strip, gap=GATE_GAP)
            elif partner:
                gate_left, pad = option
                begin = max(nrow.cursor, prow.cursor)
                for member in (device, partner[1]):
                    member_row = nrow if member.model.endswith("nmos") else prow
                    member_row.cursor = begin
                    swap = member_row.facing(member, outputs(member), gate_left)
                    member_row.add(member, swap, gate_left, pad=pad, gap=GATE_GAP)
            else:
                row.add(device, *option[:2], pad=option[2], gap=GATE_GAP)

    def score(choice):
        """Figure of merit of a choice, from each net's estimated wiring in aF."""
        trial = (Row(nrow.model, nrow.rail), Row(prow.model, prow.rail))
        build(choice, *trial)
        gates = [("N" if row is trial[0] else "P", net, x) for row in trial for net, x, local, _ in row.columns
                 if local == GATE_Y and net in leaving - {node}]
        lower = [(net, x, local) for net, x, local, _ in trial[0].columns if net != node
                 and not (local == GATE_Y and net in leaving)]
        upper = [(net, x, local) for net, x, local, _ in trial[1].columns
                 if not (local == GATE_Y and net in leaving)]
        xs = {}
        for net, x, _ in lower + upper:
            xs.setdefault(net, []).append(x)
        spans = {net: (min(at) - ENDCAP, max(max(at) + ENDCAP, min(at) - ENDCAP + 800)) for net, at in xs.items()}
        if len(devices) > EXACT_DEVICES:
            return sum((high - low) * (weight(net) or 0.1) for net, (low, high) in spans.items()) / 1000 \
                + 10**9 * crossed(lower, upper)
        rising = {net for net in xs if net in outside and net not in rails} | ({prow.rail} & set(xs))
        exits = [(side, x) for side, _, x in gates]
        _, _, each = core_tracks(sorted(xs), spans, lower, upper, rising, {nrow.rail} & set(xs), weight, exits)
        for net, x, local in lower + upper:
            each[net] += (GATE_CAP if local == GATE_Y else STRIP_CAP)
        for net, (low, high) in spans.items():
            each[net] += (high - low) * METAL3_GROUND / 1000
        # Outside gates beside core columns
        for _, other, at in gates:
            for net, x, _ in lower + upper:
                if abs(x - at) < 1100 and net != other:
                    each[net] += BESIDE_GATE if abs(x - at) < 700 else BESIDE_GATE / 3
        # The core's own nets count by their square, so that none is left far above the others.
        return sum(value * value / 1000 if weight(net) == 1 else weight(net) * value for net, value in each.items())

    # Coordinate descent from the first options
    choice = [group[0] for group in options]
    best = score(choice)
    for _ in range(4):
        improved = False
        for index, group in enumerate(options):
            for option in group:
                trial = choice[:index] + [option] + choice[index + 1:]
                value = score(trial)
                if value < best - 1e-9:
                    choice, best, improved = trial, value, True
        if not improved:
            break
    build(choice, nrow, prow)
    return entry


def place_blocks(rows, blocks, transistors, node, start, gate_left=False, first=(), under=()):
    """Blocks side by side from start, each beginning in both rows at once; returns the end. With gate_left,
    a device turns its node's strip to the right, unless its gate is on a net in under. Devices on the nets
    in first come first in their block, and those they gate stand apart with the gate on the left and their
    rail beside it."""
    for block in blocks:
        begin = max([start] + [row.cursor for row in rows.values()])
        for row in rows.values():
            row.cursor = begin
        members = [device for device in transistors if device.block == block]
        members.sort(key=lambda device: not set(device.nets) & set(first))
        for device in members:
            row = rows["N" if device.model.endswith("nmos") else "P"]
            turn = gate_left and node in (device.nets[0], device.nets[2]) and device.nets[1] not in under
            if device.nets[1] in first:
                # The gate faces the core, and a pitch more on each side keeps the neighbours' columns off it.
                away = {device.nets[0], device.nets[2]} - {row.rail}
                row.add(device, row.facing(device, away, True), True, pad=COLUMN)
                row.cursor += COLUMN
            elif node in (device.nets[0], device.nets[2]):
                # A pitch more keeps the node's strip off the columns of the device before.
                row.add(device, row.facing(device, {node}, turn), turn, pad=COLUMN)
            else:
                row.add(device, row.facing(device, {node}, turn), turn)
    return max([start] + [row.cursor for row in rows.values()])


def main():
    OUTPUT.unlink(missing_ok=True)
    circuits = read_circuits(ROOT / "circuits")
    if TOP not in circuits:
        fail("circuits/ holds no .subckt pixel")
    ports = circuits[TOP][0]
    devices = flatten(circuits, TOP)
    transistors = [device for device in devices if device.model != "cap_cmim"]
    capacitors = [device for device in devices if device.model == "cap_cmim"]
    blocks = {device.block for device in devices}
    if CORE not in blocks:
        fail(f"the pixel has no block {CORE}")
    order = BLOCK_ORDER + sorted(blocks - set(BLOCK_ORDER))
    before, after = order[:order.index(CORE)], order[order.index(CORE) + 1:]
    node = "node"

    # Rails from the bodies
    bodies = {model: {device.nets[3] for device in transistors if device.model == model} for model in ("sg13_lv_nmos", "sg13_lv_pmos")}
    if any(len(nets) != 1 for nets in bodies.values()):
        fail(f"the bodies are not on one net for each kind: {bodies}")
    ground, supply = bodies["sg13_lv_nmos"].pop(), bodies["sg13_lv_pmos"].pop()
    rails = {ground, supply}
    rows = {"N": Row("sg13_lv_nmos", ground), "P": Row("sg13_lv_pmos", supply)}
    core_row = Row("sg13_lv_pmos", supply)  # the core's NMOS share the main row
    core = [device for device in transistors if device.block == CORE]
    if {device.model for device in core} != set(bodies):
        fail(f"the core {CORE} is drawn with both kinds of transistor")
    outside = set(ports) | {net for device in devices if device.block != CORE for net in device.nets}
    driven = {net for device in core for net in (device.nets[0], device.nets[2])} & outside - rails
    under_nets = {device.nets[1] for device in core if device.model.endswith("nmos")} & outside - rails - {node}

    def weight(net):
        """Share of a net's wiring in the core's figure of merit: its own nets count most."""
        return 0 if net in rails else 1 if net not in outside else 0.4 if net in driven else 0.1

    # The one-shot's core: its gates stay in its own channel, and its nets from outside rise from there.
    oneshot_row = Row("sg13_lv_pmos", supply)
    oneshot = [device for device in transistors if device.block == ONESHOT]
    if ONESHOT not in after or {device.model for device in oneshot} != set(bodies):
        fail(f"the one-shot {ONESHOT} is drawn as a core after {CORE}, with both kinds of transistor")
    oneshot_outside = set(ports) | {net for device in devices if device.block != ONESHOT for net in device.nets}
    oneshot_driven = {net for device in oneshot for net in (device.nets[0], device.nets[2])} & oneshot_outside - rails

    def oneshot_weight(net):
        return 0 if net in rails else 1 if net not in oneshot_outside else 0.4 if net in oneshot_driven else 0.1

    after = [block for block in after if block != ONESHOT]

    # CAPACITORS
    trim = [device for device in capacitors if device.block == "xtrim"]
    feedback = [device for device in capacitors if device.block == CORE]
    if any(device.nets[0] != node for device in feedback):
        fail(f"the core's capacitors are drawn with the top plate on {node}")
    others = [device for device in capacitors if device.block not in ("xtrim", CORE)]
    array = node_tile(trim, [device for device in others if device.nets[0] == node], node)
    plates = plate_tile(feedback) if feedback else None
    solos = [solo_tile(device) for device in others if device.nets[0] != node and device.block != ONESHOT]
    oneshot_solos = [solo_tile(device) for device in others if device.nets[0] != node and device.block == ONESHOT]

    # PLACEMENT
    # Blocks before the core, under the node tile
    trial = {"N": Row("sg13_lv_nmos", ground), "P": Row("sg13_lv_pmos", supply)}
    natural = place_blocks(trial, before, transistors, node, FIRST_DEVICE, gate_left=True, under=under_nets)
    left_end = max(natural, FIRST_DEVICE + array.width + 2 * TILE_MARGIN)
    place_blocks(rows, before, transistors, node, left_end - natural + FIRST_DEVICE, gate_left=True, under=under_nets)
    entry = place_core(core, rows["N"], core_row, node, rails, outside, weight, left_end + GUTTER)
    core_right = max(rows["N"].cursor, core_row.cursor)
    middle = core_right + GUTTER + len(under_nets) * COLUMN
    if any(node in device.nets for device in transistors if device.block in after + [ONESHOT]):
        fail(f"the node reaches a block after {CORE}, where it has no shielded track")
    place_core(oneshot, rows["N"], oneshot_row, node, rails, oneshot_outside, oneshot_weight, middle + COLUMN,
               signal=ONESHOT_INPUT, leaving=set())
    oneshot_right = max(rows["N"].cursor, oneshot_row.cursor)
    right_start = oneshot_right + GUTTER
    oneshot_shelves = pack(oneshot_solos, middle, right_start)
    right_start = max([right_start] + [tile.x + tile.width + TILE_MARGIN for tile in oneshot_solos])
    place_blocks(rows, after, transistors, node, right_start, first=driven)
    width = max(row.cursor for row in rows.values()) + 1000
    shelves = pack(solos, right_start, width)
    width = max([width] + [tile.x + tile.width + TILE_MARGIN for tile in solos])
    array.x = left_end - TILE_MARGIN - array.width
    if plates:
        plates.x = core_right - TILE_MARGIN - plates.width
        if plates.x < left_end + TILE_MARGIN:
            fail("the core's capacitors are wider than the core")

    # Regions: L before the core, W the core, V the one-shot, R after it
    def region(x):
        return "L" if x < left_end else "R" if x >= right_start else "W" if x < middle else "V"

    limits = {"L": (0, left_end), "W": (left_end, middle), "V": (middle, right_start), "R": (right_start, width)}

    # ROUTING PLAN
    # points[part][net]: x of every cut onto the net's tracks in part NL or NR (by the NMOS row, before
    # and after the core), P (by the PMOS row, and over the core), C (the core's own channel) or B (under
    # the core's NMOS row). T is the one-shot's own channel.
    points = {part: {} for part in ("NL", "NR", "P", "C", "B", "T")}

    def add(part, net, x):
        points[part].setdefault(net, set()).add(x)

    rising = []  # gates in the core's PMOS row that rise to the tracks over the core
    falling = []  # gates in the core's NMOS row that fall to the tracks under it
    # A net the core drives reaches the first gates of the NMOS row after it along the core's channel.
    after_core = [(net, x) for net, x, _, device in rows["N"].columns
                  if device.block not in (CORE, ONESHOT) and x >= right_start]
    edge = min([x for net, x in after_core if net not in driven], default=math.inf)
    joined = {(net, x) for net, x in after_core if net in driven and x < edge}
    # So does a net that runs under the core reach the last gate before it.
    before_core = [(net, x, local) for net, x, local, _ in rows["N"].columns if x < left_end and net not in rails]
    edge = max([x for _, x, _ in before_core], default=-math.inf)
    falling += [(net, x) for net, x, local in before_core if net in under_nets and local == GATE_Y and x == edge]
    for net, x, local, device in rows["N"].columns:
        if (net, x) in falling:
            add("B", net, x)
        elif device.block == CORE and net == node:
            add("NL", net, x)
        elif device.block == CORE and local == GATE_Y and net in outside and net not in rails:
            falling.append((net, x))
            add("B", net, x)
        elif device.block == CORE or (net, x) in joined:
            add("C", net, x)
        elif device.block == ONESHOT:
            add("T", net, x)
        else:
            add("N" + region(x), net, x)
    for net, x, local, device in core_row.columns:
        if local == GATE_Y and net in outside and net not in rails:
            rising.append((net, x))
            add("P", net, x)
        else:
            add("C", net, x)
    for net, x, _, _ in oneshot_row.columns:
        add("T", net, x)
    for net, x, _, _ in rows["P"].columns:
        add("P", net, x)
    gate_x = next(x for net, x, _, device in rows["N"].columns if device is entry and net == node)
    guard = gate_x + GATE_GAP  # the core's grounded strip beside the node's gate, raised to the node's shield

    def node_spans():
        return [(min(points["NL"][node]), max(points["NL"][node]))] if node in points["NL"] else []

    def landing(net, x):
        if net in rails:
            return None
        where = region(x)
        if where == "W":
            return "P"
        if where == "V":
            return "T" if net in points["T"] else "P"
        return "N" + where if net in points["N" + where] or net not in points["P"] else "P"

    # Capacitor plates drop on Metal4 to their track, or to the rail
    columns = Columns()
    drops = []  # (net, x, tile, y in the tile, part or None for the rail)
    placed = [(array, "L")] + [(tile, "R") for tile in solos] + [(tile, "V") for tile in oneshot_solos] + \
        ([(plates, "W")] if plates else [])
    for tile, where in placed:
        for device, x, y, bottom in tile.units:
            w, l = mim_size(device)
            if where == "W" and bottom in rails:
                fail(f"{device.name} has a plate on {bottom}, which has no rail over the core")
            drop = columns.take(tile.x + x - PLATE_MARGIN + 200, tile.x + x + w + PLATE_MARGIN - 200, tile.x + x + w // 2,
                                node_spans(), limit=limits[where])
            drops.append((bottom, drop, tile, y + l // 2 // 10 * 10, landing(bottom, drop)))
        if tile.island:
            # The node's drop crosses the tracks of its part: it keeps clear of the columns of other nets there.
            low, high, y = tile.island
            part = landing(tile.top_net, tile.x + low)
            clear = [] if tile.top_net != node else \
                [(x, x) for net, xs in points.get(part, {}).items() if net not in rails | {node} for x in xs]
            drop = columns.take(tile.x + low, tile.x + high, tile.x + low, node_spans() + clear, limit=limits[where])
            drops.append((tile.top_net, drop, tile, y, landing(tile.top_net, drop)))
            tile.island_x = drop - tile.x
    for net, x, _, _, part in drops:
        if part:
            add(part, net, x)

    # Jogs and bridges
    # A net of both cores' channels runs straight from the one to the other on one track.
    through = set(points["C"]) & set(points["T"]) - rails
    linked = sorted({net for nets in points.values() for net in nets} - rails - {node})
    linked = [net for net in linked if sum(net in nets for nets in points.values()) > 1]
    jogs, bridges = [], []
    for net in linked:
        if net in points["C"]:
            xs = points["C"][net]
            x = columns.take(min(xs) - COLUMN, max(xs) + COLUMN, sum(xs) // len(xs), widen=COLUMN, limit=limits["W"])
            jogs.append((net, "C", "P", x))
            add("C", net, x)
            add("P", net, x)
        if net in points["T"] and net not in through:
            xs = points["T"][net]
            x = columns.take(min(xs) - COLUMN, max(xs) + COLUMN, sum(xs) // len(xs), widen=COLUMN, limit=limits["V"])
            jogs.append((net, "T", "P", x))
            add("T", net, x)
            add("P", net, x)
        if net in points["B"] and net in points["NR"] and net not in points["P"]:
            # Under the core, to the next block
            first = min(points["NR"][net])
            x = columns.take(first - 1000, first + 1000, first, widen=1000, limit=limits["R"])
            jogs.append((net, "B", "NR", x))
            add("B", net, x)
            add("NR", net, x)
        elif net in points["B"]:
            # Up beside the core
            x = columns.take(core_right + 300, middle - 300, core_right, limit=limits["W"])
            jogs.append((net, "B", "P", x))
            add("B", net, x)
            add("P", net, x)
    for net in linked:
        for part in ("NL", "NR"):
            if net not in points[part]:
                continue
            low, high = min(points[part][net]), max(points[part][net])
            if net in points["P"]:
                low, high = max(low, min(points["P"][net])), min(high, max(points["P"][net]))
                low, high = min(low, high), max(low, high)
            x = columns.take(low - 1000, high + 1000, (low + high) // 2, node_spans(), widen=1000, limit=limits[part[1]])
            bridges.append((net, part, x))
            add(part, net, x)
            add("P", net, x)

    # Grounded tracks on both sides of the node
    shielded = node in points["NL"]
    if shielded:
        low, high = node_spans()[0]
        add("NL", ground, low - COLUMN)
        add("NL", ground, high + COLUMN)

    # Rail taps on Metal4, clear of the node's tracks and of the gates rising through the core's rail
    taps = []
    for part in points:
        for net in sorted(rails & set(points[part])):
            xs = points[part][net]
            where = {"C": "W", "T": "V"}.get(part) or (part[1] if part[0] == "N" else region(min(xs)))
            keep_out = node_spans() + ([(x, x) for _, x in rising] if part == "C" else [])
            x = columns.take(min(xs) - 1000, max(xs) + 1000, (min(xs) + max(xs)) // 2, keep_out=keep_out, widen=1000,
                             limit=limits[where])
            add(part, net, x)
            taps.append((part, net, x))

    # Shield cuts
    shield_vias = [columns.take(left_end + 300, left_end + 2000, left_end + 300, limit=limits["W"]),
                   columns.take(plates.x - SHIELD_MARGIN - 2000, plates.x - SHIELD_MARGIN - 300, plates.x,
                                limit=limits["W"])] \
        if plates else []

    # TRACKS
    # Shortest nets first, from the row side, so that local nets sit near their rows. The node and
    # its grounded tracks lie innermost, where only the node's own columns have to reach. Over the
    # core lie only the nets that cross it, on the tracks nearest the PMOS row.
    spans = {}
    for part, nets in points.items():
        for net, xs in nets.items():
            low, high = min(xs) - ENDCAP, max(xs) + ENDCAP
            spans[(part, net)] = (low, max(high, low + 800))

    def length(key):
        return spans[key][1] - spans[key][0]

    def crossing(key):
        return spans[key][0] < right_start and spans[key][1] > left_end

    tracks, counts = {}, {}
    isolated = {(part, net) for part in ("NL", "NR", "P") for net in driven}
    for part in ("NL", "NR", "P", "B"):
        keys = [(part, net) for net in points[part] if not (part == "NL" and shielded and net in (node, ground))]
        keys.sort(key=lambda key: (part == "P" and not crossing(key), length(key), key[1]))
        index = assign(spans, keys, isolated)
        tracks.update({key: [i] for key, i in index.items()})
        counts[part] = max(index.values(), default=-1) + 1
        if part == "NL" and shielded:
            # An empty track on each side of the node cuts its coupling to the grounded tracks by two thirds.
            tracks[(part, ground)] = [counts[part], counts[part] + 4]
            tracks[(part, node)] = [counts[part] + 2]
            counts[part] += 5

    # Core channel
    reach = WIRE + WIRE_SPACE
    lower = [(net, x, local) for net, x, local, device in rows["N"].columns
             if (device.block == CORE and net != node and (net, x) not in falling) or (net, x) in joined]
    upper = [(net, x, local) for net, x, local, _ in core_row.columns if (net, x) not in rising]
    if any(abs(x - gate_x) < reach for _, x, _ in upper):
        fail("a column of the core's PMOS row meets the node's column")

    rising_nets = {net for net, part, _, _ in jogs if part == "C"} | \
        {net for part, net, _ in taps if (part, net) == ("C", supply)}
    falling_nets = {net for part, net, _ in taps if (part, net) == ("C", ground)}
    leaving = [("N", x) for _, x in falling if x > left_end] + [("P", x) for _, x in rising]
    _, index, _ = core_tracks(sorted(points["C"]), {net: spans[("C", net)] for net in points["C"]}, lower, upper,
                              rising_nets, falling_nets, weight, leaving)
    tracks.update({("C", net): [i] for net, i in index.items()})
    counts["C"] = max(index.values(), default=-1) + 1

    # One-shot channel
    oneshot_lower = [(net, x, local) for net, x, local, device in rows["N"].columns if device.block == ONESHOT]
    oneshot_upper = [(net, x, local) for net, x, local, _ in oneshot_row.columns]
    rising_nets = {net for net, part, _, _ in jogs if part == "T"} | \
        {net for part, net, _ in taps if (part, net) == ("T", supply)}
    falling_nets = {net for part, net, _ in taps if (part, net) == ("T", ground)}
    for net in through:
        spans[("T", net)] = (spans[("C", net)][0], spans[("T", net)][1])
    _, index, _ = core_tracks(sorted(points["T"]), {net: spans[("T", net)] for net in points["T"]}, oneshot_lower,
                              oneshot_upper, rising_nets, falling_nets, oneshot_weight, limit=ONESHOT_SEARCH,
                              fixed={net: tracks[("C", net)][0] for net in through})
    tracks.update({("T", net): [i] for net, i in index.items()})
    counts["T"] = max(index.values(), default=-1) + 1

    # Heights
    rows["N"].base = RAIL + RAIL_GAP + rows["N"].depth
    under = rows["N"].base - max(rows["N"].layout(device)[1].height() for device in core if device.model.endswith("nmos")) \
        - UNDER_GAP
    if counts["B"] and under - (counts["B"] - 1) * TRACK < RAIL + UNDER_GAP:
        fail("the tracks under the core's NMOS row do not fit above the rail")
    core_row.base = rows["N"].base + 2 * CORE_GAP + (counts["C"] - 1) * CORE_TRACK
    oneshot_row.base = rows["N"].base + 2 * CORE_GAP + (counts["T"] - 1) * CORE_TRACK
    core_top = max(row.base + row.depth + RAIL_GAP + RAIL for row in (core_row, oneshot_row))
    over = max((i for key, indices in tracks.items() if key[0] == "P" and crossing(key) for i in indices), default=0)
    # The core's capacitors sit between the PMOS row's line and the top edge, lowering its tracks if need be.
    above = rows["P"].depth + RAIL_GAP + RAIL
    top_gap = CHANNEL_GAP + max(0, plates.height + TILE_MARGIN - above if plates else 0)
    rows["P"].base = max([rows["N"].base + CHANNEL_GAP + (counts[part] - 1) * TRACK + PART_GAP + (counts["P"] - 1) * TRACK
                          + top_gap for part in ("NL", "NR")] + [core_top + CORE_CLEARANCE + over * TRACK + top_gap])
    height = rows["P"].base + rows["P"].depth + RAIL_GAP + RAIL

    def track_y(part, index):
        if part == "B":
            return under - index * TRACK
        if part in ("C", "T"):
            return rows["N"].base + CORE_GAP + index * CORE_TRACK
        if part == "P":
            return rows["P"].base - top_gap - index * TRACK
        return rows["N"].base + CHANNEL_GAP + index * TRACK

    def nearest(part, net, y):
        return min((track_y(part, index) for index in tracks[(part, net)]), key=lambda track: abs(track - y))

    def rail_y(part, net):
        if part == "C" and net == supply:
            return core_row.rail_y()
        if part == "T" and net == supply:
            return oneshot_row.rail_y()
        return rows["N" if net == ground else "P"].rail_y()

    # DRAWING
    core_left = core_row.first - 600
    rows["N"].draw(0, width)
    rows["P"].draw(0, width)
    oneshot_left = oneshot_row.first - 600
    for row, left, right in ((core_row, core_left, core_right), (oneshot_row, oneshot_left, oneshot_right)):
        row.draw(left, right, labelled=False)

        # Core rail straps and well
        low = row.y(-(row.depth + RAIL_GAP))
        high = rows["P"].y(-(rows["P"].depth + RAIL_GAP))
        for x in (left, right - RAIL):
            rect(METAL1, x, low, x + RAIL, high)
        rect(NWELL, left - 300, row.y(-(row.depth + RAIL_GAP + RAIL + 600)), right + 300, rows["P"].y(600))

    def cut(layer, x, y):
        square(layer, x, y, CUT)

    def vertical(layer, x, y0, y1):
        low, high = min(y0, y1) - ENDCAP, max(y0, y1) + ENDCAP
        if high - low < 800:
            low, high = (low + high) // 2 - 400, (low + high) // 2 + 400
        rect(layer, x - WIRE // 2, low, x + WIRE // 2, high)

    def down_to_rail(x, y):
        cut(VIA1, x, y)
        rect(METAL2, x - WIRE // 2, y - 375, x + WIRE // 2, y + 375)
        cut(VIA2, x, y)
        rect(METAL3, x - WIRE // 2, y - 375, x + WIRE // 2, y + 375)
        cut(VIA3, x, y)
        return y

    # Metal3 spacing between the tracks of all parts
    # A track of the core's channel can begin within a spacing of where the node's own tracks end in the core.
    boxes = []
    for (part, net), indices in tracks.items():
        low, high = spans[(part, net)]
        boxes += [(net, db.Box(low, track_y(part, index) - WIRE // 2, high, track_y(part, index) + WIRE // 2))
                  for index in indices]
    for number, (net, box) in enumerate(boxes):
        for other, near in boxes[number + 1:]:
            if net != other and box.enlarged(WIRE_SPACE, WIRE_SPACE).overlaps(near):
                fail(f"the Metal3 tracks of {net} and {other} are closer than {WIRE_SPACE} nm near {box.center()}")

    # Tracks on Metal3, a label on one track of each port
    labelled = set(rails)
    for (part, net), indices in sorted(tracks.items()):
        low, high = spans[(part, net)]
        for index in indices:
            y = track_y(part, index)
            rect(METAL3, low, y - WIRE // 2, high, y + WIRE // 2)
        if net in ports and net not in labelled:
            label(METAL3, net, low + ENDCAP, track_y(part, indices[0]))
            labelled.add(net)

    # Guard beside the node's column
    if shielded and any(x == guard for x, _ in rows["N"].straps):
        start = rows["N"].y(STRIP_VIA)
        rect(METAL1, guard - 105, start - 225, guard + 105, start + 225)
        cut(VIA1, guard, start)
        ends = [track_y("NL", index) for index in tracks[("NL", ground)]]
        vertical(METAL2, guard, start, max(ends))
        for y in ends:
            cut(VIA2, guard, y)

    # Row columns on Metal2
    for net, x, local, device in rows["N"].columns:
        start = rows["N"].y(local)
        part = "NL" if net == node else "C" if device.block == CORE or (net, x) in joined else "N" + region(x)
        if part != "C" and device.block != ONESHOT and (net, x) not in falling:
            end = nearest(part, net, start)
            vertical(METAL2, x, start, end)
            cut(VIA2, x, end)
    for net, x, local, _ in rows["P"].columns:
        start = rows["P"].y(local)
        end = nearest("P", net, start)
        vertical(METAL2, x, start, end)
        cut(VIA2, x, end)
    for net, x in rising:
        start = core_row.y(GATE_Y)
        end = nearest("P", net, start)
        vertical(METAL2, x, start, end)
        cut(VIA2, x, end)
    for net, x in falling:
        start = rows["N"].y(GATE_Y)
        end = nearest("B", net, start)
        vertical(METAL2, x, start, end)
        cut(VIA2, x, end)

    # Core columns: a short one grows towards its row, clear of the columns from the other row
    ends = {}
    for part, row, (net, x, local) in [("C", rows["N"], column) for column in lower] + \
            [("C", core_row, column) for column in upper] + [("T", rows["N"], column) for column in oneshot_lower] + \
            [("T", oneshot_row, column) for column in oneshot_upper]:
        start, end = row.y(local), track_y(part, tracks[(part, net)][0])
        toward = 1 if end > start else -1
        far, near = end + toward * ENDCAP, start - toward * ENDCAP
        if abs(far - near) < 800:
            near = far - toward * 800
        rect(METAL2, x - WIRE // 2, min(near, far), x + WIRE // 2, max(near, far))
        ends.setdefault((part, net, end), []).append(x)

    # One cut where a net's columns meet
    for (_, net, y), xs in ends.items():
        xs.sort()
        for a, b in zip(xs, xs[1:]):
            if b - a < reach:
                rect(METAL2, a - WIRE // 2, y - ENDCAP, b + WIRE // 2, y + ENDCAP)
        last = None
        for x in xs:
            if last is None or x - last >= reach:
                cut(VIA2, x, y)
                last = x

    # Metal4: bridges, jogs, rail taps and capacitor drops
    for net, part, other, x in [(net, part, "P", x) for net, part, x in bridges] + jogs:
        ends = [track_y(name, index) for name in (part, other) for index in tracks[(name, net)]]
        vertical(METAL4, x, min(ends), max(ends))
        for y in ends:
            cut(VIA3, x, y)
    for part, net, x in taps:
        ends = [track_y(part, index) for index in tracks[(part, net)]]
        rail = down_to_rail(x, rail_y(part, net))
        vertical(METAL4, x, rail, max(ends, key=lambda y: abs(y - rail)))
        for y in ends:
            cut(VIA3, x, y)

    # Capacitors
    for tiles, heights in ((solos, shelves), (oneshot_solos, oneshot_shelves)):
        offset = max(0, (height - sum(heights)) // 2)
        for tile in tiles:
            tile.y = offset + sum(heights[:tile.shelf]) + TILE_MARGIN
    array.y = max(TILE_MARGIN, height - TILE_MARGIN - array.height)
    if plates:
        plates.y = height - TILE_MARGIN - plates.height
    for tile, _ in placed:
        for device, x, y, bottom in tile.units:
            w, l = mim_size(device)
            cell = pcell("cmim", w=um(w), l=um(l))
            top.insert(db.CellInstArray(cell.cell_index(), db.Trans(0, False, tile.x + x, tile.y + y)))
        if tile.island:
            island_x, island_y = tile.x + tile.island_x, tile.y + tile.island[2]
            square(METAL5, island_x, island_y, ISLAND)
            square(TOPVIA1, island_x, island_y, 420)
        for strip in tile.strips:
            rect(TOPMETAL1, tile.x + strip.left, tile.y + strip.bottom, tile.x + strip.right, tile.y + strip.top)
    for net, x, tile, y, part in drops:
        start = tile.y + y
        end = nearest(part, net, start) if part else down_to_rail(x, rail_y(None, net))
        vertical(METAL4, x, start, end)
        cut(VIA4, x, start)
        if part:
            cut(VIA3, x, end)

    # TopMetal1 from the node tile's island column over to the core's capacitors, along the top edge,
    # where it is furthest from the tracks that pass over the core
    if plates:
        centre = array.x + (array.island[0] + array.island[1]) // 2 // 10 * 10
        arm = height - TILE_MARGIN - STRIP // 2
        rect(TOPMETAL1, centre - STRIP // 2, array.y + array.island[2], centre + STRIP // 2, arm + STRIP // 2)
        rect(TOPMETAL1, centre - STRIP // 2, arm - STRIP // 2, plates.x + STRIP, arm + STRIP // 2)
        rect(TOPMETAL1, plates.x, plates.y + plates.arm - STRIP // 2, plates.x + STRIP, arm + STRIP // 2)

        # Metal5 on the supply under the arm: the arm's fringe would otherwise reach the tracks that cross the core.
        left, right = left_end, plates.x - SHIELD_MARGIN
        rect(METAL5, left, arm - STRIP // 2 - SHIELD_MARGIN, right, height - 300)
        for x in (shield_vias[0], shield_vias[1]):
            y = rows["P"].rail_y()
            down_to_rail(x, y)
            rect(METAL4, x - WIRE // 2, y - 375, x + WIRE // 2, y + 375)
            cut(VIA4, x, y)

    if missing := [port for port in ports if port not in labelled]:
        fail(f"the ports {missing} have no track to label")

    top.flatten(-1, True)
    OUTPUT.parent.mkdir(parents=True, exist_ok=True)
    options = db.SaveLayoutOptions()
    options.format, options.write_context_info = "GDS2", False
    layout.write(str(OUTPUT), options)
    box = top.dbbox()
    print(f"pixel.py: wrote {OUTPUT}, {box.width():.2f} x {box.height():.2f} um, "
          f"{len(transistors)} transistors and {len(capacitors)} capacitors")


main()
