# ---------------------------------------------------------------------------
# datasheet.py  datasheet plots and characteristics table
# ---------------------------------------------------------------------------

import argparse
import csv
import json
import math
import re
import statistics
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from harrow_sense import error_estimate

ROOT = Path(__file__).resolve().parent.parent

CONFIGS = ("signoff/harrow_sense.toml", "signoff/harrow_sense_core.toml")
NETLISTS = {name: f"ip/{name}.spice" for name in ("redsa", "ctx_select", "sen_timer", "out_latch")}
DRAWN = ("redsa", "ctx_select")
CORNER_ORDER = ("tt", "slow", "fast", "sf", "fs")
CORNER_COLOURS = {"tt": "black", "slow": "tab:blue", "fast": "tab:red", "sf": "tab:green", "fs": "tab:purple"}

# Smallest sg13_lv device, the size a device of the REDSA paper is taken at
MINIMUM_W_UM = 0.15
MINIMUM_L_UM = 0.13

# Devices of the paper's REDSA (19 transistors), by the netlist's names
PAPER_DEVICES = {f"PM{index}" for index in range(8)} | {f"NM{index}" for index in range(7)} \
    | {"PI0", "NI0", "PI1", "NI1"}

# The paper's Table 2: sensing error rate at TMR 100% and 10% process variation, 40 nm
PAPER_TMR = 1.0
PAPER_ERROR_RATE = 0.09

FIGURE_SIZE = (6.4, 4.0)
FIGURE_DPI = 100
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class DatasheetError(RuntimeError):
    pass


# ---------------------------------------------------------------------------
# Files
# ---------------------------------------------------------------------------

def read_text(path, what):
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{what}: {path} does not exist")
    try:
        return path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise DatasheetError(f"{what}: {path} can't be read ({error})") from None


