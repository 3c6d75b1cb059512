# ---------------------------------------------------------------------------
# draw_core.py  layouts of redsa and ctx_select from their netlists
# ---------------------------------------------------------------------------

import contextlib
import os
import sys
from collections import defaultdict
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
KIT_PYTHON = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout/python"
sys.path[:0] = [str(KIT_PYTHON), str(KIT_PYTHON / "pycell4klayout-api/source/python")]

import klayout.db as db  # noqa: E402


@contextlib.contextmanager
def quiet():
    """Hide the kit library's warning about psutil, which KLayout's logger
    writes to file descriptor 1 on every PCell."""
    sys.stdout.flush()
    saved = os.dup(1)
    with open(os.devnull, "w") as null:
        os.dup2(null.fileno(), 1)
        try:
            yield
        finally:
            os.dup2(saved, 1)
            os.close(saved)


with quiet():
    import sg13g2_pycell_lib  # noqa: E402,F401

# ---------------------------------------------------------------------------
# Layers and rules (nm)
# ---------------------------------------------------------------------------

ACTIV   = (1, 0)
GATPOLY = (5, 0)
CONT    = (6, 0)
PSD     = (14, 0)
NWELL   = (31, 0)
METAL   = {1: 8, 2: 10, 3: 30}
VIA     = {1: (19, 0), 2: (29, 0)}
PIN     = 2
TEXT    = 25

PITCH      = 410   # Metal2 track pitch
HALF_M1    = 80    # half a Metal1 stub
HALF_PAD   = 105   # Metal1 or Metal3 pad around a via, across the stub
END_PAD    = 145   # pad end beyond the via centre (half cut and endcap)
HALF_CUT   = 95
HALF_M2    = 100
MIN_M2     = 800   # shortest Metal2 piece (M2.d)
MIN_M3     = 740   # shortest Metal3 piece (M3.d)
RAIL       = 440
RAIL_GAP   = 250   # a rail is wide metal (M1.e)
PMOS_GAP   = 300   # PMOS top to the VDD rail, for the ntap's spacing to pSD
NMOS_GAP   = 480   # NMOS edge to a ptap's pSD: gate endcap and pSD.j
GATE_NEAR  = 180   # contact on GatPoly from the Activ edge
GATE_FAR   = 340
GATE_POLY  = (110, 410)
SIDE_GATE  = 260   # contact centre beyond the Activ edge
SIDE_CLEAR = 180   # a side contact's poly to the next device's gate poly
GATE_PAD   = 350   # Metal1 over a gate contact, long enough for M1.d on its own
GATE_TRACK = 340   # Activ edge to a track whose via pads may sit over contact columns
TWIST      = 500   # Metal3 steps where a twisted pair crosses

# ---------------------------------------------------------------------------
# Netlist
# ---------------------------------------------------------------------------

SCALE = {"u": 1e3, "n": 1.0, "m": 1e6}


@dataclass
class Device:
    name: str
    drain: str
    gate: str
    source: str
    body: str
    model: str
    w: int
    l: int
    ng: int


def to_nm(text):
    number, unit = (text[:-1], text[-1].lower()) if text[-1].isalpha() else (text, "")
    if unit and unit not in SCALE:
        raise SystemExit(f"size {text}: unit {unit} not understood")
    return round(float(number) * (SCALE[unit] if unit else 1e9))


def read_netlist(path):
    lines = []
    for line in Path(path).read_text().splitlines():
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+"):
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    found, devices = False, {}
    for line in lines:
        words = line.split()
        head = words[0].lower()
        if head == ".subckt":
            found = True
        elif head.startswith("x") and len(words) >= 6:
            params = dict(word.split("=", 1) for word in words[6:])
            missing = {"w", "l"} - params.keys()
            if missing or words[5] not in ("sg13_lv_nmos", "sg13_lv_pmos"):
                raise SystemExit(f"{path}: cannot draw {line.strip()}")
            devices[words[0][1:].upper()] = Device(
                words[0][1:].upper(), *words[1:6],
                to_nm(params["w"]), to_nm(params["l"]), int(params.get("ng", "1")))
        elif head != ".ends":
            raise SystemExit(f"{path}: line not understood: {line.strip()}")
    if not found or not devices:
        raise SystemExit(f"{path}: no subcircuit found")
    return devices


# ---------------------------------------------------------------------------
# Drawing sheet
# ---------------------------------------------------------------------------

@dataclass
class Terminal:
    net: str
    x: int
    y: int
    up: bool
    channel: str
    half: int = HALF_M1


@dataclass
class Placed:
    """Activ edges in real coordinates, contact columns in template ones,
    and the y span of each column's Metal1."""
    left: int
    right: int
    columns: list
    ends: list


