# ---------------------------------------------------------------------------
# kit.py  kit devices, layers and drawing primitives for the core
# ---------------------------------------------------------------------------

import contextlib
import os
import sys
from dataclasses import dataclass, field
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
# Layers (layer, datatype) and rule values in nm
# ---------------------------------------------------------------------------

ACTIV   = (1, 0)
GATPOLY = (5, 0)
CONT    = (6, 0)
PSD     = (14, 0)
NWELL   = (31, 0)
METAL   = {1: (8, 0), 2: (10, 0), 3: (30, 0)}
PIN     = {1: (8, 2), 2: (10, 2), 3: (30, 2)}
TEXT    = {1: (8, 25), 2: (10, 25), 3: (30, 25)}
VIA     = {1: (19, 0), 2: (29, 0)}

CUT       = 160    # contact and via edge
VIA_CUT   = 190
M1_WIDTH  = 160
M2_WIDTH  = 200
M3_WIDTH  = 200
M1_SPACE  = 180
M2_SPACE  = 210
VIA_PAD   = 145    # half of a Metal1 to Metal3 pad around a via cut, along the wire
GATE_NEAR = 180    # gate contact from the Activ edge
GATE_FAR  = 340

# ---------------------------------------------------------------------------
# Netlist
# ---------------------------------------------------------------------------

SCALE = {"u": 1e3, "n": 1.0}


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

    @property
    def kind(self):
        return "pmos" if self.model.endswith("pmos") else "nmos"


def to_nm(text):
    number, unit = (text[:-1], text[-1].lower()) if text[-1].isalpha() else (text, "")
    if unit and unit not in SCALE:
        raise SystemExit(f"size {text}: unit {unit} not understood")
    return round(float(number) * (SCALE[unit] if unit else 1e9))


def read_netlist(path):
    """MOS devices of the one subcircuit in path, by name without the X."""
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
            if {"w", "l"} - params.keys() or words[5] not in ("sg13_lv_nmos", "sg13_lv_pmos"):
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
# Placed devices
# ---------------------------------------------------------------------------

@dataclass
class Placed:
    """A kit device as placed: its Activ box, the x of each contact column
    with that column's net and Metal1 span, and the x span of each gate
    finger, all in the drawing's coordinates."""
    device: Device
    activ: db.Box
    columns: list = field(default_factory=list)   # (x, net, bottom, top)
    fingers: list = field(default_factory=list)   # (left, right)

    def column(self, net, which=0):
        found = [column for column in self.columns if column[1] == net]
        if not found:
            raise SystemExit(f"{self.device.name} has no column on {net}")
        return found[which]


