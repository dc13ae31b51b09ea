# Draws the leaf blocks of the IREF100N core from IHP's SG13_dev PCells.
#
#   KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/draw_core.py
#
# Blocks go to build/gds/BLOCK.gds. Pass -rd blocks=trimdac to draw some of them only.

import math
import os
import re
import sys
from pathlib import Path

import pya

ROOT = Path(__file__).resolve().parent.parent
GDS_DIR = ROOT / "build" / "gds"

ACTIV = (1, 0)
POLY = (5, 0)
CONT = (6, 0)
M1 = (8, 0)
M2 = (10, 0)
M3 = (30, 0)
M3_PIN = (30, 2)
M3_TEXT = (30, 25)
M4 = (50, 0)
M5 = (67, 0)
TOP_METAL1 = (126, 0)
VIA1 = (19, 0)
VIA2 = (29, 0)
VIA3 = (49, 0)
VIA4 = (66, 0)
TOP_VIA1 = (125, 0)
MIM = (36, 0)
NWELL = (31, 0)
PSD = (14, 0)

# Every line is kept below the kit's wide-metal widths (0.3 um on Metal1, 0.39 um above),
# so the plain spacings hold everywhere.
WIRE = 0.2
TRACK_PITCH = 0.45
VIA = 0.19
DEVICE_GAP = 0.8
TAP_SPACING = 34.0


class LayoutError(Exception):
    pass


def fail(message):
    print(f"draw_core: {message}", file=sys.stderr)
    sys.exit(1)


def snap(value):
    return int(round(value * 200)) * 5


# Netlist reading

def read_subckt(path, name):
    devices = []
    ports = None
    inside = False
    for raw in path.read_text().splitlines():
        line = raw.split(";")[0].strip()
        if not line or line.startswith("*"):
            continue
        words = line.split()
        if words[0].lower() == ".subckt" and words[1] == name:
            ports = words[2:]
            inside = True
            continue
        if not inside:
            continue
        if words[0].lower() == ".ends":
            break
        if words[0][0].lower() != "x":
            raise LayoutError(f"{path.name}: {words[0]} is no kit device and cannot be drawn")
        params = dict(re.findall(r"(\w+)=(\S+)", line))
        nodes = [w for w in words[1:] if "=" not in w]
        if len(nodes) == 3:
            # two terminals and a model: a cap_cmim, top plate first
            devices.append({
                "name": words[0],
                "plus": nodes[0], "minus": nodes[1],
                "model": nodes[2],
                "w": params["w"], "l": params["l"],
                "m": int(params.get("m", "1")),
            })
            continue
        devices.append({
            "name": words[0],
            "d": nodes[0], "g": nodes[1], "s": nodes[2], "b": nodes[3],
            "model": nodes[4],
            "w": params["w"], "l": params["l"],
            "m": int(params.get("m", "1")),
            "ng": int(params.get("ng", "1")),
        })
    if ports is None:
        raise LayoutError(f"{path.name} holds no subcircuit {name}")
    return ports, devices


def microns(text):
    scale = {"u": 1.0, "n": 1e-3}
    return float(text[:-1]) * scale[text[-1]] if text[-1] in scale else float(text) * 1e6


# Drawing

class Canvas:
    def __init__(self, name):
        self.layout = pya.Layout()
        self.layout.technology_name = "sg13g2"
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(name)
        self.pcells = {}
        self.layers = {}

    def layer(self, spec):
        if spec not in self.layers:
            self.layers[spec] = self.layout.layer(*spec)
        return self.layers[spec]

    def box(self, spec, x1, y1, x2, y2):
        self.top.shapes(self.layer(spec)).insert(
            pya.Box(snap(min(x1, x2)), snap(min(y1, y2)), snap(max(x1, x2)), snap(max(y1, y2))))

    def centred(self, spec, x, y, width, height):
        self.box(spec, x - width / 2, y - height / 2, x + width / 2, y + height / 2)

    def label(self, text, x, y):
        self.centred(M3_PIN, x, y, WIRE, WIRE)
        self.top.shapes(self.layer(M3_TEXT)).insert(pya.Text(text, pya.Trans(snap(x), snap(y))))

    def pcell(self, name, params):
        key = (name, tuple(sorted(params.items())))
        if key not in self.pcells:
            cell = self.layout.create_cell(name, "SG13_dev", params)
            if cell is None:
                raise LayoutError(f"PCell {name} is missing from SG13_dev; is KLAYOUT_PATH set to the kit's klayout folder?")
            self.pcells[key] = cell
        return self.pcells[key]

    def place(self, cell, x, y):
        self.top.insert(pya.CellInstArray(cell.cell_index(), pya.Trans(snap(x), snap(y))))

    def shapes_of(self, cell, spec):
        index = self.layout.find_layer(*spec)
        if index is None:
            return []
        return [shape.bbox() for shape in cell.shapes(index).each()]

    def write(self, path):
        self.top.flatten(-1, True)
        path.parent.mkdir(parents=True, exist_ok=True)
        self.layout.write(str(path))


def via(canvas, level, x, y):
    canvas.centred({1: VIA1, 2: VIA2, 3: VIA3}[level], x, y, VIA, VIA)


def via_patch(canvas, spec, x, y):
    # narrow and tall: meets the minimum area beside neighbours at track pitch
    canvas.centred(spec, x, y, 0.21, 0.7)


class Device:
    """One kit MOS, single finger, with the positions the wiring needs (um, local)."""

    def __init__(self, canvas, model, w, l):
        width, length = microns(w), microns(l)
        kind = {"sg13_lv_pmos": "pmos", "sg13_lv_nmos": "nmos"}.get(model)
        if kind is None:
            raise LayoutError(f"no PCell for model {model}")
        if width < 0.15 or length < 0.13:
            raise LayoutError(f"{model} w={w} l={l} is below the kit's minimum size")
        if width < 0.3 and abs(width * 100 - round(width * 100)) > 1e-6:
            raise LayoutError(f"{model} w={w}: a finger under 0.3 um must be a multiple of 10 nm")
        self.kind = kind
        self.cell = canvas.pcell(kind, {"w": w, "l": l, "ng": 1})
        dbu = canvas.layout.dbu
        contacts = canvas.shapes_of(self.cell, CONT)
        if len(contacts) < 2:
            raise LayoutError(f"PCell {kind} w={w} l={l} came out without contacts; the size is not drawable")
        left = min(c.left for c in contacts)
        right = max(c.right for c in contacts)
        self.left_x = (left + 80) * dbu
        self.right_x = (right - 80) * dbu
        pads = canvas.shapes_of(self.cell, M1)
        self.pad_bottom = min(p.bottom for p in pads) * dbu
        activ = canvas.shapes_of(self.cell, ACTIV)
        self.width = max(a.right for a in activ) * dbu
        self.top = max(a.top for a in activ) * dbu
        poly = canvas.shapes_of(self.cell, POLY)
        self.gate_x = (min(p.left for p in poly) + max(p.right for p in poly)) / 2 * dbu
        self.poly_left = min(p.left for p in poly) * dbu
        self.poly_right = max(p.right for p in poly) * dbu
        self.poly_top = max(p.top for p in poly) * dbu
        self.pitch = math.ceil((self.top + 0.22) * 50) / 50