class Sheet:
    """One top cell. Devices are placed in template coordinates, which the
    mirror flag reflects about x = 0; wiring is drawn in real coordinates."""

    def __init__(self, layout, name):
        self.layout = layout
        self.cell = layout.create_cell(name)
        self.mirror = False
        self.terminals = []
        self.channels = {}
        self.rails = {}
        self.partners = {}
        self.pmos = defaultdict(list)
        self.gaps = {}
        self.rail_y = {}
        self.reach = defaultdict(list)
        self.placed = {}
        self.cache = {}

    def x(self, x):
        return -x if self.mirror else x

    def box(self, layer, x1, y1, x2, y2, real=False):
        if not real:
            x1, x2 = self.x(x1), self.x(x2)
        box = db.Box(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))
        self.cell.shapes(self.layout.layer(*layer)).insert(box)

    def metal(self, level, *corners, real=True):
        self.box((METAL[level], 0), *corners, real=real)

    def label(self, net, level, x, y):
        self.box((METAL[level], PIN), x - 90, y - 90, x + 90, y + 90, real=True)
        self.cell.shapes(self.layout.layer(METAL[level], TEXT)).insert(db.Text(net, db.Trans(x, y)))

    # -----------------------------------------------------------------------
    # Devices
    # -----------------------------------------------------------------------

    def pcell(self, device):
        kind = "pmos" if device.model.endswith("pmos") else "nmos"
        key = (kind, device.w, device.l, device.ng)
        if key not in self.cache:
            params = {"w": f"{device.w / 1000:g}u", "l": f"{device.l / 1000:g}u", "ng": str(device.ng)}
            with quiet():
                cell = self.layout.create_cell(kind, "SG13_dev", params)
            if cell is None:
                raise SystemExit(f"the kit drew no {kind} for {device.name}")
            shapes = {layer: db.Region(cell.begin_shapes_rec(self.layout.layer(*layer)))
                      for layer in (ACTIV, GATPOLY, (METAL[1], 0))}
            activ = shapes[ACTIV].bbox()
            columns = sorted((poly.bbox().center().x, poly.bbox().bottom, poly.bbox().top)
                             for poly in shapes[(METAL[1], 0)].merged().each())
            fingers = sorted((poly.bbox().left, poly.bbox().right) for poly in shapes[GATPOLY].merged().each())
            if len(columns) != device.ng + 1 or len(fingers) != device.ng:
                raise SystemExit(f"{device.name}: the kit's {kind} has {len(columns)} contact columns "
                                 f"and {len(fingers)} gates for ng={device.ng}")
            self.cache[key] = (cell, activ, columns, fingers)
        return self.cache[key]

    def width(self, device):
        return self.pcell(device)[1].width()

    def place(self, device, left, edge, row, source="left", up="", down="", gate=("up", 0), tied=False, channel=None,
              lanes=None, sides=None):
        """Put device with its Activ from left to the right, its Activ bottom
        (row p) or top (row n) at edge. up and down say which of its source
        (s) and drain (d) columns leave on that side; gate says the side of
        the gate contact and the column index, "centre", "left" or "right"
        that it sits at. source "centre" puts a source in the middle. lanes
        sends a source or drain to another channel than its side's, sides
        names the channels above and below a row other than the core's."""
        sides = sides or {}
        cell, activ, columns, fingers = self.pcell(device)
        width, height = activ.width(), activ.height()
        bottom = edge if row == "p" else edge - height
        top = bottom + height
        if self.mirror:
            trans = db.Trans(db.Trans.M90, activ.right - left - width, bottom - activ.bottom)
        else:
            trans = db.Trans(left - activ.left, bottom - activ.bottom)
        self.cell.insert(db.CellInstArray(cell.cell_index(), trans))

        # Columns: outer ones are sources; with one gate the source side is chosen.
        # Stubs start at the ends of the kit's Metal1, which on a narrow
        # device stop short of the Activ edge.
        xs = [left + x - activ.left for x, _, _ in columns]
        ends = [(bottom + low - activ.bottom, bottom + high - activ.bottom) for _, low, high in columns]
        kinds = ["s" if index % 2 == 0 else "d" for index in range(len(xs))]
        if (device.ng == 1 and source == "right") or (source == "centre" and device.ng // 2 % 2):
            kinds = ["d" if kind == "s" else "s" for kind in kinds]
        nets = [device.source if kind == "s" else device.drain for kind in kinds]
        for x, kind, net, (low, high) in zip(xs, kinds, nets, ends):
            for side, wanted in (("up", up), ("down", down)):
                if kind in wanted:
                    self.add(net, x, high if side == "up" else low, side == "up", row,
                             (lanes or {}).get(kind) or sides.get(side))

        # Gate contact and poly bar
        side, where = gate
        if where == "centre":
            where = device.ng // 2
        if isinstance(where, str) and where in "sd":
            where = kinds.index(where)
        if where == "left":
            centre = left - SIDE_GATE
        elif where == "right":
            centre = left + width + SIDE_GATE
        else:
            centre = xs[where]
        sign = 1 if side == "up" else -1
        base = top if side == "up" else bottom
        near, far = base + sign * GATE_POLY[0], base + sign * GATE_POLY[1]
        for x1, x2 in fingers:
            self.box(GATPOLY, left + x1 - activ.left, base, left + x2 - activ.left, far)
        finger_left = left + fingers[0][0] - activ.left
        finger_right = left + fingers[-1][1] - activ.left
        self.box(GATPOLY, min(finger_left, centre - 150), near, max(finger_right, centre + 150), far)
        cut = (base + sign * GATE_NEAR, base + sign * GATE_FAR)
        self.box(CONT, centre - 80, cut[0], centre + 80, cut[1])
        self.box((METAL[1], 0), centre - 130, cut[0], centre + 130, cut[0] + sign * GATE_PAD)
        if tied:
            self.box((METAL[1], 0), centre - HALF_M1, ends[where][side == "up"], centre + HALF_M1, cut[1])
        else:
            self.add(device.gate, centre, (cut[0] + cut[1]) // 2, side == "up", row, channel or sides.get(side),
                     half=HALF_PAD)

        self.placed[device.name] = Placed(*sorted((self.x(left), self.x(left + width))), xs, ends)
        if row == "p":
            self.pmos[edge].append((*sorted((self.x(left), self.x(left + width))), bottom, top))
        return self.placed[device.name]

    def add(self, net, x, y, up, row, channel=None, half=HALF_M1):
        """A gate's stub is as wide as a via pad, so that no notch opens
        between its contact pad and a via pad just beyond it."""
        if channel is None:
            channel = {("p", True): "T", ("p", False): "M", ("n", True): "M", ("n", False): "B"}[row, up]
        self.terminals.append(Terminal(net, self.x(x), y, up, channel, half))

    def link(self, x, y1, y2):
        """Metal1 straight from one contact column to another above it."""
        self.box((METAL[1], 0), x - HALF_M1, y1, x + HALF_M1, y2)

    # -----------------------------------------------------------------------
    # Rails, ties and wells
    # -----------------------------------------------------------------------

    def implant(self):
        """One pSD over each PMOS row: two devices whose own pSD came within
        0.31 um of each other without touching would break pSD.b."""
        for row in self.pmos.values():
            boxes = list(zip(*row))
            self.box(PSD, min(boxes[0]) - 180, min(boxes[2]) - 300, max(boxes[1]) + 180, max(boxes[3]) + 300,
                     real=True)

    def rail(self, net, y, x0, x1, tie):
        """Metal1 rail centred at y, over a tie strip into the substrate or
        the NWell. Stubs reach a net's first rail unless their channel names
        another."""
        self.rails.setdefault(net, y)
        inset = 240 if tie == "ntap" else 100
        self.metal(1, x0, y - RAIL // 2, x1, y + RAIL // 2)
        self.box(ACTIV, x0 + inset, y - 150, x1 - inset, y + 150, real=True)
        if tie == "ptap":
            self.box(PSD, x0 + inset - 30, y - 180, x1 - inset + 30, y + 180, real=True)
        count = (x1 - x0 - 2 * inset - 140 + 180) // 340
        start = (x0 + x1) // 2 - (count * 340 - 180) // 2
        for index in range(count):
            x = start + index * 340
            self.box(CONT, x, y - 80, x + 160, y + 80, real=True)

    # -----------------------------------------------------------------------
    # Wiring
    # -----------------------------------------------------------------------

    def channel(self, name, rail, tracks, rail_y=None):
        """tracks: (y, nets) pairs; nets on one track must not overlap.
        rail_y places the rail where its net has a second one."""
        self.channels[name] = (rail, tracks)
        if rail_y is not None:
            self.rail_y[name] = rail_y

    def tracks_of(self, channel, net, x=0):
        """A twisted pair's nets swap tracks across the axis: right of it,
        a net runs on its partner's tracks."""
        if x > 0:
            net = self.partners.get(net, net)
        found = [(index, y) for index, (y, nets) in enumerate(self.channels[channel][1]) if net in nets]
        if not found:
            raise SystemExit(f"{self.cell.name}: net {net} has no track in channel {channel}")
        return found

    def span(self, channel, net, *xs):
        """Run every track of net in channel at least over xs."""
        for index, y in self.tracks_of(channel, net):
            self.reach[channel, index, net].extend(xs)

    def twist(self, channel, net, other, centre, crossing):
        """Cross the twisted pair net and other at centre: net changes
        track in Metal3 at centre, other through its own piece of the
        crossing channel between centre - TWIST and centre + TWIST."""
        here = (channel, *self.tracks_of(channel, net, -1)[0])
        there = (channel, *self.tracks_of(channel, other, -1)[0])
        over = (crossing, *self.tracks_of(crossing, other)[0])
        self.jump(net, centre, here, there)
        self.jump(other, centre - TWIST, there, over)
        self.jump(other, centre + TWIST, over, here)

    def jump(self, net, x, *landings):
        for channel, index, y in landings:
            self.reach[channel, index, net].append(x)
            self.via(2, x, y)
        low, high = sorted(y for channel, index, y in landings)
        grow = max(0, MIN_M3 - (high - low + 2 * END_PAD)) // 2
        self.metal(3, x - 100, low - END_PAD - grow, x + 100, high + END_PAD + grow)

    def strap(self, x, y1, y2):
        """Metal3 between two rails of one net, with a via stack at each."""
        for y in (y1, y2):
            self.via(1, x, y)
            self.metal(2, x - 195, y - 195, x + 195, y + 195)
            self.via(2, x, y)
        self.metal(3, x - 100, min(y1, y2) - 195, x + 100, max(y1, y2) + 195)

    def via(self, level, x, y):
        self.box(VIA[level], x - HALF_CUT, y - HALF_CUT, x + HALF_CUT, y + HALF_CUT, real=True)

    def trunk(self, net, x, landings, top=None, bottom=None, pin=False):
        """Metal3 from track to track at x; top and bottom may run on to an
        edge (with the port's label) or to a rail."""
        ys = []
        for channel in landings:
            for index, y in self.tracks_of(channel, net, x):
                self.reach[channel, index, net].append(x)
                self.via(2, x, y)
                ys.append(y)
        for end in (top, bottom):
            if end == "rail":
                y = self.rails[net]
                self.via(1, x, y)
                self.metal(2, x - 195, y - 195, x + 195, y + 195)
                self.via(2, x, y)
                ys.append(y)
        low, high = min(ys) - END_PAD, max(ys) + END_PAD
        if top == "edge":
            high = self.top_edge
        if bottom == "edge":
            low = 0
        self.metal(3, x - 100, low, x + 100, high)
        if pin:
            self.label(net, 3, x, high - 200 if top == "edge" else low + 200)

    def wire(self):
        """Stubs from every terminal to its track or rail, and the tracks."""
        groups = defaultdict(list)
        for terminal in self.terminals:
            rail, tracks = self.channels[terminal.channel]
            if terminal.net == rail:
                y = self.rail_y.get(terminal.channel, self.rails.get(rail))
                self.metal(1, terminal.x - terminal.half, terminal.y, terminal.x + terminal.half, y)
                continue
            tracks = self.tracks_of(terminal.channel, terminal.net, terminal.x)
            index, y = min(tracks, key=lambda track: abs(track[1] - terminal.y))
            end = y + END_PAD if terminal.up else y - END_PAD
            self.metal(1, terminal.x - terminal.half, terminal.y, terminal.x + terminal.half, end)
            groups[terminal.channel, index, terminal.net].append(terminal.x)

        # One via for stubs that land close together
        for (channel, index, net), xs in groups.items():
            y = self.channels[channel][1][index][0]
            xs = sorted(set(xs))
            cluster = [xs[0]]
            for x in xs[1:] + [None]:
                if x is not None and x - cluster[-1] < PITCH:
                    cluster.append(x)
                    continue
                self.metal(1, cluster[0] - HALF_PAD, y - END_PAD, cluster[-1] + HALF_PAD, y + END_PAD)
                self.via(1, cluster[0], y)
                self.reach[channel, index, net].extend(cluster)
                cluster = [x]

        # Tracks: a net's piece ends where the next net on its track begins
        pieces = defaultdict(list)
        for (channel, index, net), xs in self.reach.items():
            pieces[channel, index].extend((x, net) for x in xs)
        for (channel, index), points in pieces.items():
            y = self.channels[channel][1][index][0]
            points.sort()
            runs = [[points[0]]]
            for point in points[1:]:
                if point[1] == runs[-1][-1][1]:
                    runs[-1].append(point)
                else:
                    runs.append([point])
            # A short piece grows to M2.d, away from a close neighbour, by
            # even steps so that it stays on the 5 nm grid
            spans = [[run[0][0] - END_PAD, run[-1][0] + END_PAD] for run in runs]
            for number, span in enumerate(spans):
                missing = -(-(MIN_M2 - (span[1] - span[0])) // 10) * 10
                if missing > 0:
                    floor = spans[number - 1][1] + 210 if number else span[0] - missing
                    ceiling = spans[number + 1][0] - 210 if number + 1 < len(spans) else span[1] + missing
                    span[0] = max(floor, span[0] - missing // 2 - max(0, span[1] + missing // 2 - ceiling))
                    span[1] = span[0] + MIN_M2
                # A gap on a track leaves out every piece across it
                low, high = self.gaps.get((channel, index), (span[1], span[1]))
                for x1, x2 in ((span[0], min(span[1], low)), (max(span[0], high), span[1])):
                    if x2 > x1:
                        self.metal(2, x1, y - HALF_M2, x2, y + HALF_M2)

    def save(self, path):
        options = db.SaveLayoutOptions()
        options.write_context_info = False
        options.select_cell(self.cell.cell_index())
        path.parent.mkdir(parents=True, exist_ok=True)
        self.layout.write(str(path), options)


def new_layout():
    layout = db.Layout()
    layout.technology_name = "sg13g2"
    layout.dbu = 0.001
    return layout


def edges(sheet, left, right, top):
    sheet.left_edge, sheet.right_edge, sheet.top_edge = left, right, top


def edge_pin(sheet, channel, net, side):
    index, y = sheet.tracks_of(channel, net)[0]
    x = sheet.left_edge if side == "left" else sheet.right_edge
    sheet.reach[channel, index, net].append(x + (END_PAD if side == "left" else -END_PAD))
    sheet.label(net, 2, x + (200 if side == "left" else -200), y)


def rows(sheet, devices):
    """Activ heights of the tallest NMOS and PMOS among devices."""
    heights = defaultdict(int)
    for device in devices:
        kind = device.model[-4:]
        heights[kind] = max(heights[kind], sheet.pcell(device)[1].height())
    return heights["nmos"], heights["pmos"]


# ---------------------------------------------------------------------------
# ctx_select
# ---------------------------------------------------------------------------

def draw_ctx_select(layout):
    devices = read_netlist(ROOT / "ip/ctx_select.spice")
    sheet = Sheet(layout, "ctx_select")
    contexts = sorted(int(name[2:]) for name in devices if name.startswith("PB"))
    gap = 210
    n_height, p_height = rows(sheet, devices.values())

    # Heights, from the VSS rail up
    y_vss = RAIL // 2
    y_gate = RAIL + RAIL_GAP + END_PAD
    y_n = y_gate + GATE_TRACK + n_height
    middle = [y_n + GATE_TRACK + PITCH * index for index in range(6)][::-1]
    y_p = middle[0] + GATE_TRACK
    p_tops = {name: y_p + sheet.pcell(device)[1].height() for name, device in devices.items() if name[0] == "P"}
    y_gateb = max(p_tops[f"{kind}{k}"] for k in contexts for kind in ("PP", "PN")) + GATE_TRACK
    y_vdd = max(y_gateb + END_PAD + RAIL_GAP, y_p + p_height + PMOS_GAP) + RAIL // 2
    top = y_vdd + 150 + 240

    # Slices: inverters B and S, then the BLP and BLN gates
    x = 700
    for k in contexts:
        for kind, source in (("B", "left"), ("S", "left"), ("P", "right"), ("N", "right")):
            p, n = devices[f"P{kind}{k}"], devices[f"N{kind}{k}"]
            if kind in "BS":
                sheet.place(p, x, y_p, "p", source, up="s", down="d", gate=("down", "s"))
                sheet.place(n, x, y_n, "n", source, up="d", down="s", gate=("up", "s"))
            else:
                sheet.place(p, x, y_p, "p", source, down="sd", gate=("up", 0))
                sheet.place(n, x, y_n, "n", source, up="sd", gate=("down", 0))
            x += max(sheet.width(p), sheet.width(n)) + gap
    x_first = sheet.placed["PB0"].left - 400
    x_last = x - gap + 400
    left, right = x_first - 300, x_last + 300
    edges(sheet, left, right, top)

    # Rails and the NWell
    sheet.rail("VSS", y_vss, left, right, "ptap")
    sheet.rail("VDD", y_vdd, left, right, "ntap")
    sheet.box(NWELL, left, y_p - 310, right, top, real=True)
    sheet.implant()

    # Tracks: the bit lines between two VSS shields
    local = lambda *names: {f"{name}{k}" for name in names for k in contexts}
    sheet.channel("T", "VDD", [(y_gateb, local("gateb"))])
    sheet.channel("M", None, list(zip(middle, [local("gateb", "MP", "MN"), {"VSS"}, {"BLP"}, {"BLN"},
                                               {"VSS"}, local("SEL", "gate")])))
    sheet.channel("B", "VSS", [(y_gate, local("gate"))])

    # Trunks and pins of each slice
    for k in contexts:
        inverter = sheet.placed[f"PB{k}"].columns
        buffer = sheet.placed[f"PS{k}"].columns
        sheet.trunk(f"gateb{k}", inverter[1], ["M", "T"])
        sheet.trunk(f"gate{k}", buffer[1], ["M", "B"])
        sheet.trunk(f"SEL{k}", inverter[0], ["M"], bottom="edge", pin=True)
        for bit_line in ("P", "N"):
            source = sheet.placed[f"P{bit_line}{k}"].columns[1]
            sheet.trunk(f"M{bit_line}{k}", source, ["M"], top="edge", pin=True)

    # Shields tied to VSS at both ends; bit lines as long as the shields
    for x in (x_first, x_last):
        sheet.metal(1, x - HALF_M1, y_vss, x + HALF_M1, middle[1] + END_PAD)
        for index in (1, 4):
            y = middle[index]
            sheet.metal(1, x - HALF_PAD, y - END_PAD, x + HALF_PAD, y + END_PAD)
            sheet.via(1, x, y)
            sheet.reach["M", index, "VSS"].append(x)
        for index, net in ((2, "BLP"), (3, "BLN")):
            sheet.reach["M", index, net].append(x)
    for index, net in ((2, "BLP"), (3, "BLN")):
        sheet.label(net, 2, x_last, middle[index])

    sheet.wire()
    sheet.label("VDD", 1, left + 300, y_vdd)
    sheet.label("VSS", 1, left + 300, y_vss)
    return sheet


# ---------------------------------------------------------------------------
# redsa
# ---------------------------------------------------------------------------

PAIRS = {"PM0": "PM1", "NM0": "NM1", "PM2": "PM3", "PM6": "PM7", "PM10": "PM11", "PI0": "PI1",
         "NI0": "NI1", "NM2": "NM3", "NM4": "NM5", "NM8": "NM9", "PM4": "PM5",
         "NM14": "NM16", "NM15": "NM17", "PM12": "PM13"}
NAND = {"PD0": "PD1", "ND0": "ND1"}
CONTROL = ("PK0", "NK0", "PT0", "NT0", "NT1", "PL0", "NL0", "PL1", "NL1")
TWISTS = (("OUTN", "OUTP", 0), ("cp", "cn", -3 * TWIST), ("bn", "bp", 3 * TWIST))
ZONE = max(abs(centre) for net, other, centre in TWISTS) + TWIST + END_PAD   # crossing pieces' half width


def dummy(device, rail):
    """A copy of device at a row end, with every terminal on the rail."""
    return Device(f"dummy_{device.name}", rail, rail, rail, rail, device.model, device.w, device.l, device.ng)


def column_offset(sheet, device, index):
    cell, activ, columns, fingers = sheet.pcell(device)
    return columns[index][0] - activ.left


def redsa_inner(sheet, d, gap):
    """Template x of the BLP half's inner edge. PM6's drain is the innermost
    A-node via, which must stay clear of the crossing pieces on the A-node
    track."""
    width = sheet.width
    nm4_left = -width(d["NM6"]) // 2 - 2 * gap - width(d["NM8"]) - width(d["NM4"])
    pm6_left = nm4_left + column_offset(sheet, d["NM4"], 1) - column_offset(sheet, d["PM4"], 0) \
        + width(d["PM4"]) + gap
    drain = pm6_left + column_offset(sheet, d["PM6"], 0)
    return -width(d["NM6"]) // 2 - gap - max(0, drain + ZONE + gap + END_PAD)


def redsa_half(sheet, devices, y_n, y_p, inner, gap):
    """The BLP half, or mirrored, the BLN half, outward from inner.
    Returns template x positions of its trunks and of its outer end."""
    d = devices
    width = sheet.width
    n_height = sheet.pcell(d["NM0"])[1].height()

    # NMOS row, from the axis outward: read switch, clamp, inverter,
    # evaluation and latch devices, end-of-read pair, dummy
    nm8_left = inner - width(d["NM8"])
    nm8 = sheet.place(d["NM8"], nm8_left, y_n, "n", "left", down="sd", gate=("up", 0))
    nm4_left = nm8_left - gap - width(d["NM4"])
    nm4 = sheet.place(d["NM4"], nm4_left, y_n, "n", up="d", down="s", gate=("up", 0))
    ni0_left = nm4_left - gap - width(d["NI0"])
    sheet.place(d["NI0"], ni0_left, y_n, "n", "left", up="d", down="s", gate=("up", "s"))
    nm2_left = ni0_left - gap - width(d["NM2"])
    nm2 = sheet.place(d["NM2"], nm2_left, y_n, "n", "left", down="sd", gate=("up", "s"))
    nm0_left = nm2_left - gap - width(d["NM0"])
    nm0 = sheet.place(d["NM0"], nm0_left, y_n, "n", "right", up="d", down="s", gate=("up", "s"))

    # End-of-read pair stacked: NM15 on the VSS side, NM14 above it one
    # column further in, so that NM15's gate rises past NM14 and ep is a
    # straight link between them.
    top, foot = d["NM14"], d["NM15"]
    step = column_offset(sheet, foot, 1) - column_offset(sheet, top, 0)
    stack_left = nm0_left - gap - max(width(foot), step + width(top))
    foot_height = sheet.pcell(foot)[1].height()
    lower = sheet.place(foot, stack_left, y_n - n_height + foot_height, "n", down="s", gate=("up", "s"))
    upper = sheet.place(top, stack_left + step, y_n, "n", up="d", gate=("up", "s"))
    sheet.link(lower.columns[1], y_n - n_height + foot_height, y_n - sheet.pcell(top)[1].height())
    end_left = stack_left - gap - width(d["NM0"])
    sheet.place(dummy(d["NM0"], "VSS"), end_left, y_n, "n", down="sd", gate=("up", 0), tied=True)

    # PMOS row: feedback with its drain over the clamp drain, A-node
    # precharge next in, then each device over its NMOS and the C-node
    # precharge with its drain over NM14's
    pm4_left = nm4.columns[1] - column_offset(sheet, d["PM4"], 0)
    sheet.place(d["PM4"], pm4_left, y_p, "p", "right", down="sd", gate=("down", "left"))
    pm6_left = pm4_left + width(d["PM4"]) + gap
    sheet.place(d["PM6"], pm6_left, y_p, "p", "right", up="s", down="d", gate=("down", "s"))
    sheet.place(d["PI0"], ni0_left, y_p, "p", "right", up="s", down="d", gate=("down", "s"))
    sheet.place(d["PM2"], nm2_left, y_p, "p", "left", up="s", down="d", gate=("up", "d"))
    sheet.place(d["PM0"], nm0_left, y_p, "p", "left", up="s", down="d", gate=("down", "s"))
    pm10_left = upper.columns[1] - column_offset(sheet, d["PM10"], 1)
    sheet.place(d["PM10"], pm10_left, y_p, "p", "left", up="s", down="d", gate=("up", "d"))
    sheet.place(dummy(d["PM0"], "VDD"), end_left, y_p, "p", up="sd", gate=("down", 0), tied=True)

    # Clamp-side precharge in the free PMOS row by the axis. Its drain comes
    # straight down in Metal1 to the read switch's inner column, with one
    # step where the columns differ.
    pm12 = sheet.place(d["PM12"], pm6_left + width(d["PM6"]) + gap, y_p, "p", "right", up="s",
                       gate=("up", "d"))
    step = nm8.ends[1][1] + 2 * HALF_PAD
    sheet.link(nm8.columns[1], nm8.ends[1][1], step + HALF_M1)
    sheet.box((METAL[1], 0), nm8.columns[1] - HALF_M1, step - HALF_M1, pm12.columns[0] + HALF_M1, step + HALF_M1)
    sheet.link(pm12.columns[0], step - HALF_M1, pm12.ends[0][0])
    return {"cp": nm2.columns[1], "VDD": nm4.columns[0], "OUTP": nm0.columns[1], "done": lower.columns[0],
            "end": end_left}


def redsa_control(sheet, d, y_sp, y_sn, strip, gap):
    """Read control in its own rows above the VDD rail: PMOS on the rail,
    NMOS under a VSS rail of their own, the channel S between. Returns the
    x of the gate's sources, where SEN comes up."""
    width = sheet.width
    p_sides = {"up": "S", "down": "T"}
    n_sides = {"up": "V", "down": "S"}
    side_gap = SIDE_GATE + 150 + SIDE_CLEAR + gap

    # Inverters, read pull-down, the gate from SEN to read and busy, left to right
    columns = [("PL1", "NL1", "right"), ("PL0", "NL0", "right"), (None, "NT1", "left"), ("PT0", "NT0", "left"),
               ("PK0", "NK0", "left")]
    spans = [max(width(d[name]) for name in pair[:2] if name) for pair in columns]
    gaps = [gap, gap, side_gap, side_gap]
    x = -(sum(spans) + sum(gaps)) // 2
    for (p, n, source), span, after in zip(columns, spans, gaps + [0]):
        if p == "PT0":
            # Gate contacts beside it, so that its sources join in one line
            # across the channel, where SEN comes up
            sheet.place(d[p], x, y_sp, "p", source, up="sd", gate=("up", "left"), sides=p_sides)
            tg = sheet.place(d[n], x, y_sn, "n", source, down="sd", gate=("down", "right"), sides=n_sides)
            sen = tg.columns[0]
        else:
            if p:
                sheet.place(d[p], x, y_sp, "p", source, up="d", down="s", gate=("up", "s"), sides=p_sides)
            sheet.place(d[n], x, y_sn, "n", source, up="s", down="d", gate=("down", "s"), sides=n_sides)
        x += span + after

    # NAND at both ends, mirrored: each NMOS one column out from its PMOS,
    # with its gate contact beside it next to the PMOS gate, so that OUTP
    # and OUTN each see one tap of equal form
    pull_up, pull_down = d["PD0"], d["ND0"]
    nand_right = -(sum(spans) + sum(gaps)) // 2 - gap
    shift = column_offset(sheet, pull_up, 1) - column_offset(sheet, pull_down, 0)
    nand_left = nand_right - shift - width(pull_down)
    for mirror in (False, True):
        sheet.mirror = mirror
        up_device, down_device = (d[NAND[name]] if mirror else d[name] for name in NAND)
        sheet.place(up_device, nand_left, y_sp, "p", up="d", down="s", gate=("up", "s"), sides=p_sides)
        if mirror:
            sheet.place(down_device, nand_left + shift, y_sn, "n", "left", up="s", down="d", gate=("down", "left"),
                        sides=n_sides)
        else:
            sheet.place(down_device, nand_left + shift, y_sn, "n", "right", down="sd", gate=("down", "left"),
                        sides=n_sides)

        # The two taps meet on the OUT track; fill the notch between them
        pad = y_sn - sheet.pcell(down_device)[1].height() - GATE_NEAR
        sheet.box((METAL[1], 0), nand_left + column_offset(sheet, up_device, 0) - HALF_PAD, strip[-1] + END_PAD,
                  nand_left + shift - SIDE_GATE, pad)
    sheet.mirror = False
    return sen


def twist_centre(sheet, net, other, wanted):
    """wanted, once it is known that net and other can twist there without
    a piece of one meeting a piece of the other on the same track."""
    def xs(name, side):
        return [t.x for t in sheet.terminals if t.net == name and t.channel == "M" and side * t.x > 0]
    low = max(max(xs(net, -1)), max(xs(other, -1)) + TWIST)
    high = min(min(xs(net, 1)), min(xs(other, 1)) - TWIST)
    if not low <= wanted <= high:
        raise SystemExit(f"redsa: {net} and {other} can twist only between {low} and {high} nm, not at {wanted}")
    return wanted


def draw_redsa(layout):
    devices = read_netlist(ROOT / "ip/redsa.spice")
    sheet = Sheet(layout, "redsa")
    gap = 210
    mirrored = PAIRS | NAND
    known = set(mirrored) | set(mirrored.values()) | set(CONTROL) | {"NM6"}
    if set(devices) != known:
        raise SystemExit(f"redsa: the floorplan places {' '.join(sorted(known))}; "
                         f"the netlist adds {' '.join(sorted(set(devices) - known)) or 'nothing'} "
                         f"and lacks {' '.join(sorted(known - set(devices))) or 'nothing'}")
    for left, right in mirrored.items():
        one, other = devices[left], devices[right]
        if (one.w, one.l, one.ng) != (other.w, other.l, other.ng):
            raise SystemExit(f"redsa: {left} and {right} differ in size, so the halves cannot mirror")
    if devices["NM6"].ng % 2:
        raise SystemExit("redsa: NM6 needs an even ng to sit on the axis")
    control = [devices[name] for name in (*CONTROL, *NAND, *NAND.values())]
    core = [device for device in devices.values() if device not in control]
    n_height, p_height = rows(sheet, core)
    strip_n, strip_p = rows(sheet, control)
    for name in ("NM14", "NM15"):
        if 2 * sheet.pcell(devices[name])[1].height() + 2 * GATE_POLY[1] + 500 > n_height:
            raise SystemExit(f"redsa: {name} is too tall to stack in the NMOS row")

    # Heights, from the VSS rail up: the core, then the read control
    y_vss = RAIL // 2
    bit_lines = RAIL + RAIL_GAP + END_PAD
    nodes = bit_lines + PITCH
    y_n = nodes + GATE_TRACK + n_height
    middle = [y_n + GATE_TRACK + PITCH * index for index in range(12)][::-1]
    y_p = middle[0] + GATE_TRACK
    tops = [y_p + sheet.pcell(devices[name])[1].height() for name in ("PM2", "PM10")]
    y_sen = max(tops) + GATE_TRACK
    y_vdd = max(y_sen + END_PAD + RAIL_GAP, y_p + p_height + PMOS_GAP) + RAIL // 2
    y_sp = y_vdd + RAIL // 2 + PMOS_GAP
    strip = [y_sp + strip_p + GATE_TRACK + PITCH * index for index in range(4)]
    y_sn = strip[-1] + GATE_TRACK + strip_n
    y_top = y_sn + NMOS_GAP + 180
    top = y_top + RAIL // 2

    # Tracks. The pairs that cross the axis are twisted there, so that each
    # half is the mirror image of the other with p and n swapped and every
    # coupling of a p net has its equal on the n net. The crossing pieces
    # run on the A-node track, free about the axis, and its VDD shields stop
    # short of them: beside a shield, each piece added about 0.5 fF to one
    # net of its pair only. The read control nets that reach the core run
    # above and below the pairs.
    sheet.channel("T", "VDD", [(y_sen, {"SEN"})])
    sheet.channel("M", None, list(zip(middle, [{"hold"}, {"OUTP"}, {"cp"}, {"bp"}, {"VDD"}, {"ap", "an"},
                                               {"VDD"}, {"bn"}, {"cn"}, {"OUTN"}, {"VDD"}, {"done", "read"}])))
    sheet.channel("X", None, [(middle[5], {other for net, other, centre in TWISTS})])
    for index in (4, 6):
        sheet.gaps["M", index] = (-ZONE - gap, ZONE + gap)
    sheet.channel("B", "VSS", [(nodes, {"cp", "kp", "SL", "kn", "cn"}), (bit_lines, {"BLP", "BLN"})])
    sheet.channel("S", None, list(zip(strip, [{"done"}, {"busy", "readb", "SEN", "hold"}, {"read"},
                                              {"OUTP", "nd", "OUTN"}])))
    sheet.channel("V", "VSS", [], rail_y=y_top)
    sheet.partners = {"OUTP": "OUTN", "OUTN": "OUTP", "bp": "bn", "bn": "bp", "cp": "cn", "cn": "cp"}

    # Foot on the axis, halves on either side
    foot = devices["NM6"]
    sheet.place(foot, -sheet.width(foot) // 2, y_n, "n", "centre", down="sd", gate=("up", "centre"))
    inner = redsa_inner(sheet, devices, gap)
    marks = {}
    for mirror in (False, True):
        sheet.mirror = mirror
        names = {left: right if mirror else left for left, right in PAIRS.items()}
        half = {key: devices[name] for key, name in names.items()} | {"NM6": foot}
        marks[mirror] = redsa_half(sheet, half, y_n, y_p, inner, gap)
    sheet.mirror = False
    sen = redsa_control(sheet, devices, y_sp, y_sn, strip, gap)

    left = marks[False]["end"] - 400
    right = -left
    edges(sheet, left, right, top)
    sheet.rail("VSS", y_vss, left, right, "ptap")
    sheet.rail("VDD", y_vdd, left, right, "ntap")
    sheet.rail("VSS", y_top, left, right, "ptap")
    for x in (left + 300, right - 300):
        sheet.strap(x, y_vss, y_top)
    well_top = (y_sp + strip_p + y_sn - strip_n) // 2
    sheet.box(NWELL, left, y_p - 310, right, well_top, real=True)
    sheet.implant()

    # Trunks and pins of the core
    taken = []
    for mirror, sign, c_node, output in ((False, 1, "cp", "OUTP"), (True, -1, "cn", "OUTN")):
        sheet.trunk(c_node, sign * marks[mirror]["cp"], ["B", "M"])
        sheet.trunk("VDD", sign * marks[mirror]["VDD"], ["M"], top="rail")
        sheet.trunk(output, sign * marks[mirror]["OUTP"], ["M", "S"], pin=True)
        taken += [sign * marks[mirror][key] for key in ("cp", "VDD", "OUTP")]
    sheet.span("M", "VDD", left + END_PAD, right - END_PAD)
    sheet.trunk("BLP", -PITCH, ["B"], bottom="edge", pin=True)
    sheet.trunk("BLN", PITCH, ["B"], bottom="edge", pin=True)
    sheet.trunk("SL", 0, ["B"], bottom="edge", pin=True)
    edge_pin(sheet, "T", "SEN", "left")
    sheet.span("T", "SEN", right - END_PAD)
    sheet.trunk("SEN", sen, ["T", "S"])

    # Read control down to the core in mirrored pairs, since it crosses the
    # pairs, and hold once. read comes down beside the axis and done at the
    # row ends, where its gates are, so the two never run side by side: on
    # neighbouring tracks and trunks read coupled 7 fF into done and lifted
    # it to about a third of VDD as it rose.
    free = [x for x in range(ZONE - END_PAD + PITCH, right, PITCH)
            if all(abs(abs(x) - abs(other)) >= PITCH for other in taken)]
    for sign in (-1, 1):
        sheet.trunk("read", sign * free[0], ["S", "M"])
        sheet.trunk("done", sign * (marks[False]["done"] + PITCH), ["S", "M"])
    sheet.trunk("hold", -free[2], ["S", "M"])
    sheet.span("M", "hold", -free[2], free[2])

    # Twists: the outputs on the axis, the C and B nodes 1.5 um to either
    # side. Of the eight choices of the net that takes the crossing piece,
    # this one left the smallest lean in a TMR sweep of core_redsa on the
    # extracted layout.
    for net, other, centre in TWISTS:
        sheet.twist("M", net, other, twist_centre(sheet, net, other, centre), "X")

    sheet.wire()
    sheet.label("VDD", 1, left + 300, y_vdd)
    sheet.label("VSS", 1, left + 300, y_vss)
    return sheet



# ---------------------------------------------------------------------------
# Main
# ---------------------------------------------------------------------------

def main():
    """Draw both cells; one that cannot be drawn leaves its old GDS out of
    date, so it is removed and the run fails."""
    folder = ROOT / "build/layout"
    failed = []
    for name, draw in (("redsa", draw_redsa), ("ctx_select", draw_ctx_select)):
        try:
            sheet = draw(new_layout())
        except SystemExit as problem:
            (folder / f"{name}.gds").unlink(missing_ok=True)
            failed.append(str(problem))
            continue
        sheet.save(folder / f"{name}.gds")
        box = sheet.cell.dbbox()
        print(f"{name}: {box.width():.2f} x {box.height():.2f} um")
    if failed:
        sys.exit("\n".join(failed))


if __name__ == "__main__":
    main()
