# ---------------------------------------------------------------------------
# redsa_layout.py  hand-placed REDSA, mirrored about its centre line
# ---------------------------------------------------------------------------

import sys
from dataclasses import replace
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import kit  # noqa: E402
from kit import CONT, GATPOLY, METAL, NWELL, PSD, VIA  # noqa: E402

NETLIST = kit.ROOT / "ip/redsa.spice"
GDS     = kit.ROOT / "build/layout/redsa.gds"

# Left device of each mirrored pair and its partner on the right. The left
# half carries the latch side of OUTP and the A-node side of an, so that
# each inverter drives the evaluation gate on its own side.
PAIRS = {"PM0": "PM1", "NM0": "NM1", "PM2": "PM3", "PM10": "PM11", "PM5": "PM4", "NM2": "NM3",
         "NM14": "NM16", "NM15": "NM17", "PI1": "PI0", "NI1": "NI0", "PM7": "PM6", "NM5": "NM4",
         "NM9": "NM8", "PD0": "PD1"}
SPLIT  = ("NT0", "PT0", "NT1", "PK0", "PL0", "PL1", "NL0")
SINGLE = ("NM6", "ND0", "ND1", "NK0", "NL1")

# ---------------------------------------------------------------------------
# Spacings (nm)
# ---------------------------------------------------------------------------

GAP      = 250    # Activ to Activ in a row
RAIL     = 440    # supply rail width
NMOS_TIE = 500    # rail centre to an NMOS Activ edge (pSD.j)
PMOS_TIE = 520    # rail centre to a PMOS Activ edge (ntap to pSD)
PAD_TIE  = 840    # either, with a gate contact between
NEAR     = 310    # gate contact centre beyond the Activ edge
WIDTH    = {1: 160, 2: 200, 3: 200}


class Sheet:
    """The cell, with every shape drawn twice, once mirrored about x = 0,
    unless once is set. Coordinates are those of the left half."""

    def __init__(self, name):
        self.draw = kit.Drawing(name)

    def box(self, layer, x1, y1, x2, y2, once=False):
        self.draw.box(layer, x1, y1, x2, y2)
        if not once:
            self.draw.box(layer, -x1, y1, -x2, y2)

    def wire(self, level, *points, once=False, width=None):
        half = (width or WIDTH[level]) // 2
        for (x1, y1), (x2, y2) in zip(points, points[1:]):
            self.box(METAL[level], min(x1, x2) - half, min(y1, y2) - half, max(x1, x2) + half,
                     max(y1, y2) + half, once)

    def via(self, x, y, low=1, high=2, once=False, tall=False):
        """Cuts from Metal low to Metal high, each metal padded; a pad
        between two cuts is large enough for M2.d on its own, and tall
        makes it narrow."""
        for level in range(low, high):
            self.box(VIA[level], x - 95, y - 95, x + 95, y + 95, once)
        for level in range(low, high + 1):
            across, along = ((145, 250) if tall else (190, 190)) if low < level < high else \
                (145, 105) if level == 1 else (145, 145)
            self.box(METAL[level], x - across, y - along, x + across, y + along, once)

    def gate(self, placed, x, y, once=False, wide=False):
        """Poly from every finger to one contact centred at (x, y) beyond
        the Activ, with its Metal1 pad; wide for a pad that carries only a
        via, which alone is short of M1.d."""
        edge = placed.activ.top if y > placed.activ.top else placed.activ.bottom
        for left, right in placed.fingers:
            self.box(GATPOLY, left, edge, right, y, once)
        self.box(GATPOLY, min(placed.fingers[0][0], x - 150), y - 150, max(placed.fingers[-1][1], x + 150),
                 y + 150, once)
        self.box(CONT, x - 80, y - 80, x + 80, y + 80, once)
        half = 200 if wide else 130
        self.box(METAL[1], x - half, y - 130, x + half, y + 130, once)

    def patch(self, x, y, once=False):
        """Metal1 over an inner column, large enough for M1.d."""
        self.box(METAL[1], x - 130, y - 180, x + 130, y + 180, once)

    # -----------------------------------------------------------------------
    # Placement
    # -----------------------------------------------------------------------

    def pair(self, device, partner, x, y, flip=False, top=None):
        """device with its Activ's left edge at x, partner mirrored; top
        aligns the Activ tops there instead of the bottoms at y."""
        if top is not None:
            y = top - self.draw.size(device)[1]
        left = self.draw.place(device, x, y, flip)
        self.draw.place(partner, -x - left.activ.width(), y, not flip)
        return left

    def offset(self, device, net, flip, which=0):
        """x of a column on net from the Activ's left edge."""
        cell, activ, columns, fingers = self.draw.pcell(device)
        found = sorted(activ.right - x if flip else x - activ.left for index, (x, low, high) in enumerate(columns)
                       if (device.source if index % 2 == 0 else device.drain) == net)
        return found[which]

    def over(self, device, partner, x, net, y, flip=False, top=None, which=0):
        """The pair with the left device's column on net at x."""
        return self.pair(device, partner, x - self.offset(device, net, flip, which), y, flip, top)