class Frame:
    """Item-local coordinates, y measured from the item's bottom, mirrored when flipped."""

    def __init__(self, canvas, x, bottom, height, flipped):
        self.canvas = canvas
        self.x = x
        self.bottom = bottom
        self.height = height
        self.flipped = flipped

    def y(self, local):
        return self.bottom + (self.height - local if self.flipped else local)

    def box(self, spec, x1, y1, x2, y2):
        self.canvas.box(spec, self.x + x1, self.y(y1), self.x + x2, self.y(y2))

    def place(self, cell, x, y):
        if self.flipped:
            self.canvas.top.insert(pya.CellInstArray(
                cell.cell_index(), pya.Trans(pya.Trans.M0, snap(self.x + x), snap(self.y(y)))))
        else:
            self.canvas.place(cell, self.x + x, self.y(y))


class Stack:
    """Copies of one device in parallel, stacked on one gate sheet.

    The terminals come out on the head edge, TERMINAL_DROP inside it: source,
    gate, drain from left to right.
    """

    TERMINAL_DROP = 0.15
    HEAD = 0.65

    def __init__(self, device, count, source, gate, drain):
        self.device = device
        self.count = count
        self.nets = (source, gate, drain)
        self.width = device.width
        self.height = (count - 1) * device.pitch + device.top + self.HEAD
        self.kind = device.kind

    def terminals(self):
        d = self.device
        return [(d.left_x, self.nets[0]), (d.gate_x, self.nets[1]), (d.right_x, self.nets[2])]

    def draw(self, frame):
        d = self.device
        for i in range(self.count):
            frame.place(d.cell, 0, i * d.pitch)
        active_top = (self.count - 1) * d.pitch + d.top
        yt = self.height - self.TERMINAL_DROP

        # source and drain bars
        for px in (d.left_x, d.right_x):
            frame.box(M1, px - 0.08, d.pad_bottom, px + 0.08, yt)
            frame.box(M1, px - 0.105, yt - 0.145, px + 0.105, yt + 0.145)
            frame.box(VIA1, px - VIA / 2, yt - VIA / 2, px + VIA / 2, yt + VIA / 2)

        # gate contact past the sheet
        gx = d.gate_x
        frame.box(POLY, gx - 0.15, active_top, gx + 0.15, self.height)
        frame.box(CONT, gx - 0.08, yt - 0.08, gx + 0.08, yt + 0.08)
        frame.box(M1, gx - 0.105, yt - 0.315, gx + 0.105, yt + 0.145)
        frame.box(VIA1, gx - VIA / 2, yt - VIA / 2, gx + VIA / 2, yt + VIA / 2)


class Tap:
    """Well or substrate tie, 1 um wide, with one terminal on the head edge.

    A tie given the row's height runs the full row, so LU.b only needs the
    horizontal distance to the next tie.
    """

    def __init__(self, canvas, kind, net, height=1.35):
        self.kind = "pmos" if kind == "ntap1" else "nmos"
        self.cell = canvas.pcell(kind, {"w": "1u", "l": f"{snap(height - 0.35) / 1000:g}u"})
        self.width = 1.0
        self.height = height
        self.net = net

    def terminals(self):
        return [(0.5, self.net)]

    def draw(self, frame):
        # the tie is symmetric, so it goes in unmirrored
        frame.canvas.place(self.cell, frame.x, frame.bottom + (0.35 if frame.flipped else 0.0))
        yt = self.height - Stack.TERMINAL_DROP
        # The PCell draws its Metal1 up to 0.18 um inside the tie's end, so a strap on a
        # tie of another length starts at the tie's middle.
        strap = 0.85 if abs(self.height - 1.35) < 1e-6 else (self.height - 0.35) / 2
        frame.box(M1, 0.395, strap, 0.605, yt + 0.145)
        frame.box(VIA1, 0.5 - VIA / 2, yt - VIA / 2, 0.5 + VIA / 2, yt + VIA / 2)


# Rows and channels

class Row:
    def __init__(self, kind):
        self.kind = kind
        self.flipped = False
        self.items = []
        self.width = 0.0

    def add(self, item):
        x = self.width + (DEVICE_GAP if self.items else 0.0)
        self.items.append((x, item))
        self.width = x + item.width

    @property
    def height(self):
        return max(item.height for _, item in self.items)

    def terminals(self, x0):
        for x, item in self.items:
            for tx, net in item.terminals():
                yield x0 + x + tx, net


def fill_rows(canvas, items, kind, max_width):
    tap_kind, tap_net = ("ntap1", "vdd") if kind == "pmos" else ("ptap1", "vss")
    rows = []
    row = None
    last_tap = 0.0
    for item in items:
        if row is None or row.width + DEVICE_GAP + item.width > max_width:
            if row is not None:
                row.add(Tap(canvas, tap_kind, tap_net))
            row = Row(kind)
            rows.append(row)
            row.add(Tap(canvas, tap_kind, tap_net))
            last_tap = 0.0
        if row.width + DEVICE_GAP + item.width - last_tap > TAP_SPACING:
            row.add(Tap(canvas, tap_kind, tap_net))
            last_tap = row.width
        row.add(item)
    if row is not None:
        row.add(Tap(canvas, tap_kind, tap_net))
    return rows