class Drawing:
    """One top cell, drawn in nm."""

    def __init__(self, name):
        self.layout = db.Layout()
        self.layout.technology_name = "sg13g2"
        self.layout.dbu = 0.001
        self.cell = self.layout.create_cell(name)
        self.cache = {}
        self.placed = {}

    def box(self, layer, x1, y1, x2, y2):
        box = db.Box(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))
        self.cell.shapes(self.layout.layer(*layer)).insert(box)

    def metal(self, level, x1, y1, x2, y2):
        self.box(METAL[level], x1, y1, x2, y2)

    def via(self, level, x, y, pad=VIA_PAD):
        """One cut with a square pad of the metal below and above."""
        half = VIA_CUT // 2
        self.box(VIA[level], x - half, y - half, x + half, y + half)
        for metal in (level, level + 1):
            self.metal(metal, x - pad, y - pad, x + pad, y + pad)

    def label(self, net, level, x, y):
        """A port: pin shape and text on the metal."""
        self.box(PIN[level], x - 90, y - 90, x + 90, y + 90)
        self.cell.shapes(self.layout.layer(*TEXT[level])).insert(db.Text(net, db.Trans(x, y)))

    # -----------------------------------------------------------------------
    # Devices
    # -----------------------------------------------------------------------

    def pcell(self, device):
        key = (device.kind, device.w, device.l, device.ng)
        if key not in self.cache:
            params = {"w": f"{device.w / 1000:g}u", "l": f"{device.l / 1000:g}u", "ng": str(device.ng)}
            with quiet():
                cell = self.layout.create_cell(device.kind, "SG13_dev", params)
            if cell is None:
                raise SystemExit(f"the kit drew no {device.kind} for {device.name}")
            shape = lambda layer: db.Region(cell.begin_shapes_rec(self.layout.layer(*layer))).merged()
            activ = shape(ACTIV).bbox()
            columns = sorted((poly.bbox().center().x, poly.bbox().bottom, poly.bbox().top)
                             for poly in shape(METAL[1]).each())
            fingers = sorted((poly.bbox().left, poly.bbox().right) for poly in shape(GATPOLY).each())
            if len(columns) != device.ng + 1 or len(fingers) != device.ng:
                raise SystemExit(f"{device.name}: the kit's {device.kind} has {len(columns)} contact columns "
                                 f"and {len(fingers)} gates for ng={device.ng}")
            self.cache[key] = (cell, activ, columns, fingers)
        return self.cache[key]

    def size(self, device):
        """Activ width and height."""
        activ = self.pcell(device)[1]
        return activ.width(), activ.height()

    def place(self, device, x, y, flip=False):
        """Put device with its Activ's lower left corner at (x, y). Columns
        alternate source, drain, source from the left; flip mirrors the
        device about its own vertical centre line, so that a one-finger
        device has its drain on the left."""
        cell, activ, columns, fingers = self.pcell(device)
        width = activ.width()
        if flip:
            trans = db.Trans(db.Trans.M90, x + activ.right, y - activ.bottom)
            xs = [x + activ.right - cx for cx, _, _ in columns]
            gates = [(x + activ.right - right, x + activ.right - left) for left, right in fingers]
        else:
            trans = db.Trans(x - activ.left, y - activ.bottom)
            xs = [x - activ.left + cx for cx, _, _ in columns]
            gates = [(x - activ.left + left, x - activ.left + right) for left, right in fingers]
        self.cell.insert(db.CellInstArray(cell.cell_index(), trans))
        placed = Placed(device, db.Box(x, y, x + width, y + activ.height()))
        for index, (cx, (_, low, high)) in enumerate(zip(xs, columns)):
            net = device.source if index % 2 == 0 else device.drain
            placed.columns.append((cx, net, y - activ.bottom + low, y - activ.bottom + high))
        placed.columns.sort()
        placed.fingers = sorted(gates)
        self.placed[device.name] = placed
        return placed

    def gate_contact(self, placed, x, above=True):
        """Poly from every finger to one contact at x beyond the Activ edge
        above or below, with its Metal1 pad. Returns the contact's centre."""
        activ = placed.activ
        sign = 1 if above else -1
        edge = activ.top if above else activ.bottom
        near, far = edge + sign * GATE_NEAR, edge + sign * GATE_FAR
        left = min(placed.fingers[0][0], x - 150)
        right = max(placed.fingers[-1][1], x + 150)
        for finger_left, finger_right in placed.fingers:
            self.box(GATPOLY, finger_left, edge, finger_right, far + sign * 70)
        self.box(GATPOLY, left, near - sign * 70, right, far + sign * 70)
        centre = (near + far) // 2
        self.box(CONT, x - CUT // 2, centre - CUT // 2, x + CUT // 2, centre + CUT // 2)
        self.metal(1, x - 130, centre - 130, x + 130, centre + 130)
        return centre

    # -----------------------------------------------------------------------
    # Ties and wells
    # -----------------------------------------------------------------------

    def tie(self, kind, x1, x2, y, height=300):
        """Substrate (ptap) or NWell (ntap) strip centred at y, with a row
        of contacts and its Metal1."""
        self.box(ACTIV, x1, y - height // 2, x2, y + height // 2)
        if kind == "ptap":
            self.box(PSD, x1 - 30, y - height // 2 - 30, x2 + 30, y + height // 2 + 30)
        count = (x2 - x1 - 140 + 180) // 340
        start = (x1 + x2) // 2 - (count * 340 - 180) // 2
        for index in range(count):
            cx = start + index * 340
            self.box(CONT, cx, y - 80, cx + 160, y + 80)
        self.metal(1, x1, y - 220, x2, y + 220)

    def save(self, path):
        options = db.SaveLayoutOptions()
        options.write_context_info = False
        options.select_cell(self.cell.cell_index())
        path.parent.mkdir(parents=True, exist_ok=True)
        self.layout.write(str(path), options)
