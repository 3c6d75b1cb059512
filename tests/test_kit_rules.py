# ---------------------------------------------------------------------------
# test_kit_rules.py  LU.b and wide-line spacing at their limits
# ---------------------------------------------------------------------------

import math
import subprocess
import sys
from pathlib import Path

import gdstk
import pytest

from harrow_sense import kit_rules

ROOT = Path(__file__).resolve().parents[1]


def box(layer, x1, y1, x2, y2):
    number, datatype = kit_rules.LAYERS[layer]
    return gdstk.rectangle((x1, y1), (x2, y2), layer=number, datatype=datatype)


def write(folder, shapes, cell="probe", name="probe.gds"):
    library = gdstk.Library()
    top = library.new_cell(cell)
    top.add(*shapes)
    path = Path(folder) / name
    library.write_gds(str(path))
    return path


def measure(folder, shapes):
    return kit_rules.measure(write(folder, shapes), "probe")


def tie(x1, y1, x2, y2):
    return [box("Activ", x1, y1, x2, y2),
            box("pSD", x1 - 0.1, y1 - 0.1, x2 + 0.1, y2 + 0.1)]


def nplus(x1, y1, x2, y2):
    return [box("Activ", x1, y1, x2, y2)]


# ---------------------------------------------------------------------------
# LU.b
# ---------------------------------------------------------------------------
# The far edge of a 0.5 um N+ island is placed at the stated distance from
# a 1 um tie, so that distance is the worst one.

@pytest.mark.parametrize("side", ["tie_left", "tie_right"])
@pytest.mark.parametrize("distance, violations", [(19.9, 0), (20.1, 1)])
def test_lu_b_limit(tmp_path, side, distance, violations):
    if side == "tie_left":
        shapes = tie(0, 0, 1, 1) + nplus(1 + distance - 0.5, 0, 1 + distance, 1)
    else:
        shapes = tie(0, 0, 1, 1) + nplus(-distance, 0, -distance + 0.5, 1)
    figures = measure(tmp_path, shapes)
    assert figures.lu_b_violations == violations
    assert figures.lu_b_worst_um == pytest.approx(distance, abs=0.002)
    assert figures.ties == 1


@pytest.mark.parametrize("angle", [22.5, 45.0])
@pytest.mark.parametrize("distance, violations", [(19.9, 0), (20.1, 1)])
def test_lu_b_distance_is_euclidean(tmp_path, angle, distance, violations):
    x = round(1 + distance * math.cos(math.radians(angle)), 3)
    y = round(1 + distance * math.sin(math.radians(angle)), 3)
    figures = measure(tmp_path, tie(0, 0, 1, 1) + nplus(x - 0.5, y - 0.5, x, y))
    assert figures.lu_b_violations == violations
    assert figures.lu_b_worst_um == pytest.approx(distance, abs=0.002)


def test_lu_b_counts_part_of_long_nplus(tmp_path):
    figures = measure(tmp_path, tie(0, 0, 1, 1) + nplus(2, 0, 30, 0.5))
    assert figures.lu_b_violations == 1
    assert figures.lu_b_worst_um == pytest.approx(29.0, abs=0.002)


def test_lu_b_ignores_nplus_in_nwell(tmp_path):
    shapes = (tie(0, 0, 1, 1) + nplus(50, 0, 51, 1)
              + [box("NWell", 49, -1, 52, 2)])
    figures = measure(tmp_path, shapes)
    assert figures.nplus_um2 == 0.0
    assert figures.lu_b_violations == 0
    assert figures.lu_b_worst_um == 0.0


def test_lu_b_tie_in_nwell_does_not_count(tmp_path):
    shapes = (tie(0, 0, 1, 1) + [box("NWell", -1, -1, 2, 2)]
              + nplus(5, 0, 6, 1))
    figures = measure(tmp_path, shapes)
    assert figures.ties == 0
    assert figures.lu_b_violations == 1
    assert math.isinf(figures.lu_b_worst_um)


def test_lu_b_nsd_block_is_not_nplus(tmp_path):
    shapes = (tie(0, 0, 1, 1) + nplus(40, 0, 41, 1)
              + [box("nSD.block", 39.9, -0.1, 41.1, 1.1)])
    figures = measure(tmp_path, shapes)
    assert figures.lu_b_violations == 0
    assert figures.lu_b_worst_um == 0.0


# ---------------------------------------------------------------------------
# Wide-line spacing
# ---------------------------------------------------------------------------

def pair(layer, width, space, run, neighbour_width, order, length=None):
    """A line of the given width and a neighbour beside it over run um."""
    length = length or run + 4
    start = (length - run) / 2
    line = (0, 0, width, length)
    neighbour = (width + space, start, width + space + neighbour_width, start + run)
    if order == "wide_right":
        total = width + space + neighbour_width
        line, neighbour = [(total - x2, y1, total - x1, y2)
                           for x1, y1, x2, y2 in (line, neighbour)]
    return [box(layer, *line), box(layer, *neighbour)]


