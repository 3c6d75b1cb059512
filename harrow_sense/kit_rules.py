# ---------------------------------------------------------------------------
# kit_rules.py  own check of SG13G2 LU.b and wide-metal spacing
# ---------------------------------------------------------------------------

import argparse
import math
import sys
import time
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

GDS_HEADER = b"\x00\x06\x00\x02"


class KitRulesError(RuntimeError):
    pass


# ---------------------------------------------------------------------------
# Layers and rules
# ---------------------------------------------------------------------------
# Layer numbers are those of libs.tech/klayout/tech/sg13g2.lyp. Values are
# those of drc/rule_decks/sg13g2_tech_default.json.

LAYERS = {
    "Activ":       (1, 0),
    "nSD.block":   (7, 21),
    "pSD":         (14, 0),
    "NWell":       (31, 0),
    "PWell.block": (46, 21),
    "DigiSub":     (60, 0),
    "IND":         (27, 0),
    "Metal1":      (8, 0),
    "Metal2":      (10, 0),
    "Metal3":      (30, 0),
    "Metal4":      (50, 0),
    "Metal5":      (67, 0),
    "TopMetal2":   (134, 0),
}

LU_B_UM = 20.0


@dataclass(frozen=True)
class WideRule:
    name: str
    layer: str
    width_um: float
    run_um: float
    space_um: float
    exclude: str = ""

    @property
    def figure(self):
        return "wide_space_" + self.name.lower().replace(".", "_")


# A line counts as wide when it is strictly wider than width_um, and a pair
# counts when its parallel run is strictly longer than run_um, as in the
# kit's deck. TM2.bR is a recommended rule in the kit. Its wide lines are
# taken outside IND only, because the kit does not check it within IND.
WIDE_RULES = [
    WideRule("M1.e",   "Metal1",     0.30,  1.0, 0.22),
    WideRule("M1.f",   "Metal1",    10.0,  10.0, 0.60),
    WideRule("M2.e",   "Metal2",     0.39,  1.0, 0.24),
    WideRule("M2.f",   "Metal2",    10.0,  10.0, 0.60),
    WideRule("M3.e",   "Metal3",     0.39,  1.0, 0.24),
    WideRule("M3.f",   "Metal3",    10.0,  10.0, 0.60),
    WideRule("M4.e",   "Metal4",     0.39,  1.0, 0.24),
    WideRule("M4.f",   "Metal4",    10.0,  10.0, 0.60),
    WideRule("M5.e",   "Metal5",     0.39,  1.0, 0.24),
    WideRule("M5.f",   "Metal5",    10.0,  10.0, 0.60),
    WideRule("TM2.bR", "TopMetal2",  5.0,  50.0, 5.00, exclude="IND"),
]


@dataclass
class Figures:
    cell: str
    nplus_um2: float = 0.0
    ties: int = 0
    lu_b_violations: int = 0
    lu_b_worst_um: float = 0.0
    wide: dict = field(default_factory=dict)

    @property
    def wide_space_violations(self):
        return sum(self.wide.values())


# ---------------------------------------------------------------------------
# Layout input
# ---------------------------------------------------------------------------

def load(path, cell_name):
    path = Path(path)
    if not path.exists():
        raise KitRulesError(f"{path}: no such file")
    if not path.is_file():
        raise KitRulesError(f"{path}: not a file")
    try:
        with open(path, "rb") as stream:
            head = stream.read(4)
    except OSError as error:
        raise KitRulesError(f"{path}: cannot be read ({error.strerror})") from None

    # KLayout reads OASIS, DXF, CIF and others too, so the GDS header
    # record is checked first.
    if head != GDS_HEADER:
        raise KitRulesError(f"{path}: not a GDS file")

    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        message = str(error).split(" in Layout.read")[0]
        raise KitRulesError(f"{path}: unreadable GDS ({message})") from None

    cell = layout.cell(cell_name)
    if cell is None:
        tops = ", ".join(sorted(top.name for top in layout.top_cells())) or "none"
        raise KitRulesError(f"{path}: no cell {cell_name} (top cells: {tops})")
    if cell.bbox().empty():
        raise KitRulesError(f"{path}: cell {cell_name} has no shapes")
    return layout, cell


