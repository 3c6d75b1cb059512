# ---------------------------------------------------------------------------
# ctx_select_layout.py  context select placed by hand, bit lines mirrored
# ---------------------------------------------------------------------------

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import kit  # noqa: E402
from kit import ACTIV, CONT, GATPOLY, NWELL, PSD, VIA  # noqa: E402

NETLIST  = kit.ROOT / "ip/ctx_select.spice"
GDS      = kit.ROOT / "build/layout/ctx_select.gds"
CONTEXTS = 8

# Drain, gate, source and body of each device as drawn
ROLES = {
    "PB": "gateb{k} SEL{k}   VDD   VDD",   "NB": "gateb{k} SEL{k}   VSS   VSS",
    "PS": "gate{k}  gateb{k} VDD   VDD",   "NS": "gate{k}  gateb{k} VSS   VSS",
    "NP": "BLP      gate{k}  MP{k} VSS",   "PP": "BLP      gateb{k} MP{k} VDD",
    "NN": "BLN      gate{k}  MN{k} VSS",   "PN": "BLN      gateb{k} MN{k} VDD",
}

# ---------------------------------------------------------------------------
# Spacings (nm)
# ---------------------------------------------------------------------------

AXIS      = 105         # Activ edge from the axis
ACTIV_GAP = 210
WELL_GAP  = 620         # N+ to P+ Activ across a well edge
WELL_RIM  = 310
NEAR      = 180         # gate contact from the Activ edge
PAD       = 290         # via pad along its wire
LINE_Y    = NEAR + PAD // 2
ROW_GAP   = 180
VSS_BAR   = (40, 200)
VSS_VIA   = 120
VSS_REACH = 400         # VSS landing above its via, for M2.d
PIN_Y     = 150         # inner junction pin over the gate NMOS
N_FLOOR   = 600         # inverter NMOS above the substrate tie's pSD (pSD.j)
STEP      = 410         # Metal2 pitch


def check(devices):
    """Refuse a netlist that the floorplan does not draw."""
    wanted = {f"{role}{k}": nets.format(k=k).split() for role, nets in ROLES.items() for k in range(CONTEXTS)}
    if set(devices) != set(wanted):
        raise SystemExit(f"ctx_select: the floorplan draws {len(wanted)} devices; the netlist adds "
                         f"{' '.join(sorted(set(devices) - set(wanted))) or 'none'} and lacks "
                         f"{' '.join(sorted(set(wanted) - set(devices))) or 'none'}")
    for name, nets in wanted.items():
        device = devices[name]
        if [device.drain, device.gate, device.source, device.body, device.kind[0], device.ng] != \
                [*nets, name[0].lower(), 1]:
            raise SystemExit(f"ctx_select: {name} is not the one-finger {name[0]}MOS on {' '.join(nets)} "
                             "that the floorplan draws")
    for roles in (("NP", "NN"), ("PP", "PN"), ("PB",), ("NB",), ("PS",), ("NS",)):
        if len({(devices[f"{role}{k}"].w, devices[f"{role}{k}"].l) for role in roles for k in range(CONTEXTS)}) > 1:
            raise SystemExit(f"ctx_select: the {' and '.join(roles)} devices differ in size, so they cannot mirror")


# ---------------------------------------------------------------------------
# Primitives
# ---------------------------------------------------------------------------

def put(drawing, device, near, y, drain_outer, side):
    """Device with its Activ from |x| = near outward on side -1 or +1."""
    width = drawing.size(device)[0]
    return drawing.place(device, near if side > 0 else -near - width, y, flip=drain_outer == (side < 0))


def poly_contact(drawing, x, y, finger, reach):
    """Contact at (x, y) on a poly pad, joined to a finger that runs to y = reach."""
    left, right = finger
    drawing.box(GATPOLY, left, min(y - 150, reach), right, max(y + 150, reach))
    drawing.box(GATPOLY, min(left, x - 150), y - 150, max(right, x + 150), y + 150)
    drawing.box(CONT, x - 80, y - 80, x + 80, y + 80)