class Channel:
    """Horizontal Metal3 tracks, one net a track, packed left to right.

    Drops from below arrive on Metal2 and from above on Metal4, so the two sides
    never block each other.
    """

    MARGIN = 0.6

    def __init__(self):
        self.below = []
        self.above = []
        self.risers = []
        self.above_from = []
        self.below_edge = None
        self.tracks = {}
        self.count = 0

    def nets(self):
        return {net for _, net in self.below + self.above}

    def assign(self):
        spans = {}
        for x, net in self.below + self.above + self.risers:
            low, high = spans.get(net, (x, x))
            spans[net] = (min(low, x), max(high, x))
        ends = []
        for net, (low, high) in sorted(spans.items(), key=lambda item: item[1][0]):
            low, high = low - 0.2, max(high + 0.2, low + 0.8)
            for index, end in enumerate(ends):
                if end + 0.5 <= low:
                    ends[index] = high
                    break
            else:
                index = len(ends)
                ends.append(high)
            self.tracks[net] = (index, low, high)
        self.count = len(ends)

    @property
    def height(self):
        return 2 * self.MARGIN + max(self.count - 1, 0) * TRACK_PITCH

    def track_y(self, net):
        return self.top - self.MARGIN - self.tracks[net][0] * TRACK_PITCH

    def draw(self, canvas):
        for net, (index, low, high) in self.tracks.items():
            canvas.box(M3, low, self.track_y(net) - WIRE / 2, high, self.track_y(net) + WIRE / 2)
        for x, net in self.below:
            y = self.track_y(net)
            yt = self.below_edge
            canvas.box(M2, x - WIRE / 2, yt - 0.145, x + WIRE / 2, y + 0.145)
            via(canvas, 2, x, y)
        for x, net, y_from in self.above_from:
            y = self.track_y(net)
            canvas.box(M4, x - WIRE / 2, y - 0.145, x + WIRE / 2, y_from + 0.145)
            via(canvas, 3, x, y)


# The trim mirror

# vdd runs beside pg in every column: a unit drain next to it kicked pg at each tsel
# change, and pg (several pF on one diode) takes microseconds to come back.
ARRAY_NETS = ["pg", "vdd", "dfb", "dbase", "d0", "d1", "d2", "d3", "d4", "d5"]
ARRAY_GROUPS = {"pg": "ref", "dfb": "fb", "dbase": "base",
                "d0": "b0", "d1": "b1", "d2": "b2", "d3": "b3", "d4": "b4", "d5": "b5"}
ARRAY_COLUMNS = 5
STACK_LIMIT = 6
STACK_HEIGHT = 5.0

# High-impedance bias nets of a few nA, and the mirror gate pg: a logic edge coupled
# onto them moves vcas or the output for microseconds, so their tracks keep the
# tracks beside them empty.
QUIET_NETS = {"vr", "vl", "nb", "pg"}
BIAS_NETS = {"vdd", "vss", "pg", "vcas", "vr", "vl", "nb", "xc", "ctm"}


class TrimChannel(Channel):
    """A channel whose quiet nets get an empty track on either side."""

    def assign(self):
        spans = {}
        for x, net in self.below + self.above + self.risers:
            low, high = spans.get(net, (x, x))
            spans[net] = (min(low, x), max(high, x))
        busy = []

        def free(index, low, high):
            return index >= len(busy) or all(end + 0.5 <= low or high + 0.5 <= start for start, end in busy[index])

        for net, (low, high) in sorted(spans.items(), key=lambda item: item[1][0]):
            low, high = low - 0.2, max(high + 0.2, low + 0.8)
            offsets = (-1, 0, 1) if net in QUIET_NETS else (0,)
            index = 0
            while not all(free(index + o, low, high) for o in offsets if index + o >= 0):
                index += 1
            for o in offsets:
                if index + o < 0:
                    continue
                while len(busy) <= index + o:
                    busy.append([])
                busy[index + o].append((low, high))
            self.tracks[net] = (index, low, high)
        self.count = len(busy)