def flat_regions(layout, cell):
    regions = {}
    for name, (number, datatype) in LAYERS.items():
        index = layout.find_layer(number, datatype)
        if index is None:
            regions[name] = db.Region()
        else:
            regions[name] = db.Region(cell.begin_shapes_rec(index))
            regions[name].merge()
    return regions


# ---------------------------------------------------------------------------
# LU.b
# ---------------------------------------------------------------------------
# N+ is Activ without pSD or nSD.block, and a tie is Activ with pSD, both in
# PWell, as ihp-sg13g2.drc derives them. Distance is Euclidean and every
# part of an N+ area is measured. The kit's deck passes a whole N+ polygon
# once any of it lies within octagonal 20 um of a tie, so a long N+ area
# that reaches beyond 20 um fails here and passes there.

def disc(radius):
    """Polygon inscribed in a circle of radius dbu, within about a dbu of it."""
    sides = 8
    if radius > 1:
        sides = 8 * math.ceil(math.pi / math.acos(1.0 - 0.5 / radius) / 8)
    sides = max(8, min(sides, 4096))
    points = [db.Point(round(radius * math.cos(2 * math.pi * k / sides)),
                       round(radius * math.sin(2 * math.pi * k / sides)))
              for k in range(sides)]
    return db.Polygon(points)


def beyond(target, ties, radius):
    """Parts of target farther than radius dbu from every tie (Euclidean)."""
    window = db.Region(target.bbox().enlarged(radius + 1, radius + 1))
    near = ties.interacting(window)
    if near.is_empty():
        return target.dup()
    reach = near.minkowski_sum(disc(radius))
    return target - reach


def latchup(regions, extent, dbu):
    """Returns N+ area, tie count, far N+ pieces and the worst distance in um."""
    activ = regions["Activ"]
    digisub = regions["DigiSub"]

    # PWell and taps as in ihp-sg13g2.drc
    digisub_gap = digisub - digisub.sized(-1)
    pwell = db.Region(extent) - regions["NWell"] - regions["PWell.block"] - digisub_gap
    nplus = (activ - (regions["pSD"] + regions["nSD.block"])) & pwell
    ties = (activ & regions["pSD"]) & pwell
    nplus.merge()
    ties.merge()

    area = nplus.area() * dbu * dbu
    tie_count = ties.count()
    if nplus.is_empty():
        return area, tie_count, 0, 0.0
    if ties.is_empty():
        return area, tie_count, nplus.count(), math.inf

    # Far pieces at the limit
    limit = round(LU_B_UM / dbu)
    far = beyond(nplus, ties, limit)
    far.merge()
    violations = far.count()

    # Worst distance by bisection
    # Only the part not yet reached can hold the worst point, so each step
    # that fails shrinks the target and the ties that must be summed.
    if violations:
        box = (nplus + ties).bbox()
        low, high, target = limit, 2 * (box.width() + box.height()) + 2, far
        if not beyond(target, ties, high).is_empty():
            raise KitRulesError("LU.b distance has no upper bound")
    else:
        low, high, target = 0, limit, nplus
    while high - low > 1:
        middle = (low + high) // 2
        rest = beyond(target, ties, middle)
        if rest.is_empty():
            high = middle
        else:
            low, target = middle, rest
    return area, tie_count, violations, high * dbu


# ---------------------------------------------------------------------------
# Wide-line spacing
# ---------------------------------------------------------------------------

def wide_errors(regions, rule, dbu):
    metal = regions[rule.layer]
    if metal.is_empty():
        return 0
    base = metal - regions[rule.exclude] if rule.exclude else metal
    half = round(rule.width_um / 2 / dbu)
    wide = base.sized(-half).sized(half)
    if wide.is_empty():
        return 0

    # Shielding is off. The wide region's edges lie on the metal's own, and
    # with shielding on they hide the pair when both lines are wide. The
    # kit's deck keeps shielding and misses that case.
    pairs = metal.separation_check(
        wide, round(rule.space_um / dbu), False, db.Region.Projection,
        None, round(rule.run_um / dbu) + 1, None, False)
    markers = pairs.polygons()
    markers.merge()
    return markers.count()