def finite(text, what):
    try:
        value = float(text)
    except ValueError:
        raise DatasheetError(f"{what}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise DatasheetError(f"{what}: {text!r} is not finite")
    return value


FIGURE_LINE = re.compile(rf"^(\w+)\s*=\s*({NUMBER})((?:\s+\w+=\s*{NUMBER})*)\s*$")


def parse_figures(text):
    """Every 'name = number' line of an ngspice or command log, in order."""
    figures = {}
    for line in text.splitlines():
        found = FIGURE_LINE.match(line.strip())
        if found:
            figures.setdefault(found.group(1), []).append(finite(found.group(2), found.group(1)))
    return figures


def one_figure(figures, name, where):
    values = figures.get(name)
    if not values:
        raise DatasheetError(f"{where}: no figure {name}")
    if len(set(values)) != 1:
        raise DatasheetError(f"{where}: {name} printed {len(values)} different values")
    return values[0]


def read_values(path):
    """Rows of a values.csv as (row, where, value, unit, netlist)."""
    text = read_text(path, "values table")
    rows = list(csv.reader(text.splitlines()))
    if not rows or rows[0] != ["row", "where", "value", "unit", "netlist"]:
        raise DatasheetError(f"{path}: unexpected header {rows[0] if rows else 'none'}")
    values = []
    for number, row in enumerate(rows[1:], start=2):
        if len(row) != 5:
            raise DatasheetError(f"{path}, line {number}: {len(row)} fields, expected 5")
        values.append((row[0], row[1], finite(row[2], f"{path}, line {number}"), row[3], row[4]))
    return values


def read_report(path):
    text = read_text(path, "sign-off report")
    try:
        report = json.loads(text)
    except json.JSONDecodeError as error:
        raise DatasheetError(f"{path}: {error}") from None
    if not isinstance(report, dict) or not isinstance(report.get("checks", {}).get("spec"), dict):
        raise DatasheetError(f"{path}: no spec check in the report")
    return report


def load_config(path):
    """Corners, benches and rows of a configuration with its included files."""
    path = ROOT / path
    merged = {"corner": [], "bench": [], "spec": [], "cell": []}
    # Included files first, as signoff orders the rows
    for part in (*(ROOT / name for name in include_list(path)), path):
        try:
            data = tomllib.loads(read_text(part, "configuration"))
        except tomllib.TOMLDecodeError as error:
            raise DatasheetError(f"{part}: {error}") from None
        for key in ("corner", "bench", "spec", "cell"):
            merged[key] += data.get(key, [])
        for key in ("kind", "library"):
            if key in data:
                merged[key] = data[key]
    if not merged["spec"]:
        raise DatasheetError(f"{path}: no [[spec]] rows")
    return merged


def include_list(path):
    data = tomllib.loads(read_text(path, "configuration"))
    include = data.get("include", [])
    return [include] if isinstance(include, str) else include


# ---------------------------------------------------------------------------
# Run folders
# ---------------------------------------------------------------------------

def netlist_source(run):
    """'extracted' where redsa and ctx_select come from their layouts, else 'schematic'."""
    folder = Path(run) / "netlists"
    if not folder.is_dir():
        raise DatasheetError(f"{run}: no netlists folder, so the netlist kind is unknown")
    extracted = [(folder / f"{cell}.spice").is_file() for cell in DRAWN]
    schematic = [(folder / f"{cell}.schematic.spice").is_file() for cell in DRAWN]
    if all(extracted) and not any(schematic):
        return "extracted"
    if all(schematic) and not any(extracted):
        return "schematic"
    raise DatasheetError(f"{run}: redsa and ctx_select are neither both extracted nor both schematic")


SOURCE_WORDS = {
    "extracted": "extracted redsa and ctx_select, schematic sen_timer and out_latch",
    "schematic": "schematic",
}

POINT_NAME = re.compile(rf"^(?P<corner>[a-z]+)_temp_(?P<temp>{NUMBER})_vdd_(?P<vdd>{NUMBER})$")


@dataclass
class Point:
    corner: str
    temp: float
    vdd: float
    figures: dict = field(default_factory=dict)


def check_conditions(folder, process, temp, vdd):
    """The run's deck and log must show the process, temperature and supply asked for."""
    deck = read_text(folder / "run.sp", "run deck")
    log = read_text(folder / "run.log", "run log")

    sections = re.findall(r"cornerMOSlv\.lib\s+mos_(\w+)", deck)
    if sections != [process]:
        raise DatasheetError(f"{folder}: MOS section {sections}, expected mos_{process}")
    temps = re.findall(rf"^\.temp\s+({NUMBER})", deck, re.MULTILINE)
    supplies = re.findall(rf"^\.param\s+vdd\s*=\s*({NUMBER})", deck, re.MULTILINE)
    if not temps or float(temps[0]) != temp:
        raise DatasheetError(f"{folder}: deck temperature {temps[:1]}, expected {temp}")
    if not supplies or float(supplies[0]) != vdd:
        raise DatasheetError(f"{folder}: first vdd parameter {supplies[:1]}, expected {vdd}")

    analysis = re.search(rf"Doing analysis at TEMP = ({NUMBER})", log)
    if not analysis or abs(float(analysis.group(1)) - temp) > 1e-6:
        raise DatasheetError(f"{folder}: the log does not show the analysis at {temp} C")
    node = re.search(rf"^vdd\s+({NUMBER})\s*$", log, re.MULTILINE)
    if not node or abs(float(node.group(1)) - vdd) > 1e-6:
        raise DatasheetError(f"{folder}: the log does not show vdd at {vdd} V")
    return log


def sweep_points(run, bench, corners):
    """Points of a bench swept with --at temp and vdd, each checked against its corner."""
    folder = Path(run) / "spec" / bench
    if not folder.is_dir():
        raise DatasheetError(f"{run}: no runs of the bench {bench}")
    points = []
    for child in sorted(folder.iterdir()):
        found = POINT_NAME.match(child.name)
        if not found:
            raise DatasheetError(f"{child}: not a run named CORNER_temp_T_vdd_V")
        corner = found.group("corner")
        if corner not in corners:
            raise DatasheetError(f"{child}: corner {corner} is not in the configuration")
        temp, vdd = float(found.group("temp")), float(found.group("vdd"))
        log = check_conditions(child, corners[corner]["process"], temp, vdd)
        points.append(Point(corner, temp, vdd, parse_figures(log)))
    if not points:
        raise DatasheetError(f"{folder}: no runs")
    return points


def corner_processes(config):
    return {corner["name"]: corner for corner in load_config(config)["corner"]}


# ---------------------------------------------------------------------------
# Recorded runs
# ---------------------------------------------------------------------------

def delay_supply(run):
    points = sweep_points(run, "delay", corner_processes("signoff/harrow_sense.toml"))
    for point in points:
        where = f"delay at {point.corner}, {point.temp:g} C, {point.vdd:g} V"
        point.figures = {name: one_figure(point.figures, name, where)
                         for name in ("read_ns", "rise_ns", "fall_ns", "vj_switch", "sen_width_ns")}
        if not 0.0 < point.figures["read_ns"] < 100.0:
            raise DatasheetError(f"{where}: read delay {point.figures['read_ns']} ns")
    expected = {(corner, temp, vdd) for corner in CORNER_ORDER
                for temp in (-40.0, 125.0) for vdd in (1.0, 1.1, 1.2, 1.32)}
    found = {(point.corner, point.temp, point.vdd) for point in points}
    if found != expected:
        missing = sorted(expected - found)
        raise DatasheetError(f"{run}: the delay sweep lacks {len(missing)} points, first {missing[:1]}")
    return points


def read_current(run):
    points = sweep_points(run, "read_current", corner_processes("recorded/records.toml"))
    for point in points:
        where = f"read_current at {point.corner}, {point.temp:g} C, {point.vdd:g} V"
        figures = {name: one_figure(point.figures, name, where)
                   for name in ("ipk_ua_1", "thalf_ns_1", "sen_ns_1", "vj_mv_1",
                                "ipk_ua_2", "thalf_ns_2", "sen_ns_2", "vj_mv_2")}
        for read in (1, 2):
            if not 0.0 < figures[f"ipk_ua_{read}"] < 1e4:
                raise DatasheetError(f"{where}: peak current {figures[f'ipk_ua_{read}']} uA")
            if not 0.0 < figures[f"thalf_ns_{read}"] <= figures[f"sen_ns_{read}"] + 2.0:
                raise DatasheetError(f"{where}: duration {figures[f'thalf_ns_{read}']} ns "
                                     f"outside SEN's {figures[f'sen_ns_{read}']} ns")
        point.figures = figures
    expected = {(corner, temp) for corner in CORNER_ORDER for temp in (-40.0, 125.0)}
    if {(point.corner, point.temp) for point in points} != expected or \
            any(point.vdd != 1.32 for point in points) or len(points) != len(expected):
        raise DatasheetError(f"{run}: read_current needs every corner at -40 and 125 C and 1.32 V")
    return points


def offset_samples(run, count):
    """offset_pct of each mismatch sample, checked against the run's sigma row."""
    folder = Path(run) / "spec" / "offset"
    samples = {}
    for child in folder.glob("*_sample_*") if folder.is_dir() else []:
        number = int(child.name.rsplit("_", 1)[1])
        figures = parse_figures(read_text(child / "command.log", "offset sample"))
        samples[number] = one_figure(figures, "offset_pct", str(child))
    if sorted(samples) != list(range(1, count + 1)):
        raise DatasheetError(f"{folder}: {len(samples)} offset samples, expected 1 to {count}")
    offsets = [samples[number] for number in range(1, count + 1)]

    sigma_rows = [value for row, _, value, _, _ in read_values(Path(run) / "spec" / "values.csv")
                  if row == "offset_sigma"]
    if len(sigma_rows) != 1:
        raise DatasheetError(f"{run}: {len(sigma_rows)} offset_sigma rows, expected one")
    if not math.isclose(statistics.stdev(offsets), sigma_rows[0], rel_tol=1e-6):
        raise DatasheetError(f"{run}: sigma of the samples {statistics.stdev(offsets):.6g} "
                             f"differs from the row's {sigma_rows[0]:.6g}")
    return offsets


BLOCKS = {"sa": "redsa", "sel": "ctx_select", "tim": "sen_timer", "lat": "out_latch"}
PHASES = {"pre": "select and\nprecharge", "dec": "decision", "end": "end of\nread", "rech": "recharge"}


def energy_split(run):
    """Energy in fJ by block and phase of the costlier read, scaled by the
    run's own totals."""
    log_path = Path(run) / "spec" / "energy_split" / "tt" / "run.log"
    figures = parse_figures(read_text(log_path, "energy split"))

    def get(name):
        return one_figure(figures, name, str(log_path))

    totals = [get(f"total_{read}_fj") for read in (0, 1)]
    if not math.isclose(max(totals), get("total_fj"), rel_tol=1e-6):
        raise DatasheetError(f"{log_path}: total_fj is not the costlier read")
    read = totals.index(max(totals))
    scales = [get(f"{block}_{read}_fj") / get(f"q_{short}_{read}") for short, block in BLOCKS.items()]
    if not all(math.isclose(scale, scales[0], rel_tol=1e-3) for scale in scales) or scales[0] >= 0:
        raise DatasheetError(f"{log_path}: the block energies do not follow one supply")
    table = {block: {phase: get(f"q_{short}_{read}_{phase}") * scales[0] for phase in PHASES}
             for short, block in BLOCKS.items()}
    for block, phases in table.items():
        if not math.isclose(sum(phases.values()), get(f"{block}_{read}_fj"), rel_tol=0.02, abs_tol=0.5):
            raise DatasheetError(f"{log_path}: the phases of {block} do not add up to its total")
    if not math.isclose(sum(get(f"{block}_{read}_fj") for block in BLOCKS.values()), get("total_fj"),
                        rel_tol=1e-3):
        raise DatasheetError(f"{log_path}: the blocks do not add up to total_fj")
    return table, get("total_fj")


READ_LINE = re.compile(r"^read (\d): expected (\d), Q (\d), resolved (\d)$")


def tmr50_reads(run, corner):
    """Outcome of each read of the nominal run and every sample: 'right', 'wrong' or 'unresolved'."""
    folder = Path(run) / "spec" / "tmr50"
    names = [corner] + [f"{corner}_sample_{number}" for number in range(1, 41)]
    outcomes = []
    for name in names:
        log = read_text(folder / name / "run.log", "TMR 50% run")
        reads = {}
        for line in log.splitlines():
            found = READ_LINE.match(line.strip())
            if found:
                read, expected, bit, resolved = map(int, found.groups())
                reads[read] = "unresolved" if not resolved else "right" if bit == expected else "wrong"
        if sorted(reads) != [1, 2, 3, 4]:
            raise DatasheetError(f"{folder / name}: reads {sorted(reads)}, expected 1 to 4")
        errors = one_figure(parse_figures(log), "errors", str(folder / name))
        if errors != sum(outcome != "right" for outcome in reads.values()):
            raise DatasheetError(f"{folder / name}: errors = {errors:g} disagrees with the reads")
        outcomes.append([reads[read] for read in (1, 2, 3, 4)])
    return outcomes


WAVE_NAMES = ["clk", "rst_n"] + [f"sel{index}" for index in range(8)] + \
    ["start", "xdut.sen", "xdut.outp", "xdut.outn", "q", "capture_q"] + \
    [f"cfg{index}" for index in range(8)] + ["done"]


def restore_waves(run):
    """Waveforms of copy a, the bench's error count, the restored code and the supply."""
    folder = Path(run) / "spec" / "restore_waves" / "tt"
    corner = corner_processes("recorded/records.toml")["tt"]
    log = check_conditions(folder, corner["process"], float(corner["temp"]), float(corner["vdd"]))
    errors = one_figure(parse_figures(log), "errors", str(folder))
    code = int(one_figure(parse_figures(log), "cfg_a", str(folder)))
    text = read_text(folder / "restore_waves.txt", "restore waveforms")
    lines = [line.split() for line in text.splitlines() if line.strip()]
    expected = ["time"] + [f"v(xa.{name})" for name in WAVE_NAMES]
    if not lines or lines[0] != expected:
        raise DatasheetError(f"{folder}: unexpected waveform header")
    columns = {name: [] for name in ["time"] + WAVE_NAMES}
    for number, row in enumerate(lines[1:], start=2):
        if len(row) != len(expected):
            raise DatasheetError(f"{folder}/restore_waves.txt, line {number}: {len(row)} fields")
        for name, value in zip(columns, row):
            columns[name].append(finite(value, f"restore_waves.txt, line {number}"))
    if len(columns["time"]) < 100:
        raise DatasheetError(f"{folder}: only {len(columns['time'])} waveform points")
    return columns, errors, code, float(corner["vdd"])


# ---------------------------------------------------------------------------
# Plots
# ---------------------------------------------------------------------------

def pyplot():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    plt.rcParams.update({"font.size": 8, "axes.titlesize": 9, "legend.fontsize": 7})
    return plt


def save(figure, path, footer):
    figure.text(0.01, 0.01, footer, fontsize=6.5, color="dimgray", ha="left", va="bottom", wrap=True)
    figure.savefig(path, dpi=FIGURE_DPI, metadata={"Software": None})
    pyplot().close(figure)
    size = Path(path).stat().st_size
    if size > 80_000:
        raise DatasheetError(f"{path} is {size} bytes, over 80 kB")


def plot_delay(points, path, footer, limits, processes):
    plt = pyplot()
    figure, axes = plt.subplots(1, 2, figsize=FIGURE_SIZE, sharey=True)
    for axis, temp in zip(axes, (-40.0, 125.0)):
        for corner in CORNER_ORDER:
            chosen = sorted((point.vdd, point.figures["read_ns"]) for point in points
                            if point.corner == corner and point.temp == temp)
            axis.plot([vdd for vdd, _ in chosen], [delay for _, delay in chosen], "o-",
                      color=CORNER_COLOURS[corner], label=f"{corner} ({processes[corner]})",
                      markersize=3)
        for name, value in limits.items():
            axis.axhline(value, color="gray", linestyle="--" if name == "read_delay" else ":",
                         linewidth=0.8)
            axis.text(1.33, value, f" {name} {value:g} ns", fontsize=6, va="bottom", ha="right")
        axis.set_title(f"{temp:g} C")
        axis.set_xlabel("VDD (V)")
        axis.grid(alpha=0.3)
    axes[0].set_ylabel("read delay, SEN to Q 50% (ns)")
    axes[0].legend(title="corner")
    figure.suptitle("Read delay against supply")
    figure.tight_layout(rect=(0, 0.05, 1, 1))
    save(figure, path, footer)


def plot_offset(offsets_200, offsets_ci, path, footer_200, footer_ci):
    plt = pyplot()
    figure, axis = plt.subplots(figsize=FIGURE_SIZE)
    low = math.floor(min(offsets_200 + offsets_ci) / 2.0) * 2.0 - 2.0
    high = math.ceil(max(offsets_200 + offsets_ci) / 2.0) * 2.0 + 2.0
    bins = [low + 2.0 * index for index in range(int((high - low) / 2.0) + 1)]
    axis.hist(offsets_200, bins=bins, density=True, color="tab:blue", alpha=0.45,
              label=f"200 samples, schematic (sigma {statistics.stdev(offsets_200):.2f}%, "
                    f"mean {statistics.mean(offsets_200):+.2f}%)")
    grid = [low + (high - low) * index / 400 for index in range(401)]
    for offsets, colour, label in ((offsets_200, "tab:blue", "normal, 200 samples"),
                                   (offsets_ci, "tab:red", "normal, 40 samples extracted")):
        mean, sigma = statistics.mean(offsets), statistics.stdev(offsets)
        axis.plot(grid, [normal_density(x, mean, sigma) for x in grid], color=colour, label=label)
    axis.plot(offsets_ci, [-0.004] * len(offsets_ci), "|", color="tab:red", markersize=8,
              label=f"40 samples, extracted (sigma {statistics.stdev(offsets_ci):.2f}%, "
                    f"mean {statistics.mean(offsets_ci):+.2f}%)")
    axis.set_xlabel("offset (% of R_P), ss, -40 C, 1.0 V")
    axis.set_ylabel("density (1/%)")
    axis.set_ylim(top=1.6 * axis.get_ylim()[1])
    axis.set_title("Resistance offset by bisection, mismatch samples at the slow corner")
    axis.legend(loc="upper left")
    axis.grid(alpha=0.3)
    figure.tight_layout(rect=(0, 0.07, 1, 1))
    save(figure, path, f"{footer_200}\n{footer_ci}")


def normal_density(x, mean, sigma):
    return math.exp(-0.5 * ((x - mean) / sigma)**2) / (sigma * math.sqrt(2.0 * math.pi))


def plot_energy(table, total, path, footer):
    plt = pyplot()
    figure, axis = plt.subplots(figsize=FIGURE_SIZE)
    positions = range(len(PHASES))
    colours = {"redsa": "tab:blue", "ctx_select": "tab:orange", "sen_timer": "tab:green",
               "out_latch": "tab:red"}

    # Charge returned to the supply is stacked below zero.
    above, below = [0.0] * len(PHASES), [0.0] * len(PHASES)
    for block, phases in table.items():
        heights = [phases[phase] for phase in PHASES]
        bottoms = [up if height >= 0 else down for height, up, down in zip(heights, above, below)]
        axis.bar(positions, heights, bottom=bottoms, color=colours[block],
                 label=f"{block} ({sum(heights):.0f} fJ)", width=0.6)
        above = [up + max(height, 0.0) for up, height in zip(above, heights)]
        below = [down + min(height, 0.0) for down, height in zip(below, heights)]
    for position, phase in zip(positions, PHASES):
        net = sum(phases[phase] for phases in table.values())
        axis.text(position, above[position] + 3, f"{net:.0f} fJ net", ha="center", fontsize=7)
    axis.axhline(0.0, color="black", linewidth=0.6)
    axis.set_xticks(list(positions), list(PHASES.values()))
    axis.set_ylabel("energy from VDD (fJ)")
    axis.set_title(f"Read energy by block and phase at tt, {total:.0f} fJ in all")
    axis.legend()
    axis.grid(axis="y", alpha=0.3)
    figure.tight_layout(rect=(0, 0.05, 1, 1))
    save(figure, path, footer)


def plot_tmr50(outcomes, path, footers):
    plt = pyplot()
    from matplotlib.colors import ListedColormap
    codes = {"right": 0, "wrong": 1, "unresolved": 2}
    figure, axes = plt.subplots(len(outcomes), 1, figsize=(6.4, 1.2 + 1.0 * len(outcomes)))
    for axis, (corner, reads) in zip(axes, outcomes.items()):
        grid = [[codes[run[read]] for run in reads] for read in range(4)]
        axis.imshow(grid, cmap=ListedColormap(["#cfe8cf", "tab:red", "black"]), vmin=0, vmax=2,
                    aspect="auto", interpolation="nearest")
        wrong = sum(outcome == "wrong" for run in reads for outcome in run)
        unresolved = sum(outcome == "unresolved" for run in reads for outcome in run)
        axis.set_title(f"{corner}: {wrong} wrong and {unresolved} unresolved of "
                       f"{4 * len(reads)} reads", loc="left")
        axis.set_yticks(range(4), ["1", "0", "1", "0"])
        axis.set_ylabel("stored bit")
        axis.set_xticks(range(0, len(reads), 5), ["nom."] + [str(n) for n in range(5, len(reads), 5)])
    axes[-1].set_xlabel("mismatch sample (red: wrong read)")
    figure.suptitle("Reads at TMR 50% with the worst junction variations and mismatch")
    figure.tight_layout(rect=(0, 0.08, 1, 1))
    save(figure, path, "\n".join(footers))


def plot_feedback(with_pair, without_pair, path, footer_with, footer_without):
    plt = pyplot()
    figure, axis = plt.subplots(figsize=(4.8, 4.4))
    axis.plot(with_pair, without_pair, "o", markersize=3, color="tab:blue")
    span = max(map(abs, with_pair + without_pair)) * 1.1
    axis.plot([-span, span], [-span, span], color="gray", linewidth=0.8)
    axis.set_xlim(-span, span)
    axis.set_ylim(-span, span)
    axis.set_aspect("equal")
    axis.set_xlabel(f"with PM4 and PM5 (sigma {statistics.stdev(with_pair):.2f}%)")
    axis.set_ylabel(f"without PM4 and PM5 (sigma {statistics.stdev(without_pair):.2f}%)")
    axis.set_title("Offset of the same 40 samples (% of R_P), slow corner")
    axis.grid(alpha=0.3)
    figure.tight_layout(rect=(0, 0.09, 1, 1))
    save(figure, path, f"{footer_with}\n{footer_without}")


def bus_segments(times, values):
    """(start, end, value) of each stretch where a decoded value holds."""
    segments = []
    for time, value in zip(times, values):
        if segments and segments[-1][2] == value:
            segments[-1][1] = time
        else:
            if segments:
                segments[-1][1] = time
            segments.append([time, time, value])
    return segments


def plot_restore(columns, code, supply, path, footer):
    plt = pyplot()
    times = [time * 1e9 for time in columns["time"]]
    half = supply / 2.0

    def bits(name):
        return [int(value > half) for value in columns[name]]

    selected = []
    for index in range(len(times)):
        high = [bit for bit in range(8) if columns[f"sel{bit}"][index] > half]
        selected.append("-" if not high else str(high[0]) if len(high) == 1 else "!")
    cfg = [sum(int(columns[f"cfg{bit}"][index] > half) << bit for bit in range(8))
           for index in range(len(times))]

    rows = [("clk", "clk"), ("rst_n", "rst_n"), ("sel (context)", None), ("start", "start"),
            ("SEN", "xdut.sen"), ("Q", "q"), ("capture flop", "capture_q"), ("cfg", None),
            ("done", "done")]
    figure, axis = plt.subplots(figsize=(6.4, 3.8))
    for level, (label, name) in enumerate(reversed(rows)):
        base = 1.4 * level
        if name:
            axis.plot(times, [base + value / supply for value in columns[name]], linewidth=0.7,
                      color="black" if name != "xdut.sen" else "tab:blue")
        else:
            values = selected if label.startswith("sel") else [f"{value:02X}" for value in cfg]
            for start, end, value in bus_segments(times, values):
                axis.fill_between([start, end], base, base + 1, color="#e8eef8", edgecolor="black",
                                  linewidth=0.5)
                if end - start > 6:
                    axis.text((start + end) / 2, base + 0.5, value, ha="center", va="center",
                              fontsize=6)
        axis.text(-4, base + 0.5, label, ha="right", va="center", fontsize=7)
    axis.set_xlim(0, times[-1])
    axis.set_ylim(-0.3, 1.4 * len(rows))
    axis.set_yticks([])
    axis.set_xlabel("time (ns)")
    axis.set_title(f"Restore of 0x{code:02X} at tt, copy a of the restore bench", fontsize=9)
    for spine in ("left", "right", "top"):
        axis.spines[spine].set_visible(False)
    figure.tight_layout(rect=(0.08, 0.05, 1, 1))
    save(figure, path, footer)


def plot_error_estimate(curves, path, footer):
    plt = pyplot()
    figure, axis = plt.subplots(figsize=(6.4, 5.0))
    for curve in curves:
        axis.semilogy([100 * tmr for tmr in curve["tmr"]], curve["mean"], curve["style"],
                      color=curve["colour"], label=curve["label"], linewidth=1.0, markersize=3)
    axis.plot([100 * PAPER_TMR], [PAPER_ERROR_RATE], "k*", markersize=8,
              label="REDSA paper, Table 2 (40 nm, 10% process variation)")
    axis.set_ylim(1e-12, 1.0)
    axis.set_xlim(10, 150)
    axis.set_xlabel("TMR at zero bias (%)")
    axis.set_ylabel("sensing error rate, mean of stored 0 and 1")
    axis.set_title("Sensing error estimate from the offset distribution (model decision law)")
    axis.legend(loc="upper center", bbox_to_anchor=(0.5, -0.13))
    axis.grid(alpha=0.3, which="both")
    figure.tight_layout(rect=(0, 0.06, 1, 1))
    save(figure, path, footer)


# ---------------------------------------------------------------------------
# Sensing error estimate
# ---------------------------------------------------------------------------

ESTIMATE_TMRS = (0.10, 0.50, 1.00, 1.50)


def error_cases(ci_offsets, offsets_200, fast_offsets, slow_bias, fast_bias):
    """The cases of the estimate: (label, bias V, temperature C, offsets, kind)."""
    return [
        ("40 samples extracted, normal, slow corner bias", slow_bias, -40.0, ci_offsets, "normal"),
        ("200 samples schematic, normal, slow corner bias", slow_bias, -40.0, offsets_200, "normal"),
        ("200 samples schematic, counted, slow corner bias", slow_bias, -40.0, offsets_200, "count"),
        ("40 samples extracted at the fast corner, normal, its bias and 125 C", fast_bias, 125.0,
         fast_offsets, "normal"),
    ]


def case_rates(case, tmr):
    _, bias, temp, offsets, kind = case
    if kind == "normal":
        return error_estimate.normal_rates(tmr, bias, statistics.mean(offsets),
                                           statistics.stdev(offsets), temp)
    return error_estimate.sample_rates(tmr, bias, offsets, temp)


# ---------------------------------------------------------------------------
# Characteristics table
# ---------------------------------------------------------------------------

def limit_text(row):
    unit = f" {row['unit']}" if row.get("unit") else ""
    parts = []
    if "min" in row:
        parts.append(f"at least {row['min']:g}{unit}")
    if "max" in row:
        parts.append(f"at most {row['max']:g}{unit}")
    return ", ".join(parts)


def worst(row, values):
    """The value with the least margin to the row's limits, and where it was."""
    def margin(value):
        low = value - row["min"] if "min" in row else math.inf
        high = row["max"] - value if "max" in row else math.inf
        return min(low, high)
    return min(values, key=lambda pair: margin(pair[0]))


def within(row, value):
    return ("min" not in row or value >= row["min"]) and ("max" not in row or value <= row["max"])


def row_source(row, config, netlist_kind):
    bench = row["figure"].split(".", 1)[0]
    if bench in ("model", "logic", "flow"):
        return bench
    if bench == "kit_rules":
        return "drawn GDS"
    benches = {entry["name"] for entry in config["bench"]}
    if bench not in benches and bench in {cell["name"] for cell in config["cell"]}:
        return "drawn GDS"
    return netlist_kind


def format_value(value):
    if value == 0:
        return "0"
    digits = 3 if abs(value) < 1000 else 4
    text = f"{value:.{digits}g}"
    if "e" in text:
        text = f"{value:.3g}"
    return text


def characteristics(config, run):
    """Rows of a loaded configuration as table lines, checked against the run's report."""
    values = read_values(Path(run) / "spec" / "values.csv")
    report = read_report(Path(run) / "report.json")
    items = {item["name"]: item for item in report["checks"]["spec"]["items"]}
    figures = report.get("figures", {})
    kind = netlist_source(run)

    lines = []
    for row in config["spec"]:
        name = row["name"]
        found = [(value, where) for row_name, where, value, _, _ in values if row_name == name]
        item = items.get(name)
        if row.get("stretch"):
            item = None
        elif item is None:
            raise DatasheetError(f"{run}: the report has no item for row {name}")

        if found:
            value, where = worst(row, found)
            if f"spec.{name}" not in figures or not math.isclose(figures[f"spec.{name}"], value,
                                                                  rel_tol=1e-6, abs_tol=1e-12):
                raise DatasheetError(f"{run}: row {name}, worst value {value:g} is not the report's")
            met = within(row, value)
            if item is not None and (item["status"] == "pass") != met:
                raise DatasheetError(f"{run}: row {name} is {item['status']} in the report, "
                                     f"but {value:g} is {'within' if met else 'outside'} its limit")
            status = "met" if met else "missed"
            figure = format_value(value)
            if len(found) > 1:
                where = f"{where} (worst of {len(found)})"
        else:
            if item is None or item["status"] == "pass":
                raise DatasheetError(f"{run}: row {name} has no value and did not fail")
            status, figure, where = "not measured", "none", ""
        if row.get("stretch"):
            status = f"stretch, {status}"
        elif item.get("pending"):
            status = f"{status}, pending"
        lines.append([name, limit_text(row), figure, where, row_source(row, config, kind), status])
    return lines, report.get("verdict", "unknown")


def list_table(rows, header, widths):
    lines = [".. list-table::", "   :header-rows: 1", f"   :widths: {' '.join(map(str, widths))}", ""]
    for row in [header] + rows:
        lines.append(f"   * - {row[0]}")
        lines += [f"     - {cell}" if cell else "     -" for cell in row[1:]]
    return lines


ROW_HEADER = ["Row", "Limit", "Figure", "Where", "Source", "Status"]
ROW_WIDTHS = (22, 16, 10, 22, 12, 18)


def row_parts(run_root, label):
    """The row tables of both configurations, each with its introducing sentence."""
    parts = {}
    run = Path(run_root) / "harrow_sense"
    rows, verdict = characteristics(load_config(CONFIGS[0]), run)
    parts["rows"] = [f"The rows of the read path in the {label} are given in the table below. "
                     f"Its verdict was {verdict}.", ""] + list_table(rows, ROW_HEADER, ROW_WIDTHS)

    run = Path(run_root) / "harrow_sense_core"
    rows, verdict = characteristics(load_config(CONFIGS[1]), run)
    figures = read_report(run / "report.json").get("figures", {})
    areas = []
    for cell in DRAWN:
        if f"{cell}.area_um2" not in figures:
            raise DatasheetError(f"{run}: the report has no area of {cell}")
        areas.append(f"{cell} {figures[f'{cell}.area_um2']:.0f} um2")
    parts["core"] = [f"The drawn cells take {' and '.join(areas)}. Their own rows, each cell "
                     f"simulated alone from its extracted layout in the same run, are given in the "
                     f"table below. That configuration's verdict was {verdict}.", ""] + \
        list_table(rows, ROW_HEADER, ROW_WIDTHS)
    return parts


def delay_part(points, command):
    supplies = sorted({point.vdd for point in points})
    header = ["Corner"] + [f"{temp:g} C, {volts(vdd)} V" for temp in (-40.0, 125.0) for vdd in supplies]
    rows = []
    for corner in CORNER_ORDER:
        delays = {(point.temp, point.vdd): point.figures["read_ns"] for point in points
                  if point.corner == corner}
        rows.append([corner] + [f"{delays[(temp, vdd)]:.3f}" for temp in (-40.0, 125.0)
                                for vdd in supplies])
    slowest = max(points, key=lambda point: point.figures["read_ns"])
    widths = [point.figures["sen_width_ns"] for point in points]
    ratios = [point.figures["sen_width_ns"] / point.figures["read_ns"] for point in points]
    return [f"The read delay from SEN to Q (ns) of ``{command}`` is given in the table below for "
            f"each corner's process, temperature end and supply. The slowest read took "
            f"{slowest.figures['read_ns']:.3f} ns at {slowest.corner}, {slowest.temp:g} C, "
            f"{volts(slowest.vdd)} V. SEN lasted {min(widths):.1f} to {max(widths):.1f} ns, at least "
            f"{min(ratios):.1f} times the read delay of the same point.", ""] + \
        list_table(rows, header, [10] + [8] * len(header[1:]))


def current_part(points, command):
    header = ["Corner", "Peak at -40 C (uA)", "Above half (ns)", "Peak at 125 C (uA)",
              "Above half (ns)", "Junction bias at the peak (mV)"]
    rows = []
    for corner in CORNER_ORDER:
        cells, biases = [corner], []
        for temp in (-40.0, 125.0):
            point = next(point for point in points if (point.corner, point.temp) == (corner, temp))
            read = 1 if point.figures["ipk_ua_1"] >= point.figures["ipk_ua_2"] else 2
            cells += [f"{point.figures[f'ipk_ua_{read}']:.1f}", f"{point.figures[f'thalf_ns_{read}']:.2f}"]
            biases.append(point.figures[f"vj_mv_{read}"])
        rows.append(cells + [f"{min(biases):.0f} to {max(biases):.0f}"])
    top = max(points, key=lambda point: max(point.figures["ipk_ua_1"], point.figures["ipk_ua_2"]))
    read = 1 if top.figures["ipk_ua_1"] >= top.figures["ipk_ua_2"] else 2
    return [f"The current of the parallel junction in ``{command}`` is given in the table below, "
            f"for the larger of the two reads at each point. The highest peak was "
            f"{top.figures[f'ipk_ua_{read}']:.1f} uA at {top.corner}, {top.temp:g} C, and the "
            f"current stayed above half of it for {top.figures[f'thalf_ns_{read}']:.2f} ns.", ""] + \
        list_table(rows, header, (10, 14, 12, 14, 12, 18))


MODEL_FIGURES = ("offset_pct", "t_one_rise_ns", "tau_rise_ns", "t_one_fall_ns", "tau_fall_ns",
                 "transistor_ns", "delay_ns", "delay_error_pct")


def model_fit(log_path):
    """Figures that one run of the model bench printed."""
    figures = parse_figures(read_text(log_path, "model bench log"))
    return {name: one_figure(figures, name, str(log_path)) for name in MODEL_FIGURES}


FAULT_DELAY = re.compile(rf"^row read_delay, (met|missed)[^:]*: ({NUMBER}) ns \(at most ({NUMBER})\) at (.+?);", re.M)


def fault_delay(log_path):
    """Status, worst read delay and where, of the delay bench on the faulted copy."""
    found = FAULT_DELAY.findall(read_text(log_path, "model-fault log"))
    if len(found) != 1:
        raise DatasheetError(f"{log_path}: expected one read_delay row, found {len(found)}")
    status, value, _, where = found[0]
    return status, float(value), where


def model_part(ci_fit, clean_fit, fault_fit, ci_label, fault_read):
    header = ["Figure", "Unit", ci_label, "make model-fault, design", "make model-fault, fault"]
    names = {
        "offset_pct": ("offset (OFFSET_PCT)", "% of R_P"),
        "t_one_rise_ns": ("t_one, Q rising (T_ONE_RISE_NS)", "ns"),
        "tau_rise_ns": ("tau, Q rising (TAU_RISE_NS)", "ns"),
        "t_one_fall_ns": ("t_one, Q falling (T_ONE_FALL_NS)", "ns"),
        "tau_fall_ns": ("tau, Q falling (TAU_FALL_NS)", "ns"),
        "transistor_ns": ("transistor read delay at TMR 100%", "ns"),
        "delay_ns": ("model read delay at TMR 100%", "ns"),
        "delay_error_pct": ("model error", "%"),
    }
    rows = [[label, unit] + [f"{fit[name]:.4g}" for fit in (ci_fit, clean_fit, fault_fit)]
            for name, (label, unit) in names.items()]
    return ["The fit of the model bench at tt (extracted redsa and ctx_select, schematic sen_timer "
            "and out_latch) is given in the table below, from the sign-off run and from both halves "
            "of ``make model-fault``, whose second half plants the SL return at minimum width. "
            f"On that copy the delay bench at the slow corner {fault_read[0]} the read_delay row "
            f"with {fault_read[1]:.3f} ns at {fault_read[2]}.",
            ""] + list_table(rows, header, (34, 10, 18, 18, 18))


def rate_text(rate, count=None):
    if count is not None:
        return f"{round(rate * count)} of {count}"
    return "below 1e-15" if rate < 1e-15 else f"{rate:.2g}"


def estimate_part(cases, biases, paper_sigma):
    header = ["Offset distribution and bias", "TMR", "Stored 0", "Stored 1", "Mean"]
    rows = []
    for case in cases:
        count = len(case[3]) if case[4] == "count" else None
        for tmr in ESTIMATE_TMRS:
            rates = case_rates(case, tmr)
            rows.append([case[0], f"{100 * tmr:.0f}%", rate_text(rates.stored_0, count),
                         rate_text(rates.stored_1, count),
                         rate_text(rates.mean) if count is None else
                         f"{rates.mean:.2g}" if rates.mean else "0"])
    return [f"The estimated error rates are given in the table below. The junction bias is "
            f"{biases['slow']:.3f} V at the slow corner and {biases['fast']:.3f} V at the fast one. "
            f"In the same decision law, at zero bias and with no TMR variation, the paper's rate of "
            f"{PAPER_ERROR_RATE:g} at TMR {100 * PAPER_TMR:.0f}% corresponds to a zero-mean offset "
            f"sigma of {paper_sigma:.0f}% of R_P.", ""] + list_table(rows, header, (40, 8, 14, 14, 14))


def write_generated(path, parts, label, run_root, records):
    text = [
        f".. Generated by make datasheet (python -m harrow_sense.datasheet) from the {label}",
        f"   (its {Path(*Path(run_root).parts[-2:])} folder) and the recorded runs in {records}. Edits are "
        f"lost at the next run.",
        "",
    ]
    for name, lines in parts.items():
        text += [f".. begin-{name}", ""] + lines + ["", f".. end-{name}", ""]
    Path(path).write_text("\n".join(text))


# ---------------------------------------------------------------------------
# Sizing table of the datasheet
# ---------------------------------------------------------------------------

DEVICE_LINE = re.compile(r"^X(\w+)\s+.*\bsg13_lv_[np]mos\s+w=([\d.]+)u\s+l=([\d.]+)u\s+ng=(\d+)",
                         re.IGNORECASE)


def netlist_devices(text):
    """Instance name (without X) to (W um, L um, fingers) of each sg13_lv device."""
    devices = {}
    for line in text.splitlines():
        found = DEVICE_LINE.match(line.strip())
        if found:
            name = found.group(1).upper()
            if name in devices:
                raise DatasheetError(f"device {name} appears twice")
            devices[name] = (float(found.group(2)), float(found.group(3)), int(found.group(4)))
    if not devices:
        raise DatasheetError("no sg13_lv devices found")
    return devices


def expand_names(text):
    """'PB0-7, NB0-7, PM4' into single names."""
    names = []
    for part in (piece.strip() for piece in text.split(",")):
        found = re.fullmatch(r"([A-Z]+)(\d+)-(\d+)", part)
        if found:
            names += [f"{found.group(1)}{index}"
                      for index in range(int(found.group(2)), int(found.group(3)) + 1)]
        elif re.fullmatch(r"[A-Z]+\d*", part):
            names.append(part)
        else:
            raise DatasheetError(f"sizing table: {part!r} is not a device name or range")
    return names


SIZE_CELL = re.compile(rf"^({NUMBER}) / ({NUMBER})(?: \(ng = (\d+)\))?$")


def sizing_rows(rst):
    """(block, names, W, L, ng) of each row of the datasheet's sizing table."""
    start = rst.find(".. sizing-table-start")
    end = rst.find(".. sizing-table-end")
    if start < 0 or end < start:
        raise DatasheetError("the datasheet has no sizing table between its markers")
    cells, rows = [], []
    for line in rst[start:end].splitlines():
        found = re.match(r"^\s*(\*)? +- (.*)$", line)
        if found:
            if found.group(1):
                cells = []
                rows.append(cells)
            cells.append(found.group(2).strip())
        elif cells and line.strip() and not line.strip().startswith(("..", ":")):
            cells[-1] += " " + line.strip()
    result = []
    for cells in rows[1:]:
        size = SIZE_CELL.match(cells[2]) if len(cells) >= 3 else None
        if not size:
            raise DatasheetError(f"sizing table: row {cells[:2]} has no size 'W / L' in its third cell")
        result.append((cells[0], expand_names(cells[1]), float(size.group(1)), float(size.group(2)),
                       int(size.group(3) or 1)))
    return result


def check_sizing(rst, netlists):
    """Every listed device must have its stated size, and every device the rule names is listed."""
    listed = {}
    for block, names, width, length, fingers in sizing_rows(rst):
        if block not in netlists:
            raise DatasheetError(f"sizing table: unknown block {block}")
        for name in names:
            if name not in netlists[block]:
                raise DatasheetError(f"sizing table: {block} has no device {name}")
            if netlists[block][name] != (width, length, fingers):
                raise DatasheetError(f"sizing table: {block} {name} is {netlists[block][name]}, "
                                     f"the table says {(width, length, fingers)}")
            if (block, name) in listed:
                raise DatasheetError(f"sizing table: {block} {name} is listed twice")
            listed[(block, name)] = True
    for block, devices in netlists.items():
        for name, (width, length, _) in devices.items():
            needed = block != "redsa" or name not in PAPER_DEVICES or \
                (width, length) != (MINIMUM_W_UM, MINIMUM_L_UM)
            if needed and (block, name) not in listed:
                raise DatasheetError(f"sizing table: {block} {name} ({width} / {length} um) is missing")
    return len(listed)


# ---------------------------------------------------------------------------
# Main
# ---------------------------------------------------------------------------

def volts(value):
    """1.0, 1.1 and 1.32 as printed in the benches' conditions."""
    text = f"{value:.2f}"
    return text[:-1] if text.endswith("0") else text


def footer_of(command, run, kind):
    return f"Run: {command} ({run}), {SOURCE_WORDS[kind]}."


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m harrow_sense.datasheet")
    parser.add_argument("--signoff-run", required=True,
                        help="folder holding harrow_sense/ and harrow_sense_core/ of a sign-off run")
    parser.add_argument("--ci-run", required=True, help="name of that run in plots and tables")
    parser.add_argument("--records", required=True, help="folder of the recorded runs")
    parser.add_argument("--doc", required=True, help="folder for the plots and the table")
    args = parser.parse_args(argv)

    try:
        build(Path(args.signoff_run), args.ci_run, Path(args.records), Path(args.doc))
    except DatasheetError as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    return 0


def build(signoff_run, ci_label, records, doc):
    if not doc.is_dir():
        raise DatasheetError(f"{doc} is not a folder")
    for picture in ("layout_redsa.png", "layout_ctx_select.png"):
        if not (doc / picture).is_file():
            raise DatasheetError(f"{doc / picture} is missing; make layout-png draws it")
    ci_run = signoff_run / "harrow_sense"

    # Sizing table against the netlists
    netlists = {block: netlist_devices(read_text(ROOT / path, "netlist"))
                for block, path in NETLISTS.items()}
    listed = check_sizing(read_text(doc / "datasheet.rst", "datasheet"), netlists)
    print(f"sizing table: {listed} devices match the netlists")

    # Rows of the sign-off run
    parts = row_parts(signoff_run, ci_label)

    # Read delay against supply
    run = records / "delay_supply"
    points = delay_supply(run)
    config = load_config(CONFIGS[0])
    limits = {row["name"]: row["max"] for row in config["spec"] if row["figure"] == "delay.read_ns"}
    processes = {name: corner["process"] for name, corner in corner_processes(CONFIGS[0]).items()}
    plot_delay(points, doc / "delay_supply.png",
               footer_of("make delay-supply", run, netlist_source(run)), limits, processes)
    parts["delay"] = delay_part(points, "make delay-supply")
    compare_ci_delay(points, ci_run)

    # Offset
    offsets_ci = offset_samples(ci_run, 40)
    run = records / "offset_200"
    offsets_200 = offset_samples(run, 200)
    plot_offset(offsets_200, offsets_ci, doc / "offset_histogram.png",
                footer_of("make offset-200", run, netlist_source(run)),
                f"Run: {ci_label}, row offset_sigma, {SOURCE_WORDS[netlist_source(ci_run)]}.")

    # Energy split
    run = records / "energy_split"
    table, total = energy_split(run)
    plot_energy(table, total, doc / "energy_split.png",
                footer_of("make energy-split", run, netlist_source(run)))

    # TMR 50% with mismatch
    outcomes, footers = {}, []
    for corner in ("fast", "sf", "fs"):
        run = records / f"tmr50_{corner}"
        outcomes[corner] = tmr50_reads(run, corner)
        footers.append(footer_of("make tmr50-mismatch", run, netlist_source(run)))
    plot_tmr50(outcomes, doc / "tmr50_mismatch.png", footers)

    # Without the feedback pair
    run = records / "no_feedback" / "build" / "signoff" / "harrow_sense.sim.offset"
    without_pair = offset_samples(run, 40)
    plot_feedback(offsets_200[:40], without_pair, doc / "no_feedback.png",
                  footer_of("make offset-200, first 40 samples", records / "offset_200",
                            netlist_source(records / "offset_200")),
                  footer_of("make no-feedback", run, netlist_source(run)))

    # Restore timing
    run = records / "restore_waves"
    columns, errors, code, supply = restore_waves(run)
    if errors != 0:
        raise DatasheetError(f"{run}: the restore run had {errors:g} errors")
    plot_restore(columns, code, supply, doc / "restore_timing.png",
                 footer_of("make restore-waves", run, netlist_source(run)))

    # Real-number model, and its move under the read-slowing fault
    fault_log = records / "model_fault" / "build" / "signoff" / "harrow_sense.sim.model" / \
        "spec" / "model" / "tt" / "command.log"
    parts["model"] = model_part(model_fit(ci_run / "spec" / "model" / "tt" / "command.log"),
                                model_fit(records / "model_clean" / "spec" / "model" / "tt" / "command.log"),
                                model_fit(fault_log), ci_label,
                                fault_delay(records / "model_fault.log"))

    # Read current
    parts["current"] = current_part(read_current(records / "read_current"), "make read-current")

    # Sensing error estimate
    biases = {"slow": delay_bias(ci_run, "slow", -40.0, 1.0),
              "fast": delay_bias(ci_run, "fast", 125.0, 1.32)}
    offsets_fast = offset_samples(records / "offset_fast", 40)
    cases = error_cases(offsets_ci, offsets_200, offsets_fast, biases["slow"], biases["fast"])
    grid = error_estimate.tmr_grid()
    styles = (("-", "tab:red"), ("--", "tab:blue"), ("o", "tab:blue"), ("-", "tab:orange"))
    curves = []
    for case, (style, colour) in zip(cases, styles):
        rates = [case_rates(case, tmr) for tmr in grid]
        chosen = [(tmr, rate.mean) for tmr, rate in zip(grid, rates)
                  if case[4] == "normal" or rate.mean > 0]
        if case[4] == "count":
            chosen = chosen[::5]
        curves.append({"tmr": [tmr for tmr, _ in chosen], "mean": [mean for _, mean in chosen],
                       "style": style, "colour": colour, "label": f"{case[0]} ({case[1]:.3f} V)"})
    plot_error_estimate(curves, doc / "error_estimate.png",
                        f"Model: decision law of the real-number model with the offsets of "
                        f"make offset-200 ({SOURCE_WORDS[netlist_source(records / 'offset_200')]}) "
                        f"and of the {ci_label} (row offset_sigma, "
                        f"{SOURCE_WORDS[netlist_source(ci_run)]}), junction bias vj_switch of that "
                        f"run's delay bench.")
    paper_sigma = error_estimate.equivalent_sigma(PAPER_ERROR_RATE, PAPER_TMR)
    parts["estimate"] = estimate_part(cases, biases, paper_sigma)

    write_generated(doc / "characteristics.rst", parts, ci_label, signoff_run, records)
    for name in parts:
        print(f"wrote part {name} of {doc / 'characteristics.rst'}")
    for line in parts["delay"][:1] + parts["current"][:1] + parts["estimate"][:1]:
        print(line)


def delay_bias(run, corner, temp, vdd):
    """vj_switch of the delay bench at one point of a run: the antiparallel junction's bias."""
    process = corner_processes("signoff/harrow_sense.toml")[corner]["process"]
    folder = Path(run) / "spec" / "delay"
    for child in sorted(folder.iterdir()) if folder.is_dir() else []:
        found = POINT_NAME.match(child.name)
        if found and (found.group("corner"), float(found.group("temp")), float(found.group("vdd"))) \
                == (corner, temp, vdd):
            log = check_conditions(child, process, temp, vdd)
            return one_figure(parse_figures(log), "vj_switch", str(child))
    raise DatasheetError(f"{run}: no delay run at {corner}, {temp:g} C, {vdd:g} V")


def compare_ci_delay(points, ci_run):
    """Largest difference to the sign-off run where both have a point."""
    ci_values = {(where, value) for row, where, value, _, _ in read_values(ci_run / "spec" / "values.csv")
                 if row == "read_delay"}
    differences = []
    for where, value in ci_values:
        found = re.match(rf"^(\w+) temp=({NUMBER}) vdd=({NUMBER})$", where)
        if not found:
            raise DatasheetError(f"{ci_run}: read_delay at {where!r} can't be read")
        for point in points:
            if (point.corner, point.temp, point.vdd) == \
                    (found.group(1), float(found.group(2)), float(found.group(3))):
                differences.append(abs(point.figures["read_ns"] - value))
    if not differences:
        raise DatasheetError(f"{ci_run}: no read_delay point in common with the supply sweep")
    print(f"delay: {len(differences)} points in common with the sign-off run, largest difference "
          f"{1000 * max(differences):.1f} ps")


if __name__ == "__main__":
    sys.exit(main())
