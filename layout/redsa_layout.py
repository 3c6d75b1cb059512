# ---------------------------------------------------------------------------
# redsa_layout.py  hand-placed REDSA, mirrored about its centre line
# ---------------------------------------------------------------------------

import sys
from dataclasses import replace
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import kit  # noqa: E402
from kit import CONT, GATPOLY, METAL, NWELL, PSD, VIA  # noqa: E402

# ---------------------------------------------------------------------------
# Devices and rules (nm)
# ---------------------------------------------------------------------------

PAIRS = {"PM0": "PM1", "NM0": "NM1", "PM2": "PM3", "PM6": "PM7", "PM10": "PM11", "PI0": "PI1", "NI0": "NI1",
         "NM2": "NM3", "NM4": "NM5", "NM8": "NM9", "PM4": "PM5", "NM14": "NM16", "NM15": "NM17", "PD0": "PD1"}
SPLIT = ("NT0", "PT0", "NT1")
SINGLE = ("NM6", "ND0", "ND1", "PK0", "NK0", "PL0", "NL0", "PL1", "NL1")

GAP      = 250    # Activ to Activ in a row
WIDTH    = {1: 160, 2: 200, 3: 200}
NMOS_TIE = 500    # rail centre to an NMOS Activ edge, for pSD.j
PMOS_TIE = 520    # rail centre to a PMOS Activ edge, for the ntap's spacing to pSD
GATE_TIE = 630    # either, with a gate contact between
TRACK    = 460    # pitch of Metal2 tracks with via pads
CROSS    = 500    # crossings step this far either side of the axis