# ---------------------------------------------------------------------------
# One cell
# ---------------------------------------------------------------------------

def measure(path, cell_name):
    layout, cell = load(path, cell_name)
    dbu = layout.dbu
    regions = flat_regions(layout, cell)
    if all(region.is_empty() for region in regions.values()):
        raise KitRulesError(f"{path}: cell {cell_name} has no shapes on "
                            "Activ, Metal1 to Metal5 or TopMetal2")

    figures = Figures(cell_name)
    (figures.nplus_um2, figures.ties, figures.lu_b_violations,
     figures.lu_b_worst_um) = latchup(regions, cell.bbox(), dbu)
    for rule in WIDE_RULES:
        figures.wide[rule.name] = wide_errors(regions, rule, dbu)
    return figures


def number(value):
    if isinstance(value, int):
        return str(value)
    if math.isinf(value):
        return "inf"
    return f"{value:.3f}"


def report(all_figures):
    lines = []
    for figures in all_figures:
        lines += [
            (f"{figures.cell}_lu_b_violations",       figures.lu_b_violations),
            (f"{figures.cell}_lu_b_worst_um",         figures.lu_b_worst_um),
            (f"{figures.cell}_wide_space_violations", figures.wide_space_violations),
        ]

    lines += [
        ("lu_b_nplus_um2",  sum(figures.nplus_um2 for figures in all_figures)),
        ("lu_b_ties",       sum(figures.ties for figures in all_figures)),
        ("lu_b_violations", sum(figures.lu_b_violations for figures in all_figures)),
        ("lu_b_worst_um",   max(figures.lu_b_worst_um for figures in all_figures)),
    ]
    for rule in WIDE_RULES:
        lines.append((rule.figure, sum(figures.wide[rule.name] for figures in all_figures)))
    lines.append(("wide_space_violations",
                  sum(figures.wide_space_violations for figures in all_figures)))

    return "\n".join(f"{name} = {number(value)}" for name, value in lines)


# ---------------------------------------------------------------------------
# Command line
# ---------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python -m harrow_sense.kit_rules",
        description="Measure SG13G2 LU.b and the wide-line spacing rules on GDS cells.")
    parser.add_argument("--gds", action="append", required=True, metavar="FILE")
    parser.add_argument("--cell", action="append", required=True, metavar="NAME")
    parser.add_argument("--netlist", metavar="FILE",
                        help="extracted netlist that must hold every measured cell")
    arguments = parser.parse_args(argv)

    if len(arguments.gds) != len(arguments.cell):
        print("kit_rules: give one --cell for each --gds", file=sys.stderr)
        return 2

    # Under signoff the extracted netlist names the cells that were just
    # checked, so a GDS left over from another drawing is refused.
    if arguments.netlist:
        try:
            text = Path(arguments.netlist).read_text()
        except OSError as error:
            print(f"kit_rules: cannot read the netlist: {error}", file=sys.stderr)
            return 1
        cells = {line.split()[1].lower() for line in text.splitlines()
                 if line.lower().startswith(".subckt") and len(line.split()) > 1}
        missing = [name for name in arguments.cell if name.lower() not in cells]
        if missing:
            print(f"kit_rules: the netlist holds no subcircuit {', '.join(missing)}", file=sys.stderr)
            return 1

    # Every cell is measured before anything is printed, so a failure
    # leaves no partial figures on stdout.
    all_figures = []
    try:
        for path, cell_name in zip(arguments.gds, arguments.cell):
            start = time.monotonic()
            all_figures.append(measure(path, cell_name))
            print(f"kit_rules: {cell_name} from {path}, "
                  f"{time.monotonic() - start:.1f} s", file=sys.stderr)
    except KitRulesError as error:
        print(f"kit_rules: {error}", file=sys.stderr)
        return 1

    print(report(all_figures))
    return 0


if __name__ == "__main__":
    sys.exit(main())