def errors(figures):
    return {name: count for name, count in figures.wide.items() if count}


ORDERS = ["wide_left", "wide_right"]


@pytest.mark.parametrize("order", ORDERS)
@pytest.mark.parametrize("space, expected", [(0.23, {"M2.e": 1}), (0.25, {})])
def test_metal2_wide_space(tmp_path, order, space, expected):
    figures = measure(tmp_path, pair("Metal2", 1.0, space, 2.0, 0.2, order))
    assert errors(figures) == expected


@pytest.mark.parametrize("order", ORDERS)
def test_short_run_does_not_count(tmp_path, order):
    figures = measure(tmp_path, pair("Metal2", 1.0, 0.23, 0.9, 0.2, order))
    assert errors(figures) == {}


@pytest.mark.parametrize("run, expected", [(1.0, {}), (1.01, {"M2.e": 1})])
def test_run_means_longer_than(tmp_path, run, expected):
    figures = measure(tmp_path, pair("Metal2", 1.0, 0.23, run, 0.2, "wide_left"))
    assert errors(figures) == expected


@pytest.mark.parametrize("width, expected", [(0.39, {}), (0.40, {"M2.e": 1})])
def test_metal2_wide_means_wider_than(tmp_path, width, expected):
    figures = measure(tmp_path, pair("Metal2", width, 0.23, 2.0, 0.2, "wide_left"))
    assert errors(figures) == expected


@pytest.mark.parametrize("order", ORDERS)
@pytest.mark.parametrize("space, expected", [(0.21, {"M1.e": 1}), (0.23, {})])
def test_metal1_wide_space(tmp_path, order, space, expected):
    figures = measure(tmp_path, pair("Metal1", 0.31, space, 2.0, 0.16, order))
    assert errors(figures) == expected


@pytest.mark.parametrize("layer", ["Metal3", "Metal4", "Metal5"])
def test_upper_metals_wide_space(tmp_path, layer):
    figures = measure(tmp_path, pair(layer, 1.0, 0.23, 2.0, 0.2, "wide_left"))
    assert errors(figures) == {layer.replace("Metal", "M") + ".e": 1}


@pytest.mark.parametrize("order", ORDERS)
@pytest.mark.parametrize("space, expected", [(0.59, {"M2.f": 1}), (0.61, {})])
def test_metal2_very_wide_space(tmp_path, order, space, expected):
    figures = measure(tmp_path, pair("Metal2", 12.0, space, 12.0, 0.2, order, length=16))
    assert errors(figures) == expected


def test_very_wide_needs_long_run(tmp_path):
    figures = measure(tmp_path, pair("Metal2", 12.0, 0.59, 9.0, 0.2, "wide_left", length=16))
    assert errors(figures) == {}


# The kit's deck misses this pair, because both lines are wide.
@pytest.mark.parametrize("space, expected", [(0.59, {"M2.f": 1}), (0.61, {})])
def test_two_wide_lines(tmp_path, space, expected):
    figures = measure(tmp_path, pair("Metal2", 12.0, space, 12.0, 12.0, "wide_left", length=12))
    assert errors(figures) == expected


@pytest.mark.parametrize("order", ORDERS)
@pytest.mark.parametrize("space, expected", [(4.9, {"TM2.bR": 1}), (5.1, {})])
def test_topmetal2_wide_space(tmp_path, order, space, expected):
    figures = measure(tmp_path, pair("TopMetal2", 6.0, space, 60.0, 2.0, order))
    assert errors(figures) == expected


def test_topmetal2_inside_ind_not_checked(tmp_path):
    shapes = pair("TopMetal2", 6.0, 4.9, 60.0, 2.0, "wide_left") + [box("IND", -1, -1, 7, 70)]
    figures = measure(tmp_path, shapes)
    assert errors(figures) == {}


# ---------------------------------------------------------------------------
# Command line
# ---------------------------------------------------------------------------

def figures_of(text):
    values = {}
    for line in text.splitlines():
        name, equals, value = line.partition(" = ")
        assert equals, f"not a figure line: {line}"
        values[name] = float(value)
    return values