def centroid_plan(counts, columns, rows):
    """Point-symmetric placement of the unit drains on a columns x rows grid.

    Every group takes mirrored pairs about the centre, spread evenly over the
    grid. At most one group is odd and takes the centre; two more odd groups
    share one mirrored pair. What is left becomes dummies (drain on vdd).
    """
    centre = (columns // 2, rows // 2)
    total = columns * rows
    odd = sorted((net for net, count in counts.items() if count % 2), key=lambda net: counts[net])
    if total % 2 == 0 or len(odd) not in (1, 3):
        raise LayoutError(f"no common-centroid plan for {counts} on {columns}x{rows}")
    plan = {centre: odd[0]}
    pairs = {net: count // 2 for net, count in counts.items()}
    shared = odd[1:]
    spare = (total - 1) // 2 - sum(pairs.values()) - (1 if shared else 0)
    if spare < 0:
        raise LayoutError(f"{sum(counts.values())} units do not fit on {columns}x{rows}")
    pairs["vdd"] = spare
    slots = [(c, r) for r in range(rows) for c in range(columns) if (r, c) < (centre[1], centre[0])]
    if shared:
        first = slots.pop(len(slots) - 1)
        plan[first] = shared[0]
        plan[(columns - 1 - first[0], rows - 1 - first[1])] = shared[1]
    # spare places at the ends of the columns, beside the dummy rows, so that every
    # dummy stays off the units' gate sheet
    for slot in slots[:pairs.pop("vdd")]:
        plan[slot] = plan[(columns - 1 - slot[0], rows - 1 - slot[1])] = "vdd"
    slots = [slot for slot in slots if slot not in plan]
    given = {net: 0 for net in pairs}
    for index, slot in enumerate(slots):
        net = max(pairs, key=lambda n: (pairs[n] * (index + 1) / len(slots) - given[n], pairs[n]))
        given[net] += 1
        plan[slot] = net
        plan[(columns - 1 - slot[0], rows - 1 - slot[1])] = net
    for net, count in counts.items():
        cells = [p for p, n in plan.items() if n == net]
        if len(cells) != count:
            raise LayoutError(f"plan gives {net} {len(cells)} units, not {count}")
        cx = sum(p[0] for p in cells) / count - centre[0]
        cy = sum(p[1] for p in cells) / count - centre[1]
        if abs(cx) > 0.05 or abs(cy) > 0.05:
            raise LayoutError(f"centroid of {net} is off by ({cx:.2f}, {cy:.2f}) places")
    return plan


def draw_unit_array(canvas, unit, plan, columns, rows, x0, y0):
    """Units in columns, one dummy row above and below each, drains to Metal2 tracks.

    The dummies at either end of a column (the dummy rows and the spare places of the
    plan) sit on gate sheets of their own, tied to vdd, apart from the units' pg sheet.
    Returns the Metal4 drops (x, net, y) that leave the bottom edge, the width and the height.
    """
    pitch = unit.pitch
    track_x0 = unit.width + 0.6
    column_pitch = track_x0 + (len(ARRAY_NETS) - 1) * TRACK_PITCH + 0.1 + 0.9 + 1.8
    endcap = unit.poly_top - unit.top
    bottom_gap = max(2 * endcap + 0.25 - (pitch - unit.top), 0.0)
    top_gap = max(endcap + 0.65 + 0.25 - (pitch - unit.top), 0.0)
    top_row = y0 + (rows + 1) * pitch + bottom_gap + top_gap
    height = top_row + unit.top + 0.8 - y0
    drops = []
    bottom = y0 - 1.2
    tie_bottom = y0 - 0.9
    for c in range(columns + 1):
        # well tie left of every column, and one after the last
        tx = x0 + c * column_pitch - 1.8
        canvas.place(canvas.pcell("ntap1", {"w": "1u", "l": f"{snap(height + 0.9) / 1000:g}u"}), tx, tie_bottom)
        canvas.box(M1, tx + 0.395, bottom - 0.145, tx + 0.605, y0 + 0.5)
        via(canvas, 1, tx + 0.5, bottom)
        via_patch(canvas, M2, tx + 0.5, bottom)
        via(canvas, 2, tx + 0.5, bottom)
        via_patch(canvas, M3, tx + 0.5, bottom)
        via(canvas, 3, tx + 0.5, bottom)
        drops.append((tx + 0.5, "vdd", bottom))
        if c == columns:
            break

        cx = x0 + c * column_pitch
        low = 1 + (plan[(c, 0)] == "vdd")
        high = rows + 1 - (plan[(c, rows - 1)] == "vdd")
        ys = []
        for r in range(rows + 2):
            y = y0 + r * pitch + (bottom_gap if r >= low else 0.0) + (top_gap if r >= high else 0.0)
            ys.append(y)
            canvas.place(unit.cell, cx, y)
            net = "vdd" if r in (0, rows + 1) else plan[(c, r - 1)]
            yc = y + unit.top / 2

            # source to the well tie
            canvas.box(M1, tx + 0.9, yc - 0.11, cx + unit.left_x + 0.08, yc + 0.11)

            # drain to its track
            track = cx + track_x0 + ARRAY_NETS.index(net) * TRACK_PITCH
            canvas.box(M1, cx + unit.right_x - 0.08, yc - 0.11, track + 0.145, yc + 0.11)
            via(canvas, 1, track, yc)

        # one p+ implant across the narrow gap below the units (pSD.b)
        implant = canvas.shapes_of(unit.cell, PSD)
        left = min(box.left for box in implant) * canvas.layout.dbu
        right = max(box.right for box in implant) * canvas.layout.dbu
        canvas.box(PSD, cx + left, ys[low - 1] + unit.top / 2, cx + right, ys[low] + unit.top / 2)

        # units' gate sheet contact above the last unit, to the pg track
        last_unit = ys[high - 1] + unit.top
        gy = last_unit + 0.5
        gx = cx + unit.poly_right - 0.4
        canvas.box(POLY, gx - 0.15, last_unit, gx + 0.15, gy + 0.15)
        canvas.centred(CONT, gx, gy, 0.16, 0.16)
        pg_track = cx + track_x0
        canvas.box(M1, gx - 0.13, gy - 0.11, pg_track + 0.145, gy + 0.11)
        via(canvas, 1, pg_track, gy)

        # dummy sheets above and below, to the well tie
        dx = cx + unit.poly_left + 0.4
        for edge, contact in ((top_row + unit.top, top_row + unit.top + 0.5), (y0, y0 - 0.5)):
            canvas.box(POLY, dx - 0.15, edge, dx + 0.15, contact + (0.15 if contact > edge else -0.15))
            canvas.centred(CONT, dx, contact, 0.16, 0.16)
            canvas.box(M1, tx + 0.9, contact - 0.11, dx + 0.13, contact + 0.11)

        for index, net in enumerate(ARRAY_NETS):
            x = cx + track_x0 + index * TRACK_PITCH
            top = gy + 0.145 if net == "pg" else top_row + unit.top / 2 + 0.145
            canvas.box(M2, x - WIRE / 2, bottom - 0.35, x + WIRE / 2, top)
            via(canvas, 2, x, bottom)
            via_patch(canvas, M3, x, bottom)
            via(canvas, 3, x, bottom)
            drops.append((x, net, bottom))

    canvas.box(NWELL, x0 - 2.4, tie_bottom - 0.6, x0 + columns * column_pitch - 0.2, y0 + height + 0.6)
    width = columns * column_pitch - 0.8 + 1.8
    return drops, width, height


def free_x(x, taken):
    for step in range(10000):
        for candidate in (x + step * 0.05, x - step * 0.05):
            if all(abs(candidate - other) >= TRACK_PITCH for other in taken):
                return snap(candidate) / 1000
    raise LayoutError("no free place for a riser")


def assign_risers(channels):
    """Metal4 risers near the middle of the pins of each net found in several channels."""
    taken = [x for ch in channels for x, _ in ch.above]
    risers = {}
    for net in sorted({n for ch in channels for n in ch.nets()}):
        used = [i for i, ch in enumerate(channels) if net in ch.nets()]
        if len(used) < 2:
            continue
        xs = sorted(x for i in used for x, n in channels[i].below + channels[i].above if n == net)
        x = free_x(xs[len(xs) // 2], taken)
        taken.append(x)
        risers[net] = (x, used)
        for i in used:
            channels[i].risers.append((x, net))
    for channel in channels:
        channel.assign()
    return risers


def draw_trimdac():
    canvas = Canvas("trimdac")
    ports, devices = read_subckt(ROOT / "netlist" / "trimdac.spice", "trimdac")

    # output mirror units on the array, the rest in rows below
    units = [d for d in devices
             if d["model"] == "sg13_lv_pmos" and d["w"] == "0.5u" and d["l"] == "20u"
             and d["g"] == "pg" and d["s"] == "vdd" and d["d"] in ARRAY_GROUPS and d["m"] == 1]
    dummies = [d for d in devices
               if d["model"] == "sg13_lv_pmos" and d["w"] == "0.5u" and d["l"] == "20u"
               and d["g"] == "vdd" and d["s"] == "vdd" and d["d"] == "vdd" and d["m"] == 1]
    others = [d for d in devices if d not in units and d not in dummies]
    counts = {}
    for d in units:
        counts[d["d"]] = counts.get(d["d"], 0) + 1
    if set(counts) != set(ARRAY_GROUPS):
        raise LayoutError(f"unit groups {sorted(counts)} differ from {sorted(ARRAY_GROUPS)}")
    total = sum(counts.values())
    rows = math.ceil(total / ARRAY_COLUMNS)
    rows += 1 - rows % 2
    plan = centroid_plan(counts, ARRAY_COLUMNS, rows)
    drawn_dummies = ARRAY_COLUMNS * (rows + 2) - total
    if len(dummies) != drawn_dummies:
        raise LayoutError(f"the array holds {drawn_dummies} dummies, the schematic {len(dummies)}")
    unit = Device(canvas, "sg13_lv_pmos", "0.5u", "20u")

    # periphery items in netlist order, parallel copies merged into stacks
    merged = []
    for d in others:
        for item in merged:
            if all(item[k] == d[k] for k in ("model", "w", "l", "d", "g", "s", "b")):
                item["m"] += d["m"]
                break
        else:
            merged.append(dict(d))
    items = {"pmos": [], "nmos": [], "bias pmos": [], "bias nmos": []}
    for d in merged:
        if (d["model"] == "sg13_lv_pmos") != (d["b"] == "vdd") or (d["model"] == "sg13_lv_nmos") != (d["b"] == "vss"):
            raise LayoutError(f"{d['name']}: bulk {d['b']} is not the well or substrate of this block")
        device = Device(canvas, d["model"], d["w"], d["l"])
        # Copies of a 0.15u device on one gate sheet do not extract as parallel
        # devices (LVS), so narrow ones go one to a stack. Wide ones stack no higher
        # than STACK_HEIGHT: four 2u fol fingers in one stack made the bias row 9.4 um.
        limit = 1
        if microns(d["w"]) >= 0.3:
            while limit < STACK_LIMIT and limit * device.pitch + device.top + Stack.HEAD <= STACK_HEIGHT:
                limit += 1
        stacks = math.ceil(d["m"] / limit)
        for k in range(stacks):
            count = d["m"] // stacks + (1 if k < d["m"] % stacks else 0)
            group = f"bias {device.kind}" if {d["d"], d["g"], d["s"]} <= BIAS_NETS else device.kind
            items[group].append(Stack(device, count, d["s"], d["g"], d["d"]))

    # unit array on top
    drops, array_width, array_height = draw_unit_array(canvas, unit, plan, ARRAY_COLUMNS, rows, 0.0, 0.0)
    row_width = array_width - 2.5
    device_rows = fill_rows(canvas, items["pmos"], "pmos", row_width) + fill_rows(canvas, items["nmos"], "nmos", row_width)

    # The cascode bias gets the last two rows, which face a channel of their own: an odd
    # count of rows above puts its pMOS row on the flipped side.
    if len(device_rows) % 2 == 0:
        device_rows = fill_rows(canvas, items["pmos"], "pmos", row_width) + fill_rows(
            canvas, items["nmos"], "nmos", row_width / 2)
    if len(device_rows) % 2 == 0:
        raise LayoutError("no odd row count above the cascode bias")
    device_rows += fill_rows(canvas, items["bias pmos"], "pmos", row_width)
    device_rows += fill_rows(canvas, items["bias nmos"], "nmos", row_width)
    if len(device_rows) % 2 == 0:
        raise LayoutError("the cascode bias takes more than one row of each kind")

    # Rows face their channel: the first row and every even one look up, the odd ones
    # are flipped and look down, so two rows share each channel below the first.
    # Drops from below run on Metal2, from above on Metal4.
    x0 = -1.8
    channels = [TrimChannel() for _ in range(len(device_rows) // 2 + 1)]
    channels[0].above = [(x, net) for x, net, _ in drops]
    for index, row in enumerate(device_rows):
        row.flipped = index % 2 == 1
        channel = channels[(index + 1) // 2]
        if row.flipped:
            channel.above += list(row.terminals(x0))
        else:
            channel.below += list(row.terminals(x0))

    # nets in several channels climb on Metal4 risers near the middle of their pins,
    # clear of every other Metal4 line
    risers = assign_risers(channels)

    # stack downwards from the array
    channels[0].above_from = drops
    y = -1.2 - 0.5
    channels[0].top = y
    y -= channels[0].height
    for index, row in enumerate(device_rows):
        channel = channels[(index + 1) // 2]
        if row.flipped:
            bottom = y - row.height
            channel.top = bottom
            y = bottom - channel.height
        else:
            bottom = y - row.height
            # well ties carry nBuLay past their ends (NBL.b), as in draw_rows
            below = device_rows[index + 1].kind if index + 1 < len(device_rows) else None
            y = bottom - (2.2 if row.kind == below == "pmos" else 1.2)
        edge = bottom + (Stack.TERMINAL_DROP if row.flipped else row.height - Stack.TERMINAL_DROP)
        for x, item in row.items:
            item.draw(Frame(canvas, x0 + x, bottom + (0.0 if row.flipped else row.height - item.height),
                            item.height, row.flipped))
            for tx, net in item.terminals():
                if row.flipped:
                    xx = x0 + x + tx
                    via_patch(canvas, M2, xx, edge)
                    via(canvas, 2, xx, edge)
                    via_patch(canvas, M3, xx, edge)
                    via(canvas, 3, xx, edge)
                    channel.above_from.append((xx, net, edge))
        if not row.flipped:
            channel.below_edge = edge
        if row.kind == "pmos":
            canvas.box(NWELL, x0 - 0.6, bottom - 0.6, x0 + row.width + 0.6, bottom + row.height + 0.6)
    for channel in channels:
        channel.draw(canvas)

    for net, (x, used) in risers.items():
        ys = [channels[i].track_y(net) for i in used]
        canvas.box(M4, x - WIRE / 2, min(ys) - 0.145, x + WIRE / 2, max(ys) + 0.145)
        for yy in ys:
            via(canvas, 3, x, yy)

    # port labels on the first track of each port
    for port in ports:
        for channel in channels:
            if port in channel.tracks:
                _, low, _ = channel.tracks[port]
                canvas.label(port, low + 0.2, channel.track_y(port))
                break
        else:
            raise LayoutError(f"port {port} has no track to be labelled on")

    for index, row in enumerate(device_rows):
        print(f"  row {row.kind} {row.width:.1f} x {row.height:.1f} um, {len(row.items)} items")
    print("  channels " + ", ".join(f"{channel.count} tracks" for channel in channels))
    bbox = canvas.top.bbox()
    area = bbox.width() * bbox.height() * 1e-12
    print(f"trimdac: {len(units)} units on {ARRAY_COLUMNS}x{rows} + dummy rows, "
          f"{len(device_rows)} device rows, {bbox.width() / 1000:.1f} x {bbox.height() / 1000:.1f} um, {area:.5f} mm2")
    canvas.write(GDS_DIR / "trimdac.gds")


# Blocks drawn as device rows only

def series_items(canvas, devices, names):
    """One stack item per series element, its fingers stacked on one gate sheet."""
    items = []
    for name in names:
        d = devices[name]
        fingers = d["ng"] * d["m"]
        width = microns(d["w"]) / d["ng"]
        if (d["model"] == "sg13_lv_pmos") != (d["b"] == "vdd") or (d["model"] == "sg13_lv_nmos") != (d["b"] == "vss"):
            raise LayoutError(f"{name}: bulk {d['b']} is not the well or substrate of this block")
        device = Device(canvas, d["model"], f"{width:g}u", d["l"])
        items.append(Stack(device, fingers, d["s"], d["g"], d["d"]))
    return items


def split_rows(canvas, kind, items, max_width):
    """Items in order over rows of at most max_width, with ties where a row needs them."""
    sequences = []
    sequence, width, span = None, 0.0, 0.0
    for item in items:
        if sequence is None or width + DEVICE_GAP + item.width + DEVICE_GAP + 1.0 > max_width:
            if sequence is not None:
                sequence.append("tap")
            sequence = ["tap"]
            sequences.append(sequence)
            width, span = 1.0, 1.0
        if width + DEVICE_GAP + item.width - span > TAP_SPACING:
            sequence.append("tap")
            width += DEVICE_GAP + 1.0
            span = width
        sequence.append(item)
        width += DEVICE_GAP + item.width
    sequence.append("tap")
    return [build_row(canvas, kind, sequence) for sequence in sequences]


def build_row(canvas, kind, sequence):
    """A row from items and "tap" marks; the ties get the full row height."""
    tap_kind, tap_net = ("ntap1", "vdd") if kind == "pmos" else ("ptap1", "vss")
    height = max(item.height for item in sequence if item != "tap")
    row = Row(kind)
    span = 0.0
    for item in sequence:
        if item == "tap":
            row.add(Tap(canvas, tap_kind, tap_net, height))
            span = row.width
            continue
        if row.width + DEVICE_GAP + item.width - span > TAP_SPACING:
            raise LayoutError(f"{kind} row: {row.width - span:.1f} um without a tie")
        row.add(item)
    if sequence[0] != "tap" or sequence[-1] != "tap":
        raise LayoutError(f"{kind} row must begin and end with a tie")
    return row


def draw_rows(canvas, device_rows, ports):
    """Rows in pairs about shared channels: even rows look down, odd rows look up.

    Nets in several channels climb on Metal4 risers. Returns the channels.
    """
    x0 = 0.0
    channels = [Channel() for _ in range((len(device_rows) + 1) // 2)]
    for index, row in enumerate(device_rows):
        row.flipped = index % 2 == 0
        channel = channels[index // 2]
        if row.flipped:
            channel.above += list(row.terminals(x0))
        else:
            channel.below += list(row.terminals(x0))

    risers = assign_risers(channels)

    # from the top down
    y = 0.0
    wells = []
    if [row.kind for row in device_rows] != sorted(row.kind for row in device_rows)[::-1]:
        raise LayoutError("pMOS rows must come first, so that one n-well holds them")
    for index, row in enumerate(device_rows):
        channel = channels[index // 2]
        bottom = y - row.height
        if row.flipped:
            channel.top = bottom
            y = bottom - channel.height
        else:
            # The well ties carry nBuLay 0.24 um past their ends, so two pMOS rows back
            # to back stand 2.2 um apart for NBL.b.
            below = device_rows[index + 1].kind if index + 1 < len(device_rows) else None
            y = bottom - (2.2 if row.kind == below == "pmos" else 1.2)
        edge = bottom + (Stack.TERMINAL_DROP if row.flipped else row.height - Stack.TERMINAL_DROP)
        for x, item in row.items:
            item.draw(Frame(canvas, x0 + x, bottom + (0.0 if row.flipped else row.height - item.height),
                            item.height, row.flipped))
            if row.flipped:
                for tx, net in item.terminals():
                    xx = x0 + x + tx
                    via_patch(canvas, M2, xx, edge)
                    via(canvas, 2, xx, edge)
                    via_patch(canvas, M3, xx, edge)
                    via(canvas, 3, xx, edge)
                    channel.above_from.append((xx, net, edge))
        if not row.flipped:
            channel.below_edge = edge
        if row.kind == "pmos":
            wells.append((bottom, bottom + row.height, row.width))

    # one n-well over all pMOS rows and the channels between them
    if wells:
        canvas.box(NWELL, x0 - 0.6, min(w[0] for w in wells) - 0.6,
                   x0 + max(w[2] for w in wells) + 0.6, max(w[1] for w in wells) + 0.6)
    for channel in channels:
        if channel.below_edge is None:
            channel.below_edge = channel.top - channel.height
        channel.draw(canvas)

    for net, (x, used) in risers.items():
        ys = [channels[i].track_y(net) for i in used]
        canvas.box(M4, x - WIRE / 2, min(ys) - 0.145, x + WIRE / 2, max(ys) + 0.145)
        for yy in ys:
            via(canvas, 3, x, yy)

    stubs = 0
    for port in ports:
        for channel in channels:
            if port in channel.tracks:
                _, low, _ = channel.tracks[port]
                canvas.label(port, low + 0.2, channel.track_y(port))
                break
        else:
            # a port that no device uses (stcell's vdd) still gets its pin, on a stub
            # left of the first channel
            y = channels[0].top - Channel.MARGIN - stubs * TRACK_PITCH
            canvas.box(M3, x0 - 2.0, y - WIRE / 2, x0 - 1.0, y + WIRE / 2)
            canvas.label(port, x0 - 1.5, y)
            stubs += 1
    return channels


def report(canvas, name, device_rows, channels):
    for row in device_rows:
        print(f"  row {row.kind} {row.width:.1f} x {row.height:.1f} um, {len(row.items)} items")
    print("  channels " + ", ".join(f"{channel.count} tracks" for channel in channels))
    bbox = canvas.top.bbox()
    area = bbox.width() * bbox.height() * 1e-12
    print(f"{name}: {bbox.width() / 1000:.1f} x {bbox.height() / 1000:.1f} um, {area:.5f} mm2")


def by_name(devices):
    return {d["name"][1:]: d for d in devices}


# The subthreshold cell

def mirror_sequence(m6, m7, dummies):
    """M6 and M7 of stcell in one row, mirror-symmetric about its middle.

    Both halves hold two M6 and eleven M7 elements, so the two devices share
    their centroid; a dummy closes each end.
    """
    if len(m6) != 4 or len(m7) != 22 or len(dummies) != 2:
        raise LayoutError(f"stcell mirror plan wants 4 M6, 22 M7 and 2 dummies, not {len(m6)}, {len(m7)}, {len(dummies)}")
    pattern = "D7777 6777 T 7777 66 7777 T 777 6 7777D"
    sources = {"7": iter(m7), "6": iter(m6), "D": iter(dummies)}
    sequence = ["tap"]
    for mark in pattern.replace(" ", ""):
        sequence.append("tap" if mark == "T" else next(sources[mark]))
    sequence.append("tap")
    return sequence


def reversed_stack(item):
    """The same stack with its drain on the left, for a row run against series order."""
    source, gate, drain = item.nets
    return Stack(item.device, item.count, drain, gate, source)


class Mim:
    """A kit cmim whose plates land on the Metal4 drops of a flipped row.

    The bottom plate (Metal5) takes a Via4 on every drop of its net under it. The
    top plate leaves on a TopMetal1 tab to a TopVia1 and a Metal5 island, which sit
    on the drop of the top plate's net beside the bottom plate.
    """

    # TopVia1 and its Metal5 enclosure (TV1.c), the island's space to the bottom plate
    # (wide Metal5, Mn.f), TopMetal1's minimum width (TM1.a)
    ISLAND = 0.62
    SPACE = 0.6
    TAB = 1.64
    MARGIN = 0.3

    def __init__(self, canvas, w, l):
        width, length = microns(w), microns(l)
        # MIM.a, MIM.g
        if min(width, length) < 1.14 or not 1.3 <= width * length <= 5625.0:
            raise LayoutError(f"cap_cmim w={w} l={l} is no drawable MIM (sides of 1.14 um or more, 1.3 to 5625 um2)")
        self.cell = canvas.pcell("cmim", {"w": w, "l": l})
        dbu = canvas.layout.dbu
        boxes = {}
        for spec in (MIM, M5, TOP_METAL1):
            shapes = canvas.shapes_of(self.cell, spec)
            if not shapes:
                raise LayoutError(f"PCell cmim w={w} l={l} came out without layer {spec[0]}/{spec[1]}")
            box = pya.Box()
            for shape in shapes:
                box += shape
            boxes[spec] = (box.left * dbu, box.bottom * dbu, box.right * dbu, box.top * dbu)
        self.plate = boxes[M5]
        self.top_plate = boxes[TOP_METAL1]
        if min(self.top_plate[2] - self.top_plate[0], self.top_plate[3] - self.top_plate[1]) < self.TAB:
            raise LayoutError(f"cap_cmim w={w} l={l}: the top plate is narrower than TopMetal1 may be")

    def draw(self, canvas, channel, plus, minus, bottom):
        """Places the MIM right of the one drop of plus, its bottom plate's lower edge at bottom."""
        tops = [(x, edge) for x, net, edge in channel.above_from if net == plus]
        if len(tops) != 1:
            raise LayoutError(f"the MIM lands on one drop of {plus}, and the channel has {len(tops)}")
        fx, edge = tops[0]
        fy = (edge + channel.track_y(plus)) / 2
        x = fx + self.ISLAND / 2 + self.SPACE - self.plate[0]
        y = bottom - self.plate[1]
        canvas.place(self.cell, x, y)
        left, low, right, high = (x + self.plate[0], y + self.plate[1], x + self.plate[2], y + self.plate[3])

        # bottom plate, halfway down each drop under it
        landed = 0
        for dx, net, drop_edge in channel.above_from:
            dy = (drop_edge + channel.track_y(net)) / 2
            if net == minus and left + self.MARGIN <= dx <= right - self.MARGIN and low + self.MARGIN <= dy <= high - self.MARGIN:
                canvas.centred(VIA4, dx, dy, VIA, VIA)
                landed += 1
        if not landed:
            raise LayoutError(f"no drop of {minus} lies under the MIM's bottom plate")

        # top plate, out on a tab to the island
        tab_low, tab_high = fy - self.TAB / 2, fy + self.TAB / 2
        if tab_low < y + self.top_plate[1] or tab_high > y + self.top_plate[3]:
            raise LayoutError(f"the drop of {plus} is not level with the MIM's top plate")
        canvas.box(TOP_METAL1, fx - self.TAB / 2, tab_low, x + self.top_plate[0] + self.TAB, tab_high)
        canvas.centred(TOP_VIA1, fx, fy, 0.42, 0.42)
        canvas.centred(M5, fx, fy, self.ISLAND, self.ISLAND)
        canvas.centred(VIA4, fx, fy, VIA, VIA)


def draw_stcell():
    canvas = Canvas("stcell")
    ports, devices = read_subckt(ROOT / "netlist" / "stcell.spice", "stcell")
    mims = [d for d in devices if d["model"] == "cap_cmim"]
    named = by_name([d for d in devices if d not in mims])
    m5 = series_items(canvas, named, [n for n in named if n.startswith("m5_")])
    m6 = series_items(canvas, named, [n for n in named if n.startswith("m6_")])
    m7 = series_items(canvas, named, [n for n in named if n.startswith("m7_")])
    dummies = series_items(canvas, named, [n for n in named if n.startswith("md7_")])
    cascode = series_items(canvas, named, ["m5c"])
    follower = series_items(canvas, named, ["mf"])
    sink = series_items(canvas, named, [n for n in named if n.startswith("ms_")])
    if len(mims) != 1 or mims[0]["m"] != 1:
        raise LayoutError(f"stcell plan draws one MIM, and the netlist has {sum(d['m'] for d in mims)}")
    capacitor = Mim(canvas, mims[0]["w"], mims[0]["l"])
    drawn = len(m5) + len(m6) + len(m7) + len(dummies) + len(cascode) + len(follower) + len(sink) + 1
    if drawn != len(devices):
        raise LayoutError(f"stcell holds {len(devices)} devices, the plan draws {drawn}")

    mirror = build_row(canvas, "nmos", mirror_sequence(m6, m7, dummies))
    output = build_row(canvas, "nmos", ["tap", cascode[0], m5[0], "tap", m5[1], m5[2], "tap"])

    # Level shift in series order from the follower down to vss: left to right along
    # the upper row with drains on the left, then back along the lower row, so that
    # both rows end on the same inner net at the right.
    chain = follower + sink
    half = sum(item.width + DEVICE_GAP for item in chain) / 2
    split, run = 0, 0.0
    while run + chain[split].width / 2 < half:
        run += chain[split].width + DEVICE_GAP
        split += 1
    upper = split_rows(canvas, "nmos", [reversed_stack(item) for item in chain[:split]], mirror.width)
    lower = split_rows(canvas, "nmos", chain[split:][::-1], mirror.width)
    if len(upper) != 1 or len(lower) != 1:
        raise LayoutError("the level shift does not fit in two rows of the mirror's width")
    ends = []
    for row in upper + lower:
        stacks = [item for _, item in row.items if isinstance(item, Stack)]
        for left, right in zip(stacks, stacks[1:]):
            if left.nets[2] != right.nets[0]:
                raise LayoutError(f"level shift: {left.nets[2]} and {right.nets[0]} meet between neighbours")
        ends.append(stacks[-1].nets[2])
    if ends[0] != ends[1]:
        raise LayoutError(f"level shift rows end on {ends[0]} and {ends[1]}")

    device_rows = [mirror, output] + upper + lower
    channels = draw_rows(canvas, device_rows, ports)

    # MIM over the level shift, beside the follower's gate drop
    bottom = canvas.top.bbox().bottom * canvas.layout.dbu
    capacitor.draw(canvas, channels[1], mims[0]["plus"], mims[0]["minus"], bottom)
    report(canvas, "stcell", device_rows, channels)
    canvas.write(GDS_DIR / "stcell.gds")


# The beta-multiplier

BMUL_WIDTH = 120.0


def draw_bmul():
    canvas = Canvas("bmul")
    ports, devices = read_subckt(ROOT / "netlist" / "bmul.spice", "bmul")
    named = by_name(devices)
    used = set()

    def take(names):
        for name in names:
            if name not in named:
                raise LayoutError(f"bmul has no device {name}")
            if name in used:
                raise LayoutError(f"{name} is placed twice")
            used.add(name)
        return series_items(canvas, named, names)

    def series(prefix):
        return sorted((n for n in named if re.fullmatch(prefix + r"_\d+", n)), key=lambda n: int(n.split("_")[-1]))

    # pMOS mirror: the three branches in ABC CBA order, cascodes in the middle
    mirror = []
    for k in range(4):
        order = ["mp1", "mp2", "mp4"] if k % 2 == 0 else ["mp4", "mp2", "mp1"]
        mirror += take([f"{branch}_{k + 1}" for branch in order])
        if k == 1:
            mirror += take(["mp1c", "mp2c", "mp4c"])

    # M1 and M2: M2's twelve copies in three stacks of four for each series element,
    # M1 at the same two places of every row (A A M1 A A M1 A A)
    m1 = take(series("m1"))
    m2 = []
    for name in series("m2"):
        if named[name]["m"] % 3:
            raise LayoutError(f"{name}: m={named[name]['m']} does not split into three stacks")
        used.add(name)
        third = series_items(canvas, {name: dict(named[name], m=named[name]["m"] // 3)}, [name])[0]
        m2 += [third, third, third]
    pair_rows = []
    for half in range(2):
        a = m2[half * 6:(half + 1) * 6]
        pair_rows.append([a[0], a[1], m1[half * 2], a[2], a[3], m1[half * 2 + 1], a[4], a[5]])
    pair_rows[-1] += take(["m2c"])

    # M3 and M4 in one unit geometry, each M3 unit between two units of each M4 string (aa3bb),
    # in series order so that neighbours share their inner nets
    m3 = iter(take(series("m3")))
    m4 = {"a": iter(take(series("m4a"))), "b": iter(take(series("m4b")))}
    resistor = [next(m3) if mark == "3" else next(m4[mark]) for mark in "aa3bb" * 12]
    cascode_bias = take(["mcf", "mcd_1", "mcd_2"])

    if used != set(named):
        raise LayoutError(f"bmul devices without a place: {sorted(set(named) - used)}")

    device_rows = split_rows(canvas, "pmos", mirror, BMUL_WIDTH)
    for items in pair_rows:
        device_rows += split_rows(canvas, "nmos", items, BMUL_WIDTH)
    device_rows += split_rows(canvas, "nmos", resistor, BMUL_WIDTH)
    device_rows += split_rows(canvas, "nmos", cascode_bias, BMUL_WIDTH)
    channels = draw_rows(canvas, device_rows, ports)
    report(canvas, "bmul", device_rows, channels)
    canvas.write(GDS_DIR / "bmul.gds")


BLOCKS = {"trimdac": draw_trimdac, "stcell": draw_stcell, "bmul": draw_bmul}


def main():
    wanted = globals().get("blocks") or os.environ.get("BLOCKS") or ",".join(BLOCKS)
    for name in wanted.split(","):
        if name not in BLOCKS:
            fail(f"no drawing for block {name}; drawn blocks: {', '.join(BLOCKS)}")
        try:
            BLOCKS[name]()
        except LayoutError as error:
            fail(f"{name}: {error}")


main()