class Sheet:
    """The cell, with every shape drawn twice, once mirrored about x = 0,
    unless once is set."""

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

    def via(self, x, y, low=1, high=2, once=False):
        """Cuts from Metal low to Metal high. A pad between two cuts is
        wide enough for M2.d on its own."""
        for level in range(low, high):
            self.box(VIA[level], x - 95, y - 95, x + 95, y + 95, once)
        for level in range(low, high + 1):
            across, along = (190, 190) if low < level < high else (155, 150) if level == 1 else (145, 145)
            self.box(METAL[level], x - across, y - along, x + across, y + along, once)

    def gate(self, placed, x, above, once=False):
        """Poly from every finger to one contact at x, 180 nm beyond the
        Activ, clear of a contact column under it. Its Metal1 pad runs on
        outward to where a via lands, whose y is returned."""
        sign = 1 if above else -1
        edge = placed.activ.top if above else placed.activ.bottom
        for left, right in placed.fingers:
            self.box(GATPOLY, left, edge, right, edge + sign * 410, once)
        left, right = min(placed.fingers[0][0], x - 150), max(placed.fingers[-1][1], x + 150)
        self.box(GATPOLY, left, edge + sign * 110, right, edge + sign * 410, once)
        self.box(CONT, x - 80, edge + sign * 180, x + 80, edge + sign * 340, once)
        self.box(METAL[1], x - 130, edge + sign * 180, x + 130, edge + sign * 465, once)
        return edge + sign * 360

    def tied(self, placed, rail, above, once=False):
        """A dummy's gate on its outer column, and that column to the rail."""
        x = placed.columns[-1 if placed.activ.left > 0 else 0][0]
        pad = self.gate(placed, x, above, once)
        self.wire(1, (x, placed.activ.center().y), (x, pad), (x, rail), once=once)
        for x, _, _, _ in placed.columns:
            self.wire(1, (x, placed.activ.center().y), (x, rail), once=once)

    # -----------------------------------------------------------------------
    # Placement
    # -----------------------------------------------------------------------

    def offset(self, device, net, flip, outer=True):
        """x of the leftmost, or else rightmost, column on net from the
        Activ's left edge."""
        cell, activ, columns, fingers = self.draw.pcell(device)
        found = [activ.right - x if flip else x - activ.left for index, (x, low, high) in enumerate(columns)
                 if (device.source if index % 2 == 0 else device.drain) == net]
        return min(found) if outer else max(found)

    def pair(self, device, partner, x, y, flip=False, top=None):
        """device with its Activ's left edge at x, partner mirrored; top
        aligns the Activ tops there instead of the bottoms at y."""
        if top is not None:
            y = top - self.draw.size(device)[1]
        left = self.draw.place(device, x, y, flip)
        self.draw.place(partner, -x - left.activ.width(), y, not flip)
        return left

    def inward(self, device, partner, right, y, flip=False, top=None):
        """The pair with the left device's Activ ending at right."""
        return self.pair(device, partner, right - self.draw.size(device)[0], y, flip, top)

    def over(self, device, partner, x, net, y, flip=False, top=None):
        """The pair with the left device's column on net at x."""
        return self.pair(device, partner, x - self.offset(device, net, flip), y, flip, top)

    def beside(self, device, partner, neighbour, net, y, flip=False, top=None):
        """The pair outward of neighbour, sharing its outer column on net
        when the two are equally tall, else a gap away."""
        if self.draw.size(device)[1] == neighbour.activ.height() and neighbour.columns[0][1] == net:
            x = neighbour.column(net)[0] - self.offset(device, net, flip, outer=False)
        else:
            x = neighbour.activ.left - GAP - self.draw.size(device)[0]
        return self.pair(device, partner, x, y, flip, top)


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
    d = kit.read_netlist(kit.ROOT / "ip/redsa.spice")
    check(d)
    sheet = Sheet("redsa")
    size = sheet.draw.size
    high = lambda *devices: max(size(device)[1] for device in devices)
    tg_n, tg_p, pull = halves(d["NT0"]), halves(d["PT0"]), halves(d["NT1"])
    stack = size(d["NM14"])[1] + 900 + size(d["NM15"])[1]

    # Heights, from the bottom VSS rail up
    y_vss0 = 220
    top_a = y_vss0 + NMOS_TIE + high(d["NM6"], d["NM4"], d["NM8"], d["NI0"])
    y_b1 = top_a + 1540
    y_vdd1 = y_b1 + high(d["PM6"], d["PI0"]) + GATE_TIE
    top_b2 = y_vdd1 + PMOS_TIE + high(d["PM0"], d["PM2"], d["PM10"], d["PM4"])
    y_c = top_b2 + 1680
    y_vss1 = y_c + max(high(d["NM0"], d["NM2"]), stack) + NMOS_TIE
    top_d = y_vss1 + NMOS_TIE + high(tg_n[0], pull[0], d["NK0"], d["NL0"], d["NL1"], d["ND0"])
    tracks = [top_d + 360 + 500 * index for index in range(5)]     # the last at row E's gate pads
    y_e = tracks[-1] + 360
    y_vdd2 = y_e + high(tg_p[0], d["PK0"], d["PL0"], d["PL1"], d["PD0"]) + PMOS_TIE
    top_edge = y_vdd2 + 400

    # -----------------------------------------------------------------------
    # Placement
    # -----------------------------------------------------------------------

    # Row A: foot on the axis, clamp, read switch, inverter NMOS
    nm6 = sheet.draw.place(d["NM6"], -size(d["NM6"])[0] // 2, top_a - size(d["NM6"])[1])
    nm4 = sheet.inward(d["NM4"], d["NM5"], nm6.activ.left - GAP, 0, flip=d["NM4"].ng % 2 == 1, top=top_a)
    nm8 = sheet.beside(d["NM8"], d["NM9"], nm4, "kp", 0, top=top_a)
    ni0 = sheet.inward(d["NI0"], d["NI1"], nm8.activ.left - GAP, 0, top=top_a)
    end_a = sheet.beside(dummy(d["NI0"], "VSS"), dummy(d["NI1"], "VSS"), ni0, "VSS", 0, top=top_a)

    # Row B1: A-node precharge over the clamp's drain, inverter PMOS over its NMOS
    pm6 = sheet.over(d["PM6"], d["PM7"], nm4.column("ap")[0], "ap", y_b1)
    pi0 = sheet.over(d["PI0"], d["PI1"], ni0.column("bp")[0], "bp", y_b1)
    end_b1 = sheet.beside(dummy(d["PI0"], "VDD"), dummy(d["PI1"], "VDD"), pi0, "VDD", y_b1)

    # Row B2: feedback by the axis, latch PMOS, output and C-node precharge
    pm4 = sheet.inward(d["PM4"], d["PM5"], -CROSS + 150, 0, flip=True, top=top_b2)
    pm0 = sheet.inward(d["PM0"], d["PM1"], pm4.activ.left - GAP, 0, flip=True, top=top_b2)
    pm2 = sheet.inward(d["PM2"], d["PM3"], pm0.activ.left - GAP, 0, top=top_b2)
    pm10 = sheet.inward(d["PM10"], d["PM11"], pm2.activ.left - GAP, 0, top=top_b2)
    end_b2 = sheet.beside(dummy(d["PM10"], "VDD"), dummy(d["PM11"], "VDD"), pm10, "VDD", 0, top=top_b2)

    # Row C: latch NMOS under PM0, evaluation sharing a C-node column, and
    # the end-of-read pair stacked, its foot against the VSS rail
    nm0 = sheet.over(d["NM0"], d["NM1"], pm0.column("OUTP")[0], "OUTP", y_c)
    nm2 = sheet.beside(swapped(d["NM2"]), swapped(d["NM3"]), nm0, "cp", y_c)
    nm14 = sheet.inward(d["NM14"], d["NM16"], nm2.activ.left - GAP, y_c, flip=True)
    nm15 = sheet.over(d["NM15"], d["NM17"], nm14.column("ep")[0], "ep", y_c + stack - size(d["NM15"])[1])
    end_c = sheet.inward(dummy(d["NM15"], "VSS"), dummy(d["NM17"], "VSS"), nm15.activ.left - GAP,
                         nm15.activ.bottom)

    # Rows D and E: the done NAND on the axis, the gate from SEN to read
    # in halves beside it, the busy inverter left, the readb and hold
    # inverters right, each PMOS over its NMOS, and the read pull-down in
    # halves at the row ends
    place = sheet.draw.place
    drop = lambda device: top_d - size(device)[1]
    nd1 = place(d["ND1"], -sheet.offset(d["ND1"], "nd", False), drop(d["ND1"]))
    nd0 = place(d["ND0"], -sheet.offset(d["ND0"], "nd", False), drop(d["ND0"]))
    pd1 = sheet.over(d["PD1"], d["PD0"], 0, "done", y_e)
    nt0 = sheet.inward(*tg_n, min(nd1.activ.left, pd1.activ.left) - GAP, 0, flip=True, top=top_d)
    pt0 = sheet.pair(*tg_p, nt0.activ.left, y_e, flip=True)
    nk0 = place(d["NK0"], nt0.activ.left - GAP - size(d["NK0"])[0], drop(d["NK0"]))
    pk0 = place(d["PK0"], nk0.column("busy")[0] - sheet.offset(d["PK0"], "busy", False), y_e)
    nl0 = place(d["NL0"], -nt0.activ.left + GAP, drop(d["NL0"]))
    pl0 = place(d["PL0"], nl0.column("readb")[0] - sheet.offset(d["PL0"], "readb", False), y_e)
    nl1 = place(d["NL1"], nl0.activ.right + GAP, drop(d["NL1"]))
    pl1 = place(d["PL1"], nl1.column("hold")[0] - sheet.offset(d["PL1"], "hold", False), y_e)
    nt1 = sheet.inward(*pull, min(nk0.activ.left, -nl1.activ.right) - GAP, 0, top=top_d)
    end_d = sheet.beside(*(dummy(half_device, "VSS") for half_device in pull), nt1, "VSS", 0, top=top_d)
    ends = [place(dummy(d["PK0"], "VDD"), pk0.activ.left - GAP - size(d["PK0"])[0], y_e),
            place(dummy(d["PL1"], "VDD"), pl1.activ.right + GAP, y_e, flip=True)]
    x_read = nm8.column("BLP")[0]

    # Metal3 down the cell's sides: a supply strap at the edge, then done,
    # and SEN between done and read. The VDD strap goes left: without
    # straps OUTN couples 0.06 fF more to VSS than OUTP, and the VDD strap
    # screens 0.04 fF of that from its side (extracted, signoff run --only
    # pex).
    x_done = nm15.column("VSS")[0] - TRACK
    x_sen = (x_done + x_read) // 2
    half = max(max(-placed.activ.left for placed in sheet.draw.placed.values()) + 400, 400 - x_done + TRACK)
    x_strap = 200 - half

    # -----------------------------------------------------------------------
    # Rails, ties, wells and dummies
    # -----------------------------------------------------------------------

    # Wells only as wide as their PMOS, since every um2 of NWell adds to
    # VDD's capacitance to the substrate
    for y in (y_vss0, y_vss1):
        sheet.draw.tie("ptap", -half + 100, half - 100, y)
    for low, high_y, rail, top in ((y_b1, y_c, y_vdd1, top_b2 + 310), (y_e, top_edge, y_vdd2, top_edge)):
        boxes = [p.activ for p in sheet.draw.placed.values()
                 if p.device.kind == "pmos" and low <= p.activ.bottom < high_y]
        well = max(max(-b.left, b.right) for b in boxes) + 310
        sheet.draw.tie("ntap", -well + 240, well - 240, rail)
        sheet.draw.metal(1, -half, rail - 220, half, rail + 220)
        sheet.box(NWELL, -well, low - 310, well, top, once=True)
        for row in ((low, rail), (rail, high_y)):
            rows = [b for b in boxes if row[0] <= b.bottom < row[1]]
            if rows:
                sheet.box(PSD, min(b.left for b in rows) - 180, min(b.bottom for b in rows) - 300,
                          max(b.right for b in rows) + 180, max(b.top for b in rows) + 300, once=True)
    sheet.tied(end_a, y_vss0, above=False)
    sheet.tied(end_b1, y_vdd1, above=True)
    sheet.tied(end_b2, y_vdd1, above=False)
    sheet.tied(end_c, y_vss1, above=False)
    sheet.tied(end_d, y_vss1, above=True)
    for placed in ends:
        sheet.tied(placed, y_vdd2, above=False, once=True)

    # Sources to the rails
    for placed in (nm6, ni0, nm2, nm15, nd1, nt1, nk0, nl0, nl1, pm6, pi0, pm0, pm2, pm10, pd1, pk0, pl0, pl1):
        once = placed in (nm6, nd1, nk0, nl0, nl1, pk0, pl0, pl1)
        for x, net, bottom, top in placed.columns:
            rail = {"VSS": y_vss0 if placed.activ.top <= top_a else y_vss1,
                    "VDD": y_vdd1 if placed.activ.top <= y_c else y_vdd2}.get(net)
            if rail is not None:
                sheet.wire(1, (x, bottom if rail < bottom else top), (x, rail), once=once)

    # -----------------------------------------------------------------------
    # Row A and channel A/B1
    # -----------------------------------------------------------------------

    # SL: the foot's drains to one pin on the axis; bit lines to theirs
    y_sl = nm6.activ.bottom + min(250, nm6.activ.height() // 2)
    sl = [x for x, net, _, _ in nm6.columns if net == "SL"]
    for x in sl:
        sheet.via(x, y_sl, once=True)
    sheet.wire(2, (min(sl + [0]), y_sl), (max(sl + [0]), y_sl), (0, y_sl), (0, 100), once=True)
    sheet.draw.label("SL", 2, 0, 150)
    y_bl = nm8.activ.bottom + 250
    sheet.via(x_read, y_bl)
    sheet.wire(2, (x_read, y_bl), (x_read, 100))
    sheet.draw.label("BLP", 2, x_read, 150)
    sheet.draw.label("BLN", 2, -x_read, 150)

    # kp: the clamp's two source columns and the read switch
    y_kp = top_a - size(d["NM4"])[1] // 2
    kp = sorted({x for x, net, _, _ in nm4.columns + nm8.columns if net == "kp"})
    for x in kp:
        sheet.via(x, y_kp)
    sheet.wire(2, (kp[0], y_kp), (kp[-1], y_kp))

    # VDD gates of the foot and the clamps, fed in Metal3 from the rail
    # above at the clamp gates. A feed on the axis would run over the B
    # nodes' crossing, where bp and bn differ.
    for x, net, _, _ in nm6.columns:
        if net == "VSS":
            pad_a = sheet.gate(nm6, x, True, once=True)
    x_clamp = nm4.column("kp", -1)[0]
    sheet.gate(nm4, x_clamp, True)
    sheet.wire(1, (x_clamp, pad_a), (-x_clamp, pad_a), once=True)
    for y in (pad_a, y_vdd1):
        sheet.via(x_clamp, y, 1, 3)
    sheet.wire(3, (x_clamp, pad_a), (x_clamp, y_vdd1))

    # read switch gate, which read reaches in Metal3
    sheet.gate(nm8, x_read, True)
    sheet.via(x_read, pad_a, 1, 3)

    # Inverter: gate pads on the output columns, with the output rising in
    # Metal2, so that the row-end dummies keep clear of them; the A node
    # joins the clamp, the precharge and both inverter gates in Metal1
    x_bp, x_pi = ni0.column("bp")[0], pi0.column("VDD", -1)[0]
    sheet.gate(ni0, x_bp, True)
    pad_b1 = sheet.gate(pi0, x_pi, False)
    x_ap = nm4.column("ap")[0]
    y_ap = (top_a + y_b1) // 2
    sheet.wire(1, (x_bp, pad_a), (x_bp, y_ap), (x_ap, y_ap))
    sheet.wire(1, (x_pi, y_ap), (x_pi, pad_b1))
    sheet.wire(1, (x_ap, top_a), (x_ap, y_b1))
    y_b = pm6.activ.center().y
    sheet.via(x_bp, ni0.activ.center().y)
    sheet.via(x_bp, y_b)
    sheet.wire(2, (x_bp, ni0.activ.center().y), (x_bp, y_b))

    # hold to the A-node precharge gate, from a Metal3 between the
    # output's and the evaluation gate's
    x_hold = (nm0.column("OUTP")[0] + nm2.column("VSS")[0]) // 2
    x_pm6 = pm6.column("VDD")[0]
    sheet.gate(pm6, x_pm6, False)
    sheet.via(x_pm6, pad_b1)
    sheet.via(x_hold, pad_b1, 2, 3)
    sheet.wire(2, (min(x_pm6, x_hold - 210), pad_b1), (x_hold, pad_b1), width=290)

    # -----------------------------------------------------------------------
    # Row B1: A node up to the feedback device, B nodes across
    # -----------------------------------------------------------------------

    # A node from the precharge drain to PM4's drain in row B2
    x_fb = pm4.column("ap")[0]
    y_ap2 = y_b + 2 * TRACK
    sheet.wire(1, (x_ap, pm6.activ.top), (x_ap, y_ap2))
    sheet.via(x_ap, y_ap2)
    sheet.wire(2, (x_ap, y_ap2), (x_fb, y_ap2))
    sheet.via(x_fb, y_ap2, 2, 3)
    sheet.wire(3, (x_fb, y_ap2), (x_fb, pm4.activ.center().y))
    sheet.via(x_fb, pm4.activ.center().y, 1, 3)

    # B nodes: each inverter output crosses to the other side's evaluation
    # gate. Each runs one track left of the axis and the next right of it,
    # bp stepping over in Metal3 where bn steps in Metal2, so that the
    # halves stay mirror images but for that step. A step in Metal1 here
    # added 0.13 fF from bp to the NWell under it (extracted, signoff run
    # --only pex).
    pad_c = y_c - 360
    x_eval = nm2.column("VSS")[0]
    sheet.wire(2, (x_bp, y_b), (-CROSS, y_b), once=True)
    sheet.via(-CROSS, y_b, 2, 3, once=True)
    sheet.wire(3, (-CROSS, y_b), (CROSS, y_b), (CROSS, y_b + TRACK), once=True)
    sheet.via(CROSS, y_b + TRACK, 2, 3, once=True)
    sheet.wire(2, (CROSS, y_b + TRACK), (-x_eval, y_b + TRACK), once=True)
    sheet.wire(2, (-x_bp, y_b), (0, y_b), (0, y_b + TRACK), (x_eval, y_b + TRACK), once=True)
    sheet.via(x_eval, y_b + TRACK, 2, 3)
    sheet.wire(3, (x_eval, y_b + TRACK), (x_eval, pad_c))
    sheet.via(x_eval, pad_c, 1, 3)
    sheet.gate(nm2, x_eval, False)

    # -----------------------------------------------------------------------
    # Row B2, channel B2/C and row C
    # -----------------------------------------------------------------------

    pad_b2 = top_b2 + 360
    y_out = [pad_b2, pad_b2 + TRACK]
    y_node = [y_c + 150, y_c + 650]

    # Latch: each side's shared gate and drain lines
    x_drain, x_gate = nm0.column("OUTP")[0], nm0.column("cp", -1)[0]
    sheet.gate(pm0, x_gate, True)
    sheet.gate(nm0, x_gate, False)
    sheet.wire(1, (x_gate, pad_b2), (x_gate, pad_c), width=290)
    sheet.wire(1, (x_drain, top_b2), (x_drain, y_c))
    x_pm2 = pm2.column("OUTP")[0]
    sheet.wire(1, (x_pm2, top_b2), (x_pm2, top_b2 + 140), (x_drain, top_b2 + 140))

    # Outputs cross at the axis, OUTP stepping in Metal3 and OUTN in Metal2,
    # each on to the other side's latch gate line and end-of-read gate
    x_end = nm14.column("cp")[0]
    sheet.gate(nm14, x_end, False)
    sheet.via(x_drain, y_out[0])
    sheet.wire(2, (x_drain, y_out[0]), (-CROSS, y_out[0]), once=True)
    sheet.via(-CROSS, y_out[0], 2, 3, once=True)
    sheet.wire(3, (-CROSS, y_out[0]), (CROSS, y_out[0]), (CROSS, y_out[1]), once=True)
    sheet.via(CROSS, y_out[1], 2, 3, once=True)
    sheet.wire(2, (CROSS, y_out[1]), (-x_end, y_out[1]), once=True)
    sheet.wire(2, (-x_drain, y_out[0]), (0, y_out[0]), (0, y_out[1]), (x_end, y_out[1]), once=True)
    for x in (x_gate, x_end):
        sheet.via(x, y_out[1])
    sheet.wire(1, (x_end, y_out[1]), (x_end, pad_c), width=290)

    # C nodes: the latch sources, evaluation drain and end-of-read drain on
    # one Metal2 strap, with the precharge drain and the feedback gate; the
    # strap crosses the axis to the other side's feedback source, cp
    # stepping in Metal3 and cn in Metal2
    sheet.gate(pm4, x_fb, True)
    x_pre, x_cp = pm10.column("cp")[0], nm2.column("cp")[0]
    sheet.gate(pm10, x_pre, False)
    sheet.wire(1, (x_pre, top_b2), (x_pre, y_out[1] + 250), (x_cp, y_out[1] + 250), (x_cp, y_c))
    strap = sorted({x for x, net, _, _ in nm0.columns + nm2.columns + nm14.columns if net == "cp"} | {x_fb})
    for x in strap:
        sheet.via(x, y_node[0])
    sheet.wire(1, (x_fb, y_node[0]), (x_fb, pad_b2))
    sheet.wire(2, (strap[0], y_node[0]), (-CROSS, y_node[0]), once=True)
    sheet.wire(2, (-strap[0], y_node[0]), (0, y_node[0]), (0, y_node[1]), (-CROSS, y_node[1]), once=True)
    sheet.via(-CROSS, y_node[0], 2, 3, once=True)
    sheet.wire(3, (-CROSS, y_node[0]), (CROSS, y_node[0]), (CROSS, y_node[1]), once=True)
    sheet.via(CROSS, y_node[1], 1, 3, once=True)
    sheet.via(-CROSS, y_node[1], once=True)
    x_src = pm4.column("cn")[0]
    sheet.wire(1, (x_src, top_b2), (x_src, y_node[1]))

    # SEN to the output precharge gate above and the C-node precharge gate
    # below, from a Metal3 near the cell's edge
    x_pm2g = pm2.column("VDD")[0]
    sheet.gate(pm2, x_pm2g, True)
    pad_pre = pm10.activ.bottom - 360
    for x, y in ((x_pm2g, pad_b2), (x_pre, pad_pre)):
        sheet.via(x, y)
    sheet.via(x_sen, pad_pre, 2, 3)
    sheet.wire(2, (x_sen, pad_pre), (x_pm2g, pad_pre), (x_pm2g, pad_b2))

    # End-of-read pair: ep straight up, done to the foot's gate
    x_ep = nm14.column("ep")[0]
    sheet.wire(1, (x_ep, nm14.activ.top), (x_ep, nm15.activ.bottom))
    x_foot = nm15.column("VSS")[0]
    pad_foot = sheet.gate(nm15, x_foot, False)
    sheet.wire(1, (x_foot, pad_foot), (x_done, pad_foot), width=360)

    # -----------------------------------------------------------------------
    # Rows D and E
    # -----------------------------------------------------------------------

    y_read, y_busy, y_hold, y_done, y_outputs = tracks
    pad_d, pad_e = top_d + 360, y_e - 360
    y_sen = top_d - high(tg_n[0], pull[0], d["NK0"], d["NL0"], d["NL1"], d["ND0"]) - 260

    # NAND gates from the outputs, each rising in Metal3 from its crossed
    # track at the latch gate line, clear of hold's Metal3. ND1 sits left,
    # so that OUTN reaches it there.
    x_nand, x_pd = nd1.column("VSS")[0], pd1.column("VDD")[0]
    sheet.gate(nd1, x_nand, True)
    sheet.gate(pd1, x_pd, False)
    sheet.wire(1, (x_nand, pad_d), (x_nand, y_outputs), (x_pd, y_outputs), (x_pd, pad_e))
    sheet.wire(1, (0, nd0.activ.bottom), (0, nd0.activ.top), once=True, width=200)
    x_rise = x_gate - 90
    sheet.via(x_rise, y_out[1], 2, 3)
    sheet.wire(3, (x_rise, y_out[1]), (x_rise, top_edge - 100))
    sheet.via(x_rise, y_outputs, 2, 3)
    sheet.wire(2, (x_rise, y_outputs), (x_nand, y_outputs))
    sheet.via(x_nand, y_outputs)

    # SEN enters on the left in Metal2 across row D, through both halves of
    # the gate to read and down to the precharge gates; read links
    x_tg, x_tr = nt0.column("SEN")[0], nt0.column("read")[0]
    sheet.gate(nt0, x_tg, True)
    sheet.gate(pt0, x_tg, False)
    sheet.wire(1, (x_tr, top_d), (x_tr, y_e))
    for placed in (nt0, pt0):
        sheet.via(x_tg, placed.activ.center().y, 1, 3)
    sheet.wire(3, (x_tg, nt0.activ.center().y), (x_tg, pt0.activ.center().y))
    sheet.wire(2, (x_tg, y_sen), (x_tg, nt0.activ.center().y))
    sheet.wire(2, (-half + 100, y_sen), (-x_sen, y_sen), once=True)
    sheet.via(x_sen, y_sen, 2, 3)
    sheet.wire(3, (x_sen, y_sen), (x_sen, pad_pre))
    sheet.draw.label("SEN", 2, -half + 200, y_sen)

    # busy inverter: busy up to both halves of the gate's NMOS
    x_busy, x_nk, x_pk = nk0.column("busy")[0], nk0.column("VSS")[0], pk0.column("VDD")[0]
    sheet.gate(nk0, x_nk, True, once=True)
    sheet.gate(pk0, x_pk, False, once=True)
    sheet.wire(1, (x_busy, top_d), (x_busy, y_e), once=True)
    sheet.via(x_busy, y_busy, once=True)
    sheet.wire(1, (x_tg, pad_d), (x_tg, y_busy))
    sheet.via(x_tg, y_busy)
    sheet.wire(2, (x_busy, y_busy), (-x_busy, y_busy), once=True)

    # done: NAND drains to the busy inverter, the gate's PMOS, the read
    # pull-downs and the end-of-read feet
    sheet.wire(1, (x_nk, pad_d), (x_nk, y_done), (x_pk, y_done), (x_pk, pad_e), once=True)
    sheet.via(x_nk, y_done, once=True)
    # done leaves ND0 in Metal3 over OUTP's NAND gate line; a stub of done
    # over OUTN's gives that output the same coupling
    x_nd = nd0.column("done")[0]
    sheet.via(x_nd, nd0.activ.center().y, 1, 3, once=True)
    sheet.wire(3, (x_nd, nd0.activ.center().y), (x_nd, y_done))
    sheet.via(x_nd, y_done, 2, 3)
    sheet.wire(1, (0, y_e), (0, y_done), once=True)
    sheet.via(0, y_done, once=True)
    x_pull = nt1.column("read")[0]
    sheet.gate(nt1, x_pull, True)
    for x, y in ((x_tg, pad_e), (x_pull, pad_d)):
        sheet.wire(1, (x, y), (x, y_done))
        sheet.via(x, y_done)
    sheet.via(x_done, y_done, 2, 3)
    sheet.wire(3, (x_done, y_done), (x_done, pad_foot))
    sheet.via(x_done, pad_foot, 1, 3)
    sheet.wire(2, (x_done, y_done), (-x_done, y_done), once=True)

    # read: gate halves and pull-downs, whose gates sit on their read
    # columns, to the read switches and the readb inverter
    x_nl, x_pl = nl0.column("VSS")[0], pl0.column("VDD")[0]
    sheet.via(x_pull, nt1.activ.center().y)
    sheet.wire(2, (x_pull, nt1.activ.center().y), (x_pull, y_read))
    sheet.via(x_tr, y_read)
    sheet.via(x_read, y_read, 2, 3)
    sheet.wire(3, (x_read, y_read), (x_read, pad_a))
    sheet.gate(nl0, x_nl, True, once=True)
    sheet.gate(pl0, x_pl, False, once=True)
    sheet.wire(1, (x_nl, pad_d), (x_nl, y_read + 250), (x_pl, y_read + 250), (x_pl, pad_e), once=True)
    sheet.via(x_nl, y_read, once=True)
    sheet.wire(2, (x_pull, y_read), (-x_pull, y_read), once=True)

    # readb from its inverter's drains to the hold inverter's gates in
    # Metal1; hold to the A-node precharge gates
    x_rb, x_hd = nl0.column("readb")[0], nl1.column("hold")[0]
    x_n1, x_p1 = nl1.column("VSS")[0], pl1.column("VDD")[0]
    sheet.gate(nl1, x_n1, True, once=True)
    sheet.gate(pl1, x_p1, False, once=True)
    for x in (x_rb, x_hd):
        sheet.wire(1, (x, top_d), (x, y_e), once=True)
    sheet.wire(1, (x_rb, pad_d), (x_n1, pad_d), once=True)
    sheet.wire(1, (x_n1, pad_d), (x_n1, y_done + 250), (x_p1, y_done + 250), (x_p1, pad_e), once=True, width=300)
    sheet.via(x_hd, y_hold, once=True)
    sheet.via(x_hold, y_hold, 2, 3)
    sheet.wire(2, (x_hold, y_hold), (x_hd, y_hold), once=True)
    sheet.wire(3, (x_hold, y_hold), (x_hold, pad_b1))

    # -----------------------------------------------------------------------
    # Supplies and ports
    # -----------------------------------------------------------------------

    for x, low, high_y in ((-x_strap, y_vss0, y_vss1), (x_strap, y_vdd1, y_vdd2)):
        for y in (low, high_y):
            sheet.via(x, y, 1, 3, once=True)
        sheet.wire(3, (x, low), (x, high_y), once=True)
    sheet.draw.label("VSS", 1, -half + 600, y_vss0)
    sheet.draw.label("VDD", 1, -half + 600, y_vdd1)
    for net, x in (("OUTN", x_rise), ("OUTP", -x_rise)):
        sheet.draw.label(net, 3, x, top_edge - 200)
    return sheet.draw


def main():
    drawing = draw()
    drawing.save(kit.ROOT / "build/layout/redsa.gds")
    box = drawing.cell.dbbox()
    print(f"redsa: {box.width():.2f} x {box.height():.2f} um, {box.width() * box.height():.1f} um2")


if __name__ == "__main__":
    main()