def swapped(device):
    return replace(device, drain=device.source, source=device.drain)


def dummy(device, rail):
    """A one-finger copy of device with every terminal on rail."""
    return kit.Device(f"dummy_{device.name}", rail, rail, rail, rail, device.model, device.w // device.ng,
                      device.l, 1)


def halves(device):
    """The two halves of a control device, one each side of the axis,
    which LVS merges back as parallel devices."""
    if device.w // 2 // device.ng < 150:
        raise SystemExit(f"redsa: {device.name} is too narrow to split about the axis")
    return [replace(device, name=f"{device.name}{side}", w=device.w // 2) for side in "ab"]


def check(devices):
    placed = set(PAIRS) | set(PAIRS.values()) | set(SPLIT) | set(SINGLE)
    if set(devices) != placed:
        raise SystemExit(f"redsa: the drawing places {' '.join(sorted(placed))}; the netlist adds "
                         f"{' '.join(sorted(set(devices) - placed)) or 'nothing'} and lacks "
                         f"{' '.join(sorted(placed - set(devices))) or 'nothing'}")
    for left, right in PAIRS.items():
        one, other = devices[left], devices[right]
        if (one.w, one.l, one.ng) != (other.w, other.l, other.ng):
            raise SystemExit(f"redsa: {left} and {right} differ in size, so the halves cannot mirror")


# ---------------------------------------------------------------------------
# Drawing
# ---------------------------------------------------------------------------

def draw():
    d = kit.read_netlist(NETLIST)
    check(d)
    sheet = Sheet("redsa")
    place, size = sheet.draw.place, sheet.draw.size
    col = lambda placed, net, which=0: placed.column(net, which)[0]
    below = lambda device, top: top - size(device)[1]

    # Heights from the bottom: row A (foot, clamps, read switches), B1
    # (A-node PMOS), VDD rail, B2 (latch PMOS), channel, C (latch NMOS),
    # VSS rail, D and E (done NAND, gate from SEN to read, pull-down), VDD
    # rail, E2 and D2 (busy, readb and hold inverters), VSS rail
    y_vss0 = RAIL // 2
    top_a  = y_vss0 + NMOS_TIE + 2000
    pad_a  = top_a + NEAR                   # A gates
    y_b1   = top_a + 820                    # clamp gate bar clear of PM7's poly
    top_b1 = y_b1 + 1000
    pad_b  = top_b1 + NEAR                  # B1 gates
    y_vdd1 = top_b1 + PAD_TIE
    top_b2 = y_vdd1 + PMOS_TIE + 1000
    pad_p  = top_b2 + NEAR                  # B2 gates
    y_cp   = pad_p + 350                    # cp to PM4's gate
    y_cn   = y_cp + 455                     # cn to PM5's gate
    y_outp = y_cn + 455                     # OUTP to the right's latch gates
    y_outn = y_outp + 500                   # OUTN to the left's
    pad_n  = y_outn + 500                   # C gates
    y_c    = pad_n + NEAR
    y_vss1 = y_c + 1000 + 540
    y_low  = y_vss1 + 530                   # done from the NAND, under row D
    top_d  = y_low + 650
    pad_d  = top_d + NEAR                   # D gates
    y_busy = pad_d + 560                    # busy to the gate halves
    y_read = y_busy + 600                   # read across the axis
    y_done = y_read + 600                   # done across the axis
    y_e    = y_done + 560
    y_vdd2 = y_e + 500 + PMOS_TIE
    y_e2   = y_vdd2 + PMOS_TIE
    pad_e2 = y_e2 + 300 + NEAR              # E2 gates; done to the inverters
    y_r2   = pad_e2 + 455                   # read; busy down to the gate halves
    y_h2   = y_r2 + 500                     # hold
    y_rb   = y_h2 + 500                     # readb
    top_d2 = y_rb + 450
    y_vss2 = top_d2 + PAD_TIE
    top    = y_vss2 + RAIL // 2

    # -----------------------------------------------------------------------
    # Placement
    # -----------------------------------------------------------------------

    # Row A: foot on the axis, then inverter NMOS, clamp and read switch
    nm6 = place(d["NM6"], -size(d["NM6"])[0] // 2, below(d["NM6"], top_a))
    ni1 = sheet.pair(d["NI1"], d["NI0"], -2230, 0, top=top_a)
    nm5 = sheet.pair(d["NM5"], d["NM4"], -3410, 0, top=top_a)
    nm9 = sheet.over(d["NM9"], d["NM8"], col(nm5, "kn"), "kn", 0, top=top_a)
    end_a = sheet.pair(dummy(d["NM9"], "VSS"), dummy(d["NM8"], "VSS"), nm9.activ.left - GAP - size(d["NM9"])[0],
                       0, top=top_a)

    # Row B1: inverter PMOS over its NMOS, A-node precharge over the clamp
    pi1 = sheet.over(d["PI1"], d["PI0"], col(ni1, "bn"), "bn", y_b1)
    pm7 = sheet.over(d["PM7"], d["PM6"], col(nm5, "an"), "an", y_b1)
    end_b1 = sheet.pair(dummy(d["PM7"], "VDD"), dummy(d["PM6"], "VDD"), pm7.activ.left - 400 - size(d["PM7"])[0],
                        y_b1)

    # Row B2: feedback by the axis, latch PMOS, output and C-node
    # precharge, top-aligned to the channel
    pm5 = sheet.pair(d["PM5"], d["PM4"], -920, 0, flip=True, top=top_b2)
    pm0 = sheet.pair(d["PM0"], d["PM1"], pm5.activ.left - 210 - 810, 0, flip=True, top=top_b2)
    pm2 = sheet.pair(d["PM2"], d["PM3"], pm0.activ.left - 600 - 810, 0, top=top_b2)
    pm10 = sheet.pair(d["PM10"], d["PM11"], pm2.activ.left - GAP - 810, 0, top=top_b2)
    end_b2 = sheet.over(dummy(d["PM10"], "VDD"), dummy(d["PM11"], "VDD"), col(pm10, "VDD"), "VDD", 0,
                        top=top_b2, which=-1)

    # Row C: evaluation by the axis sharing a C-node column with the latch
    # NMOS under PM0, then the end-of-read pair
    nm2 = sheet.pair(swapped(d["NM2"]), swapped(d["NM3"]), -1430, y_c)
    nm0 = sheet.over(d["NM0"], d["NM1"], col(nm2, "cp"), "cp", y_c, which=-1)
    nm14 = sheet.pair(d["NM14"], d["NM16"], nm0.activ.left - GAP - 810, y_c)
    nm15 = sheet.over(d["NM15"], d["NM17"], col(nm14, "ep"), "ep", y_c)
    end_c = sheet.over(dummy(d["NM15"], "VSS"), dummy(d["NM17"], "VSS"), col(nm15, "VSS"), "VSS", y_c,
                       which=-1)

    # Rows D and E: the done NAND on the axis, its PMOS over its NMOS; the
    # gate from SEN to read over the precharge's SEN line, and the read
    # pull-down, both in halves
    x_sen = col(pm2, "OUTP") + 60
    nd0 = place(d["ND0"], -660, below(d["ND0"], top_d), flip=True)
    nd1 = place(d["ND1"], -150, below(d["ND1"], top_d), flip=True)
    pd0 = sheet.pair(d["PD0"], d["PD1"], -720, y_e)
    nt0 = sheet.over(*halves(d["NT0"]), x_sen, "SEN", 0, top=top_d)
    pt0 = sheet.over(*halves(d["PT0"]), x_sen, "SEN", y_e)
    nt1 = sheet.pair(*halves(d["NT1"]), nt0.activ.right + 210, 0, flip=True, top=top_d)

    # Rows E2 and D2: the busy inverter on the axis, its PMOS in halves
    # sharing VDD; the hold inverter's NMOS beside it sharing VSS, its PMOS
    # in halves on the hold lines; the readb inverter in halves
    x_hold = -1700
    pk0 = sheet.pair(*halves(d["PK0"]), -720, y_e2, flip=True)
    pl1 = sheet.over(*halves(d["PL1"]), x_hold, "hold", y_e2, flip=True)
    pl0 = sheet.pair(*halves(d["PL0"]), pl1.activ.left - GAP - size(halves(d["PL0"])[0])[0], y_e2)
    nk0 = place(d["NK0"], -720, below(d["NK0"], top_d2), flip=True)
    nl1 = place(d["NL1"], col(nk0, "VSS") - sheet.offset(d["NL1"], "VSS", False), below(d["NL1"], top_d2))
    nl0 = sheet.over(*halves(d["NL0"]), col(pl0, "readb"), "readb", 0, top=top_d2)

    half = max(max(-p.activ.left, p.activ.right) for p in sheet.draw.placed.values()) + 400

    # -----------------------------------------------------------------------
    # Rails, ties, wells and dummies
    # -----------------------------------------------------------------------

    for y in (y_vss0, y_vss1, y_vss2):
        sheet.draw.tie("ptap", -half + 100, half - 100, y)
    for y in (y_vdd1, y_vdd2):
        sheet.draw.metal(1, -half, y - RAIL // 2, half, y + RAIL // 2)

    # One pSD per PMOS row, one NWell round each pair of rows about a rail
    wells = []
    for rows in ((pi1, pm7, end_b1), (pm5, pm0, pm2, pm10, end_b2), (pd0, pt0), (pk0, pl1, pl0)):
        edge = -min(p.activ.left for p in rows)
        low, high = min(p.activ.bottom for p in rows), max(p.activ.top for p in rows)
        sheet.box(PSD, -edge - 180, low - 300, edge + 180, high + 300, once=True)
        wells.append((edge + 310, low - 310, high + 310))
    for (edge, low, _), (edge_2, _, high), rail in ((wells[0], wells[1], y_vdd1), (wells[2], wells[3], y_vdd2)):
        edge = max(edge, edge_2)
        sheet.box(NWELL, -edge, low, edge, high, once=True)
        sheet.draw.tie("ntap", -edge + 240, edge - 240, rail)

    def tied(placed, x, pad, rail):
        """A dummy's gate contact at x over its column, every column to the rail."""
        sheet.gate(placed, x, pad)
        for cx, _, low, high in placed.columns:
            sheet.wire(1, (cx, high if rail > high else low), (cx, rail))
        sheet.wire(1, (x, (low + high) // 2), (x, pad))

    tied(end_a, col(end_a, "VSS"), pad_a, y_vss0)
    tied(end_b1, col(end_b1, "VDD"), pad_b, y_vdd1)
    tied(end_b2, col(end_b2, "VDD"), end_b2.activ.bottom - NEAR, y_vdd1)

    # The dummy beside NM15 takes its shared VSS column up to the rail, so
    # that the column stays clear of NM15's gate contact above
    x_dc, x_vss15 = col(end_c, "VSS"), col(nm15, "VSS")
    sheet.gate(end_c, x_dc, pad_n)
    sheet.wire(1, (x_dc, pad_n), (x_dc, y_vss1))
    sheet.wire(1, (x_dc, pad_n), (x_vss15, pad_n), (x_vss15, y_c + 150))

    # Sources to the rails
    for x, net, low, high in nm6.columns:
        if net == "VSS":
            sheet.wire(1, (x, low), (x, y_vss0), once=True)
    sheet.wire(1, (col(ni1, "VSS"), top_a - 250), (col(ni1, "VSS"), y_vss0))
    for placed in (pi1, pm7):
        for x, net, low, high in placed.columns:
            if net == "VDD":
                sheet.wire(1, (x, high), (x, y_vdd1))
    for placed in (pm0, pm2, pm10):
        sheet.wire(1, (col(placed, "VDD"), placed.activ.bottom), (col(placed, "VDD"), y_vdd1))
    sheet.wire(1, (col(nm2, "VSS"), nm2.activ.top), (col(nm2, "VSS"), y_vss1))
    sheet.wire(1, (col(nd1, "VSS"), nd1.activ.bottom), (col(nd1, "VSS"), y_vss1), once=True)
    sheet.wire(1, (col(nt1, "VSS"), nt1.activ.bottom), (col(nt1, "VSS"), y_vss1))
    sheet.wire(1, (col(pd0, "VDD"), pd0.activ.top), (col(pd0, "VDD"), y_vdd2))
    for placed in (pk0, pl1, pl0):
        sheet.wire(1, (col(placed, "VDD"), placed.activ.bottom), (col(placed, "VDD"), y_vdd2))
    sheet.wire(1, (0, nk0.activ.top), (0, y_vss2), once=True)
    sheet.wire(1, (col(nl0, "VSS"), nl0.activ.top), (col(nl0, "VSS"), y_vss2))

    # Supplies: VSS rails joined at the left edge, VDD rails at the right
    for x, rails in ((-half + 200, (y_vss0, y_vss1, y_vss2)), (half - 200, (y_vdd1, y_vdd2))):
        for y in rails:
            sheet.via(x, y, 1, 3, once=True)
        sheet.wire(3, (x, rails[0]), (x, rails[-1]), once=True)

    # -----------------------------------------------------------------------
    # Rows A and B1
    # -----------------------------------------------------------------------

    # Foot gate to VDD on the axis, its contact over the innermost source
    x_foot = min((x for x, net, _, _ in nm6.columns if net == "VSS"), key=abs)
    sheet.gate(nm6, x_foot, pad_a, once=True)
    sheet.wire(1, (x_foot, pad_a), (0, pad_a), (0, y_vdd1), once=True)

    # Clamp gate from the A-node precharge's VDD column above
    x_clamp = col(pm7, "VDD") + 20
    sheet.gate(nm5, x_clamp, pad_a)
    sheet.wire(1, (x_clamp, pad_a), (x_clamp, y_b1 + 100))

    # read switch gate out to the read line beyond the bit-line column
    x_switch, x_read = col(nm9, "kn") - 340, end_a.activ.right - 40
    sheet.gate(nm9, x_switch, pad_a)
    sheet.wire(1, (x_switch, pad_a), (x_read, pad_a))
    sheet.via(x_read, pad_a, 1, 3)

    # A node: clamp drain up to the precharge, across to both inverter
    # gates, and up between PM2 and PM0 to the feedback drain
    x_an, x_in, x_fb = col(nm5, "an"), col(ni1, "VSS"), col(pm5, "an")
    y_an = pm5.activ.top - 760
    sheet.wire(1, (x_an, top_a), (x_an, y_b1))
    sheet.gate(ni1, x_in, pad_a)
    sheet.gate(pi1, x_in, pad_a)
    sheet.wire(1, (x_an, pad_a), (x_in, pad_a))
    sheet.via(x_in, pad_a, 1, 3)
    sheet.wire(3, (x_in, pad_a), (x_in, y_an))
    sheet.via(x_in, y_an, 2, 3)
    sheet.wire(2, (x_in, y_an), (x_fb, y_an))
    sheet.via(x_fb, y_an)
    sheet.wire(1, (x_fb, y_an), (x_fb, pm5.activ.bottom))

    # B node: inverter drains joined, then up to the evaluation gate,
    # stepping toward the axis over the rail
    x_bn, x_eval = col(ni1, "bn"), col(nm2, "VSS")
    sheet.wire(1, (x_bn, top_a), (x_bn, y_b1))
    sheet.via(x_bn, y_b1 + 500, 1, 3)
    sheet.wire(3, (x_bn, y_b1 + 500), (x_bn, y_vdd1))
    sheet.via(x_bn, y_vdd1, 2, 3)
    sheet.wire(2, (x_bn, y_vdd1), (x_eval, y_vdd1))
    sheet.via(x_eval, y_vdd1, 2, 3)
    sheet.wire(3, (x_eval, y_vdd1), (x_eval, pad_n))
    sheet.via(x_eval, pad_n, 1, 3)
    sheet.gate(nm2, x_eval, pad_n, wide=True)

    # hold to the A-node precharge gate, its line stepping over PM2 to keep
    # clear of SEN's
    sheet.gate(pm7, x_an, pad_b, wide=True)
    sheet.via(x_an, pad_b, 1, 3)
    y_step = top_b2 - 280
    sheet.wire(3, (x_an, pad_b), (x_an, y_step), (x_hold, y_step), (x_hold, y_h2))

    # -----------------------------------------------------------------------
    # Row B2, channel and row C
    # -----------------------------------------------------------------------

    # C node: feedback source up to the evaluation drain; strap across row C
    x_cp, x_cp10 = col(pm5, "cp"), col(pm10, "cp")
    sheet.wire(1, (x_cp, top_b2), (x_cp, y_c))
    for x in (x_cp, col(nm0, "cp"), col(nm0, "cp", 1), col(nm14, "cp")):
        sheet.via(x, y_c + 200)
    sheet.via(x_cp10, top_b2 - 150, 1, 3)
    sheet.wire(3, (x_cp10, top_b2 - 150), (x_cp10, y_c + 200))
    sheet.via(x_cp10, y_c + 200, 2, 3)
    sheet.wire(2, (x_cp10, y_c + 200), (x_cp, y_c + 200))

    # C nodes cross to the other side's feedback gate
    sheet.gate(pm5, x_fb, pad_p)
    sheet.via(x_cp, y_cp, once=True)
    sheet.wire(2, (x_cp, y_cp), (-x_fb, y_cp), once=True)
    sheet.via(-x_fb, y_cp, once=True)
    sheet.wire(1, (-x_fb, y_cp), (-x_fb, pad_p), once=True, width=260)
    sheet.via(-x_cp, y_cn, once=True)
    sheet.wire(2, (-x_cp, y_cn), (x_fb, y_cn), once=True)
    sheet.via(x_fb, y_cn, once=True)
    sheet.wire(1, (x_fb, y_cn), (x_fb, pad_p), once=True, width=260)

    # Latch: PM0 and NM0 share a drain line and a gate contact
    x_out, x_latch = col(nm0, "OUTP"), col(nm0, "cp")
    x_end = sum(nm14.fingers[0]) // 2
    sheet.wire(1, (x_out, top_b2), (x_out, y_c))
    sheet.gate(nm0, x_latch, pad_n)
    sheet.gate(pm0, x_latch, pad_n)
    sheet.gate(nm14, x_end, pad_n)

    # Output precharge drain to the latch drain line
    x_pre, y_pre = col(pm2, "OUTP"), pm2.activ.top - 250
    for x in (x_pre, x_out):
        sheet.via(x, y_pre)
    sheet.wire(2, (x_pre, y_pre), (x_out, y_pre))

    # Outputs cross to the other side's latch and end-of-read gates, and
    # rise near the axis to the NAND
    x_rise = -300
    sheet.via(x_out, y_outp, once=True)
    sheet.via(x_rise, y_outp, 2, 3, once=True)
    sheet.wire(2, (x_out, y_outp), (-x_end, y_outp), once=True)
    sheet.via(-x_out, y_outn, once=True)
    sheet.via(-x_rise, y_outn, 2, 3, once=True)
    sheet.wire(2, (-x_out, y_outn), (x_end, y_outn), once=True)
    for x in (x_latch, x_end):
        sheet.via(x, y_outn, once=True)
        sheet.wire(1, (x, y_outn), (x, pad_n), once=True, width=260)
        sheet.via(-x, y_outp, once=True)
        sheet.wire(1, (-x, y_outp), (-x, pad_n), once=True, width=260)
    sheet.wire(3, (x_rise, y_outp), (x_rise, pad_d), once=True)
    sheet.wire(3, (-x_rise, y_outn), (-x_rise, pad_d), once=True)

    # SEN to both precharge gates, up over PM2's drain to the gate halves
    # and on to the pin
    sheet.gate(pm2, col(pm2, "VDD"), pad_p)
    sheet.gate(pm10, x_cp10, pad_p)
    sheet.wire(1, (x_cp10, pad_p), (x_sen, pad_p))
    sheet.via(x_sen, pad_p, 1, 3)
    y_sen = pt0.activ.bottom + 250
    sheet.wire(3, (x_sen, pad_p), (x_sen, y_sen))
    sheet.wire(3, (x_sen, y_sen), (x_sen, top), once=True)

    # done to the end-of-read foot, above it; its line steps inward at
    # the rail, away from read's
    x_foot15, y_foot15 = sum(nm15.fingers[0]) // 2, nm15.activ.top + 460
    x_done = x_foot15 + 195
    sheet.gate(nm15, x_foot15, y_foot15, wide=True)
    sheet.via(x_foot15, y_foot15, 1, 3)
    sheet.wire(3, (x_foot15, y_foot15), (x_foot15, y_vss1), (x_done, y_vss1), (x_done, pad_e2))

    # Inner columns with no wire of their own
    sheet.patch(col(nm14, "ep"), y_c + 180)
    sheet.patch(col(nm14, "cp"), y_c + 180)
    sheet.patch(x_cp10, top_b2 - 200)
    sheet.patch(col(nd0, "nd"), top_d - 250, once=True)

    # -----------------------------------------------------------------------
    # Rows D and E
    # -----------------------------------------------------------------------

    # NAND gates from the outputs' risers; PD's gate poly down to them
    for nmos, sign in ((nd0, -1), (nd1, 1)):
        sheet.gate(nmos, sign * -x_rise, pad_d, once=True, wide=True)
        sheet.via(sign * -x_rise, pad_d, 1, 3, once=True, tall=True)
    sheet.gate(pd0, x_rise, pad_d)

    # done: the NAND drain under row D, PD drains, the gate halves' PMOS
    # and the pull-downs across the channel, joined by the lines that
    # carry it to the end-of-read feet and up to the busy inverter
    x_nd, x_pull = col(nd0, "done"), col(nt1, "read")
    sheet.wire(1, (x_nd, nd0.activ.bottom), (x_nd, y_low), once=True)
    sheet.via(x_nd, y_low, once=True)
    sheet.wire(2, (x_nd, y_low), (x_done, y_low))
    sheet.via(x_done, y_low, 2, 3)
    sheet.gate(nt1, x_pull, pad_d)
    sheet.wire(1, (x_pull, pad_d), (x_pull, y_done))
    sheet.gate(pt0, x_sen, pt0.activ.bottom - NEAR)
    sheet.wire(1, (x_sen, pt0.activ.bottom - NEAR), (x_sen, y_done), width=260)
    sheet.wire(1, (0, pd0.activ.bottom), (0, y_done), once=True)
    for x in (x_pull, x_sen):
        sheet.via(x, y_done)
    sheet.via(0, y_done, once=True)
    sheet.via(x_done, y_done, 2, 3)
    sheet.wire(2, (x_done, y_done), (0, y_done))

    # SEN into both gate halves and across the axis
    sheet.via(x_sen, nt0.activ.top - 150, 1, 3)
    sheet.via(x_sen, y_sen, 1, 3, tall=True)
    sheet.wire(2, (x_sen, y_sen), (0, y_sen))

    # read: the gate halves' drain line through the channel, the
    # pull-downs' drains beside it, out to the read switches' lines
    x_tg = col(nt0, "read")
    y_link = nt1.activ.bottom - 100
    sheet.wire(1, (x_tg, nt0.activ.top), (x_tg, pt0.activ.bottom))
    sheet.wire(1, (x_tg, y_link), (x_pull, y_link), (x_pull, nt1.activ.bottom))
    sheet.via(x_tg, y_read)
    sheet.via(x_read, y_read, 2, 3)
    sheet.wire(2, (x_read, y_read), (0, y_read))
    sheet.wire(3, (x_read, pad_a), (x_read, y_r2))

    # busy: from the inverter down to the gate halves' NMOS
    x_busy = -800
    sheet.gate(nt0, x_sen, pad_d)
    sheet.wire(1, (x_sen, pad_d), (x_sen, y_busy))
    sheet.via(x_sen, y_busy)
    sheet.via(x_busy, y_busy, 2, 3)
    sheet.wire(2, (x_sen, y_busy), (x_busy, y_busy))
    sheet.wire(3, (x_busy, y_busy), (x_busy, y_r2))

    # -----------------------------------------------------------------------
    # Rows E2 and D2
    # -----------------------------------------------------------------------

    # Busy inverter: one done contact for its three fingers; busy joined
    x_k0 = col(nk0, "busy")
    sheet.gate(nk0, 0, pad_e2, once=True, wide=True)
    sheet.gate(pk0, 0, pad_e2)
    sheet.via(0, pad_e2, once=True)
    sheet.via(x_done, pad_e2, 2, 3)
    sheet.wire(2, (x_done, pad_e2), (0, pad_e2))
    sheet.wire(1, (x_k0, nk0.activ.bottom), (x_k0, pk0.activ.top), once=True)
    sheet.wire(1, (-x_k0, pk0.activ.top), (-x_k0, y_r2), once=True)
    for x in (x_k0, -x_k0):
        sheet.via(x, y_r2, once=True)
    sheet.via(x_busy, y_r2, 2, 3)
    sheet.wire(2, (x_busy, y_r2), (0, y_r2))

    # readb inverter: its gates from the read lines, its drains through
    x_rb, x_readb = col(nl0, "VSS"), col(nl0, "readb")
    sheet.gate(nl0, x_rb, pad_e2, wide=True)
    sheet.gate(pl0, x_rb, pad_e2)
    sheet.wire(1, (x_rb, pad_e2), (x_rb, y_r2))
    sheet.via(x_rb, y_r2)
    sheet.via(x_read, y_r2, 2, 3)
    sheet.wire(2, (x_read, y_r2), (x_rb, y_r2))
    sheet.wire(1, (x_readb, pl0.activ.top), (x_readb, nl0.activ.bottom))

    # hold inverter: readb to its gates, NL1's from above, since its hold
    # column leaves downward; hold to both A-node precharge lines
    x_pl1, x_nl1 = col(pl1, "VDD"), col(nl1, "hold")
    y_nl1 = nl1.activ.top + NEAR
    sheet.gate(pl1, x_pl1, pad_e2)
    sheet.wire(1, (x_pl1, pad_e2), (x_pl1, y_rb))
    for x in (x_pl1, x_readb):
        sheet.via(x, y_rb)
    sheet.wire(2, (x_readb, y_rb), (0, y_rb))
    sheet.gate(nl1, x_nl1, y_nl1, once=True, wide=True)
    sheet.wire(2, (-x_readb + 100, y_rb), (900, y_rb), (900, y_nl1), once=True)
    sheet.via(900, y_nl1, once=True)
    sheet.wire(1, (x_nl1, y_nl1), (900, y_nl1), once=True)
    sheet.wire(1, (x_nl1, nl1.activ.bottom), (x_nl1, y_h2), once=True)
    sheet.via(x_nl1, y_h2, once=True)
    sheet.wire(1, (x_hold, pl1.activ.top), (x_hold, y_h2))
    sheet.via(x_hold, y_h2, 1, 3)
    sheet.wire(2, (x_hold, y_h2), (0, y_h2))

    # -----------------------------------------------------------------------
    # Ports
    # -----------------------------------------------------------------------

    x_sl = [x for x, net, _, _ in nm6.columns if net == "SL"]
    y_sl = nm6.activ.bottom + min(250, nm6.activ.height() // 2)
    for x in x_sl:
        sheet.via(x, y_sl, once=True)
        sheet.patch(x, y_sl, once=True)
    sheet.wire(2, (min(x_sl) - 100, y_sl), (max(x_sl) + 100, y_sl), once=True)
    sheet.wire(2, (0, y_sl), (0, 0), once=True)
    x_bl = col(nm9, "BLN")
    sheet.via(x_bl, nm9.activ.bottom + 250)
    sheet.wire(2, (x_bl, nm9.activ.bottom + 250), (x_bl, 0))
    for net, level, x, y in (("SL", 2, 0, 100), ("BLN", 2, x_bl, 100), ("BLP", 2, -x_bl, 100),
                             ("SEN", 3, x_sen, top - 100), ("OUTP", 3, x_rise, pad_d - 300),
                             ("OUTN", 3, -x_rise, pad_d - 300), ("VSS", 1, -half + 300, y_vss0),
                             ("VDD", 1, -half + 300, y_vdd1)):
        sheet.draw.label(net, level, x, y)
    return sheet.draw


def main():
    drawing = draw()
    drawing.save(GDS)
    box = drawing.cell.dbbox()
    print(f"redsa: {box.width():.2f} x {box.height():.2f} um, {box.width() * box.height():.1f} um2")


if __name__ == "__main__":
    main()