def test_two_cells_are_summed(tmp_path, capsys):
    first = write(tmp_path, tie(0, 0, 1, 1) + nplus(20.6, 0, 21.1, 1)
                  + pair("Metal2", 1.0, 0.23, 2.0, 0.2, "wide_left"),
                  cell="redsa", name="redsa.gds")
    second = write(tmp_path, tie(0, 0, 1, 1) + nplus(5, 0, 6, 1)
                   + pair("Metal3", 1.0, 0.23, 2.0, 0.2, "wide_right"),
                   cell="ctx_select", name="ctx_select.gds")
    code = kit_rules.main(["--gds", str(first), "--cell", "redsa",
                           "--gds", str(second), "--cell", "ctx_select"])
    values = figures_of(capsys.readouterr().out)
    assert code == 0
    assert values["redsa_lu_b_violations"] == 1
    assert values["ctx_select_lu_b_violations"] == 0
    assert values["redsa_wide_space_violations"] == 1
    assert values["ctx_select_wide_space_violations"] == 1
    assert values["lu_b_violations"] == 1
    assert values["lu_b_worst_um"] == pytest.approx(20.1, abs=0.002)
    assert values["wide_space_m2_e"] == 1
    assert values["wide_space_m3_e"] == 1
    assert values["wide_space_violations"] == 2


def test_module_entry_point(tmp_path):
    path = write(tmp_path, tie(0, 0, 1, 1) + nplus(2, 0, 3, 1))
    done = subprocess.run([sys.executable, "-m", "harrow_sense.kit_rules",
                           "--gds", str(path), "--cell", "probe"],
                          cwd=ROOT, capture_output=True, text=True, timeout=60)
    assert done.returncode == 0, done.stderr
    values = figures_of(done.stdout)
    assert values["lu_b_violations"] == 0
    assert values["lu_b_worst_um"] == pytest.approx(2.0, abs=0.002)
    assert values["wide_space_violations"] == 0


def refused(capsys, argv, words):
    code = kit_rules.main(argv)
    captured = capsys.readouterr()
    assert code != 0
    assert captured.out == ""
    assert words in captured.err


def test_missing_file_fails(tmp_path, capsys):
    refused(capsys, ["--gds", str(tmp_path / "none.gds"), "--cell", "probe"], "no such file")


def test_text_file_fails(tmp_path, capsys):
    path = tmp_path / "text.gds"
    path.write_text("HEADER 600\nBGNLIB\n")
    refused(capsys, ["--gds", str(path), "--cell", "probe"], "not a GDS file")


def test_truncated_gds_fails(tmp_path, capsys):
    whole = write(tmp_path, tie(0, 0, 1, 1) + nplus(2, 0, 3, 1)).read_bytes()
    path = tmp_path / "truncated.gds"
    path.write_bytes(whole[: len(whole) // 2])
    refused(capsys, ["--gds", str(path), "--cell", "probe"], "unreadable GDS")


def test_missing_cell_fails(tmp_path, capsys):
    path = write(tmp_path, tie(0, 0, 1, 1))
    refused(capsys, ["--gds", str(path), "--cell", "redsa"], "no cell redsa")


def test_empty_cell_fails(tmp_path, capsys):
    library = gdstk.Library()
    library.new_cell("probe")
    path = tmp_path / "empty.gds"
    library.write_gds(str(path))
    refused(capsys, ["--gds", str(path), "--cell", "probe"], "has no shapes")


def test_cell_without_checked_layers_fails(tmp_path, capsys):
    path = write(tmp_path, [gdstk.rectangle((0, 0), (1, 1), layer=99)])
    refused(capsys, ["--gds", str(path), "--cell", "probe"], "no shapes on")


def test_second_cell_failure_prints_nothing(tmp_path, capsys):
    good = write(tmp_path, tie(0, 0, 1, 1), name="good.gds")
    refused(capsys, ["--gds", str(good), "--cell", "probe",
                     "--gds", str(good), "--cell", "ctx_select"], "no cell ctx_select")


def test_unpaired_arguments_fail(tmp_path, capsys):
    good = write(tmp_path, tie(0, 0, 1, 1))
    refused(capsys, ["--gds", str(good), "--gds", str(good), "--cell", "probe"], "one --cell")


def test_netlist_must_hold_the_cells(tmp_path):
    gds = tmp_path / "cell.gds"
    layout = gdstk.Library()
    cell = layout.new_cell("probe")
    cell.add(gdstk.rectangle((0, 0), (1, 1), layer=8, datatype=0))
    layout.write_gds(gds)
    good = tmp_path / "good.spice"
    good.write_text(".subckt probe a b\n.ends\n")
    other = tmp_path / "other.spice"
    other.write_text(".subckt elsewhere a b\n.ends\n")
    assert kit_rules.main(["--gds", str(gds), "--cell", "probe", "--netlist", str(good)]) == 0
    assert kit_rules.main(["--gds", str(gds), "--cell", "probe", "--netlist", str(other)]) == 1
    assert kit_rules.main(["--gds", str(gds), "--cell", "probe", "--netlist", str(tmp_path / "none")]) == 1