def via(drawing, x, y, wide=PAD, tall=210, landing=(100, 100), up=False):
    """Via1 on a Metal1 pad, under a Metal2 pad reaching landing below and
    above it, and a Via2 on top if up."""
    for level in (1, 2) if up else (1,):
        drawing.box(VIA[level], x - 95, y - 95, x + 95, y + 95)
    drawing.metal(1, x - wide // 2, y - tall // 2, x + wide // 2, y + tall // 2)
    drawing.metal(2, x - PAD // 2, y - landing[0], x + PAD // 2, y + landing[1])


def column(drawing, x, y1, y2, level=1):
    half = 80 if level == 1 else 100
    drawing.metal(level, x - half, y1, x + half, y2)


def line(drawing, x1, x2, y):
    drawing.metal(2, x1, y - 100, x2, y + 100)


# ---------------------------------------------------------------------------
# Floorplan
# ---------------------------------------------------------------------------

class Plan:
    """Heights above a row's base and distances from the axis."""

    def __init__(self, drawing, devices):
        size = lambda role: drawing.size(devices[f"{role}0"])
        if len({size(role)[0] for role in ROLES}) > 1:
            raise SystemExit("ctx_select: the devices differ in Activ width, so P and N cannot share columns")
        self.width = size("NP")[0]

        # Gate pair, gate contacts both ways
        self.n_top    = size("NP")[1]
        self.p_bottom = self.n_top + WELL_GAP
        self.p_top    = self.p_bottom + size("PP")[1]
        self.pitch    = self.p_top + 2 * (NEAR + PAD) + ROW_GAP
        self.stack    = (self.n_top + self.p_bottom) // 2

        # Inverters between the supply bars
        self.inverter_n = N_FLOOR + max(size("NS")[1], size("NB")[1])
        self.inverter_p = self.inverter_n + WELL_GAP
        self.vdd_bar    = (self.p_top - 160, self.p_top)
        if max(self.inverter_p + size("PS")[1] + 180, self.inverter_p + size("PB")[1] + 280) > self.vdd_bar[0]:
            raise SystemExit("ctx_select: the inverters are too tall for the row")

        # SEL lines over the VSS landings, well under the bit-line landing
        self.sel_low  = VSS_VIA + VSS_REACH + 310
        self.sel_high = self.stack - 810
        self.strap    = self.sel_high + STEP
        if self.sel_high - self.sel_low < STEP:
            raise SystemExit("ctx_select: the gate NMOS is too short for the SEL lines beside it")

        # Inverters S and B from the axis, then the gate pairs
        self.s_near    = AXIS
        self.b_near    = self.s_near + self.width + ACTIV_GAP
        self.gate_near = self.b_near + self.width + WELL_GAP
        self.edge      = self.gate_near + 2 * self.width - 300 + WELL_RIM


def gate_pair(drawing, devices, plan, base, side, a, b):
    """Transmission gates of contexts a (outer) and b (inner) on one bit
    line, NMOS under PMOS, each kind sharing its drain. Returns |x| of the
    bit line and of the a and b gates."""
    bit_line = "BLP" if side < 0 else "BLN"
    kind = bit_line[-1]
    inner = put(drawing, devices[f"N{kind}{b}"], plan.gate_near, base, True, side)
    bit = inner.column(bit_line)[0]
    shared = 2 * abs(bit) - plan.gate_near - plan.width
    outer = put(drawing, devices[f"N{kind}{a}"], shared, base, False, side)
    put(drawing, devices[f"P{kind}{b}"], plan.gate_near, base + plan.p_bottom, True, side)
    put(drawing, devices[f"P{kind}{a}"], shared, base + plan.p_bottom, False, side)
    far, near = outer.column(f"M{kind}{a}")[0], inner.column(f"M{kind}{b}")[0]
    for x in (bit, far, near):
        column(drawing, x, base + plan.n_top, base + plan.p_bottom)

    # Gate contacts: NMOS below, PMOS above
    for finger in (outer.fingers[0], inner.fingers[0]):
        x = sum(finger) // 2
        poly_contact(drawing, x, base - NEAR - 80, finger, base)
        poly_contact(drawing, x, base + plan.p_top + NEAR + 80, finger, base + plan.p_top)

    # Bit-line stack in the well gap
    via(drawing, bit, base + plan.stack, landing=(250, 250), up=True)

    # Junction pins: the outer on its column, the inner to the edge
    y = base + plan.n_top // 2
    drawing.metal(1, far - 100, y - 100, far + 100, y + 100)
    drawing.label(f"M{kind}{a}", 1, far, y)
    via(drawing, near, base + PIN_Y)
    line(drawing, near, side * plan.edge, base + PIN_Y)
    drawing.label(f"M{kind}{b}", 2, side * (plan.edge - 100), base + PIN_Y)
    return abs(bit), abs(sum(outer.fingers[0]) // 2), abs(sum(inner.fingers[0]) // 2)


def inverters(drawing, devices, plan, base, side, k):
    """Inverter B (SELk to gatebk) outward and S (gatebk to gatek) beside
    the axis, each NMOS under its PMOS. Returns |x| of the supply stacks."""
    placed = {}
    for role, near, drain_outer in (("S", plan.s_near, False), ("B", plan.b_near, True)):
        nmos = devices[f"N{role}{k}"]
        placed[role] = (put(drawing, nmos, near, base + plan.inverter_n - drawing.size(nmos)[1], drain_outer, side),
                        put(drawing, devices[f"P{role}{k}"], near, base + plan.inverter_p, drain_outer, side))
    (s_nmos, s_pmos), (b_nmos, b_pmos) = placed["S"], placed["B"]
    s_drain, s_source = s_nmos.column(f"gate{k}")[0], s_nmos.column("VSS")[0]
    b_drain, b_source = b_nmos.column(f"gateb{k}")[0], b_nmos.column("VSS")[0]
    gap = (base + plan.inverter_n, base + plan.inverter_p)
    bar = (base + plan.vdd_bar[0], base + plan.vdd_bar[1])

    # Gates and drains through the well gap, gatebk into S's gate there
    for nmos, pmos in placed.values():
        left, right = nmos.fingers[0]
        drawing.box(GATPOLY, left, gap[0], right, gap[1])
        column(drawing, nmos.column(nmos.device.drain)[0], *gap)
    y = sum(gap) // 2
    poly_contact(drawing, s_source, y, s_nmos.fingers[0], y)
    drawing.metal(1, s_source - 130, y - 130, s_source + 130, y + 130)
    drawing.metal(1, min(s_source, b_drain), y - 80, max(s_source, b_drain), y + 80)

    # SELk: contact below B's NMOS out past its drain, Metal1 up to the
    # line. Each SEL line runs edge to edge and so crosses both bit lines
    # alike: ending at B, it crossed its own side's only, and the extracted
    # layout (signoff run, pex) gave 39 aF on that bit line against none.
    riser = b_drain + side * 400
    y = b_nmos.activ.bottom - NEAR - 80
    poly_contact(drawing, riser, y, b_nmos.fingers[0], b_nmos.activ.bottom)
    column(drawing, riser, y - 130, base + plan.sel_high + PAD // 2)
    sel = base + (plan.sel_low if side < 0 else plan.sel_high)
    via(drawing, riser, sel, wide=210, tall=PAD)
    line(drawing, -plan.edge, plan.edge, sel)
    drawing.label(f"SEL{k}", 2, side * (plan.edge - 100), sel)

    # Sources to the supply bars
    for (nmos, pmos), x in zip(placed.values(), (s_source, b_source)):
        column(drawing, x, base + VSS_BAR[1], nmos.activ.bottom)
        column(drawing, x, pmos.activ.top, bar[0])
        drawing.box(CONT, x - 80, base + VSS_BAR[0], x + 80, base + VSS_BAR[1])

    # Substrate tie under the VSS bar, NWell tie under the VDD bar
    low, high = sorted((s_source, b_source))
    drawing.metal(1, low - 130, base + VSS_BAR[0], high + 130, base + VSS_BAR[1])
    drawing.box(ACTIV, low - 150, base + VSS_BAR[0] - 70, high + 150, base + VSS_BAR[1] + 70)
    drawing.box(PSD, low - 180, base + VSS_BAR[0] - 100, high + 180, base + VSS_BAR[1] + 100)
    drawing.box(ACTIV, b_source - side * 150, bar[0] - 70, b_source + side * 260, bar[1] + 70)
    drawing.box(CONT, b_source - 80, bar[0], b_source + 80, bar[1])

    # One pSD over B's PMOS and the gate PMOS, whose own stop 0.26 um apart (pSD.b)
    drawing.box(PSD, side * plan.s_near, b_pmos.activ.top, side * plan.gate_near, base + plan.p_bottom + 80)

    # Supply stacks: VDD beside S's drain, VSS on B's source
    vdd, vss = s_drain + side * 365, b_source
    drawing.metal(1, vdd - 105, bar[0] - 130, vdd + 105, bar[1])
    via(drawing, vdd, bar[1] - PAD // 2, wide=210, tall=PAD, landing=(350, 150), up=True)
    via(drawing, vss, base + VSS_VIA, landing=(100, VSS_REACH), up=True)

    # gatek down and gatebk up to their lines: Metal2 for context a, Metal1 for b
    for x, start, edge, sign in ((s_drain, s_nmos.activ.bottom, base, -1),
                                 (b_drain, b_pmos.activ.top, base + plan.p_top, 1)):
        if side > 0:
            column(drawing, x, start, edge + sign * NEAR)
            continue
        hop = edge - sign * 140
        column(drawing, x, start, hop)
        via(drawing, x, hop)
        column(drawing, x, hop - sign * PAD // 2, edge + sign * (LINE_Y + 100), level=2)
    return abs(vdd), abs(vss)


# ---------------------------------------------------------------------------
# Cell
# ---------------------------------------------------------------------------

def draw():
    devices = kit.read_netlist(NETLIST)
    check(devices)
    drawing = kit.Drawing("ctx_select")
    plan = Plan(drawing, devices)
    rows = CONTEXTS // 2
    bottom, top = -NEAR - PAD, (rows - 1) * plan.pitch + plan.p_top + NEAR + PAD

    for row in range(rows):
        base, a, b = row * plan.pitch, 2 * row, 2 * row + 1
        for side in (-1, 1):
            bit, gate_a, gate_b = gate_pair(drawing, devices, plan, base, side, a, b)
            vdd, vss = inverters(drawing, devices, plan, base, side, a if side < 0 else b)

        # Gate lines: b on Metal1, a on Metal2 over b's pads
        for y, sign in ((base, -1), (base + plan.p_top, 1)):
            drawing.metal(1, -gate_b - 130, y + sign * NEAR, gate_b + 130, y + sign * (NEAR + 160))
            for x in (-gate_a, gate_a):
                via(drawing, x, y + sign * LINE_Y, wide=320, tall=PAD)
            line(drawing, -gate_a - PAD // 2, gate_a + PAD // 2, y + sign * LINE_Y)

        # VDD bar and NWell
        drawing.metal(1, -vss - 180, base + plan.vdd_bar[0], vss + 180, base + plan.vdd_bar[1])
        drawing.box(NWELL, -plan.edge, base + plan.n_top + WELL_RIM, plan.edge, base + plan.p_top + WELL_RIM)
        well = plan.b_near + plan.width + WELL_RIM
        drawing.box(NWELL, -well, base + plan.inverter_p - WELL_RIM, well, base + plan.p_top + WELL_RIM)

    # Bit lines to the top edge
    for side, net in ((-1, "BLP"), (1, "BLN")):
        drawing.metal(3, side * bit - 100, plan.stack - PAD // 2, side * bit + 100, top)
        drawing.label(net, 3, side * bit, top - 200)

    # Supplies through the rows, VSS joined once
    last = (rows - 1) * plan.pitch
    for side in (-1, 1):
        column(drawing, side * vdd, bottom, last + plan.vdd_bar[1], level=3)
        column(drawing, side * vss, bottom, last + VSS_VIA + PAD // 2, level=3)
        drawing.box(VIA[2], side * vss - 95, plan.strap - 95, side * vss + 95, plan.strap + 95)
    line(drawing, -vss - PAD // 2, vss + PAD // 2, plan.strap)
    drawing.label("VDD", 3, -vdd, bottom + 200)
    drawing.label("VSS", 3, -vss, bottom + 200)
    return drawing


if __name__ == "__main__":
    cell = draw()
    cell.save(GDS)
    box = cell.cell.dbbox()
    print(f"ctx_select: {box.width():.2f} x {box.height():.2f} um, {box.area():.1f} um2")
