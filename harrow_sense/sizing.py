# ---------------------------------------------------------------------------
# sizing.py  gm/ID, current density and delay tables
# ---------------------------------------------------------------------------

import argparse
import csv
import math
import os
import shutil
import subprocess
import sys
from pathlib import Path

# ---------------------------------------------------------------------------
# Corners, devices and sweep grid
# ---------------------------------------------------------------------------

CORNERS = {
    #        section    temp C  VDD V
    "tt": ("mos_tt",   25.0,  1.20),
    "ss": ("mos_ss",  -40.0,  1.00),
    "ff": ("mos_ff",  125.0,  1.32),
}

DEVICES = {
    #         kit cell        polarity
    "nmos": ("sg13_lv_nmos",  1),
    "pmos": ("sg13_lv_pmos", -1),
}

LENGTHS_UM = (0.13, 0.18, 0.25, 0.35, 0.5, 0.75, 1.0, 2.0)
WIDTH_UM = 1.0
STEP_V = 0.01

# kit diffusion extension for ng = 1 (z1 of the kit subcircuit)
DIFFUSION_UM = 0.34

QUANTITIES = ("vgs", "vds", "vgt", "ids", "gm", "gds", "cgg", "cgsol", "cgdol")

COLUMNS = (
    "device", "corner", "temp_c", "vdd_v", "w_um", "l_um", "vds_v", "vgs_v",
    "vov_v", "id_a", "id_per_w_ua_per_um", "gm_s", "gm_over_id_per_v",
    "gds_s", "cgg_f", "ft_hz", "tau_cv_s", "tau_ft_s",
)


class SizingError(RuntimeError):
    pass


# ---------------------------------------------------------------------------
# Deck
# ---------------------------------------------------------------------------

def kit_root():
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise SizingError("PDK_ROOT is not set")
    kit = Path(pdk_root) / "ihp-sg13g2"
    if not (kit / "libs.tech" / "ngspice" / "models" / "cornerMOSlv.lib").is_file():
        raise SizingError(f"no SG13G2 MOS models under {kit}")
    return kit


def probe(device, index, quantity):
    """Vector name of a PSP operating-point quantity of instance X<index>."""
    cell = DEVICES[device][0]
    return f"@n.x{index}.n{cell}[{quantity}]"


def format_number(value):
    return f"{value:.6g}"


def make_deck(device, corner, lengths_um, width_um=WIDTH_UM, step_v=STEP_V,
              data_file="sweep.txt"):
    cell, polarity = DEVICES[device]
    section, temp, vdd = CORNERS[corner]
    models = kit_root() / "libs.tech" / "ngspice" / "models" / "cornerMOSlv.lib"

    width = width_um * 1e-6
    area = width * DIFFUSION_UM * 1e-6
    perimeter = 2.0 * (width + DIFFUSION_UM * 1e-6)

    lines = [
        f"* sizing sweep {cell} {corner}",
        f".lib {models} {section}",
        f".temp {format_number(temp)}",
        "",
        f"Vd d 0 {format_number(polarity * vdd / 2)}",
        "Vg g 0 0",
    ]

    # One instance per length, all on the same nodes. Each current is read
    # from the device's own operating point, never from the shared sources.
    for index, length in enumerate(lengths_um):
        lines.append(
            f"X{index} d g 0 0 {cell} w={format_number(width_um)}u "
            f"l={format_number(length)}u ng=1 "
            f"as={area:.6g} ad={area:.6g} ps={perimeter:.6g} pd={perimeter:.6g}")

    vectors = [probe(device, index, quantity)
               for index in range(len(lengths_um)) for quantity in QUANTITIES]
    gate_stop = polarity * vdd
    drain_start = polarity * vdd / 2
    lines += [
        "",
        ".control",
        "save " + " ".join(vectors),
        f"dc Vg 0 {format_number(gate_stop)} {format_number(polarity * step_v)} "
        f"Vd {format_number(drain_start)} {format_number(gate_stop)} "
        f"{format_number(drain_start)}",
        "set wr_singlescale",
        "set wr_vecnames",
        "set numdgt=10",
        f"wrdata {data_file} " + " ".join(vectors),
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines), vectors


# ---------------------------------------------------------------------------
# ngspice run and output parsing
# ---------------------------------------------------------------------------

def run_ngspice(deck_text, folder, ngspice="ngspice", data_file="sweep.txt"):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    executable = shutil.which(ngspice)
    if executable is None:
        raise SizingError(f"ngspice not found: {ngspice}")

    init = kit_root() / "libs.tech" / "ngspice" / ".spiceinit"
    (folder / ".spiceinit").write_text(init.read_text() + "\nset num_threads=1\n")
    (folder / "sweep.cir").write_text(deck_text)
    data = folder / data_file
    if data.exists():
        data.unlink()

    environment = dict(os.environ, PDK="ihp-sg13g2")
    result = subprocess.run([executable, "-b", "sweep.cir"], cwd=folder,
                            capture_output=True, text=True, env=environment)
    log = result.stdout + result.stderr
    (folder / "sweep.log").write_text(log)
    if result.returncode != 0:
        raise SizingError(f"ngspice exited with {result.returncode}:\n{log}")
    if not data.is_file():
        raise SizingError(f"ngspice wrote no {data_file}:\n{log}")
    return data.read_text()


def parse_wrdata(text, vectors):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames."""
    lines = [line.split() for line in text.splitlines() if line.strip()]
    if not lines:
        raise SizingError("empty sweep output")
    header, rows = lines[0], lines[1:]
    if header[1:] != list(vectors):
        raise SizingError(f"unexpected sweep header: {' '.join(header)}")
    if not rows:
        raise SizingError("sweep output has a header and no data")

    columns = {name: [] for name in vectors}
    for number, row in enumerate(rows, start=2):
        if len(row) != len(header):
            raise SizingError(f"line {number}: {len(row)} fields, expected {len(header)}")
        try:
            values = [float(field) for field in row[1:]]
        except ValueError as error:
            raise SizingError(f"line {number}: {error}") from None
        if not all(math.isfinite(value) for value in values):
            raise SizingError(f"line {number}: value not finite")
        for name, value in zip(vectors, values):
            columns[name].append(value)
    return columns


# ---------------------------------------------------------------------------
# Tables
# ---------------------------------------------------------------------------

def build_rows(columns, device, corner, lengths_um, width_um=WIDTH_UM):
    _, temp, vdd = CORNERS[corner]
    rows = []
    for index, length in enumerate(lengths_um):
        data = {quantity: columns[probe(device, index, quantity)]
                for quantity in QUANTITIES}
        for point in range(len(data["ids"])):
            vgs = abs(data["vgs"][point])
            vds = abs(data["vds"][point])
            ids = abs(data["ids"][point])
            gm = abs(data["gm"][point])
            cgg = data["cgg"][point] + data["cgsol"][point] + data["cgdol"][point]
            if ids <= 0.0 or cgg <= 0.0:
                raise SizingError(
                    f"{device} {corner} L={length} um: ids {ids:g} A, cgg {cgg:g} F "
                    f"at VGS {vgs:g} V")
            rows.append({
                "device": DEVICES[device][0],
                "corner": corner,
                "temp_c": temp,
                "vdd_v": vdd,
                "w_um": width_um,
                "l_um": length,
                "vds_v": vds,
                "vgs_v": vgs,
                "vov_v": data["vgt"][point],
                "id_a": ids,
                "id_per_w_ua_per_um": ids / width_um * 1e6,
                "gm_s": gm,
                "gm_over_id_per_v": gm / ids,
                "gds_s": abs(data["gds"][point]),
                "cgg_f": cgg,
                "ft_hz": gm / (2.0 * math.pi * cgg),
                "tau_cv_s": cgg * vdd / ids,
                "tau_ft_s": cgg / gm if gm > 0.0 else math.inf,
            })
    check_grid(rows, vdd)
    return rows


def check_grid(rows, vdd):
    """The sweep must cover VGS from 0 to VDD at VDS = VDD/2 and VDD."""
    for length in sorted({row["l_um"] for row in rows}):
        for vds in (vdd / 2, vdd):
            curve = branch(rows, length, vds)
            if len(curve) < 3:
                raise SizingError(f"L={length} um, VDS={vds:g} V: {len(curve)} points")
            if abs(curve[0]["vgs_v"]) > 1e-6 or abs(curve[-1]["vgs_v"] - vdd) > 1e-3:
                raise SizingError(f"L={length} um, VDS={vds:g} V: VGS range "
                                  f"{curve[0]['vgs_v']:g} to {curve[-1]['vgs_v']:g} V")


def branch(rows, length, vds):
    curve = [row for row in rows
             if row["l_um"] == length and abs(row["vds_v"] - vds) < 1e-6]
    return sorted(curve, key=lambda row: row["vgs_v"])


def density_at_gm_over_id(curve, target):
    """ID/W where gm/ID falls through target, searched down from VGS = VDD.

    Interpolated linearly in log(ID/W). None when the curve never reaches it.
    """
    for upper, lower in zip(reversed(curve[1:]), reversed(curve[:-1])):
        high = lower["gm_over_id_per_v"]
        low = upper["gm_over_id_per_v"]
        if low <= target <= high and high > low:
            fraction = (target - low) / (high - low)
            log_upper = math.log(upper["id_per_w_ua_per_um"])
            log_lower = math.log(lower["id_per_w_ua_per_um"])
            return math.exp(log_upper + fraction * (log_lower - log_upper))
    return None


def write_csv(rows, path):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    with path.open("w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=COLUMNS)
        writer.writeheader()
        for row in rows:
            writer.writerow({key: (format_number(value) if isinstance(value, float)
                                   else value) for key, value in row.items()})


def sweep(device, corner, folder, lengths_um=LENGTHS_UM, width_um=WIDTH_UM,
          step_v=STEP_V, ngspice="ngspice"):
    deck, vectors = make_deck(device, corner, lengths_um, width_um, step_v)
    text = run_ngspice(deck, folder, ngspice)
    columns = parse_wrdata(text, vectors)
    return build_rows(columns, device, corner, lengths_um, width_um)


# ---------------------------------------------------------------------------
# Summary
# ---------------------------------------------------------------------------

def summary(rows, device, corner):
    _, _, vdd = CORNERS[corner]
    cell = DEVICES[device][0]

    def cell_text(value, scale=1.0):
        return "-" if value is None else f"{value * scale:.2f}"

    lines = [
        f"{cell} at {corner} (VDS = VDD/2 for gm/ID, VGS = VDS = {vdd:g} V for delay)",
        f"{'L um':>6}  {'ID/W @ gm/ID 10':>16}  {'ID/W @ gm/ID 15':>16}  {'tau ps':>8}",
        f"{'':>6}  {'uA/um':>16}  {'uA/um':>16}  {'':>8}",
    ]
    for length in sorted({row["l_um"] for row in rows}):
        analog = branch(rows, length, vdd / 2)
        switching = branch(rows, length, vdd)[-1]
        lines.append(
            f"{length:>6.2f}  "
            f"{cell_text(density_at_gm_over_id(analog, 10.0)):>16}  "
            f"{cell_text(density_at_gm_over_id(analog, 15.0)):>16}  "
            f"{cell_text(switching['tau_cv_s'], 1e12):>8}")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Build sizing tables from ngspice sweeps.")
    parser.add_argument("--out", required=True, type=Path)
    parser.add_argument("--corners", nargs="+", choices=sorted(CORNERS),
                        default=["tt", "ss", "ff"])
    parser.add_argument("--devices", nargs="+", choices=sorted(DEVICES),
                        default=["nmos", "pmos"])
    parser.add_argument("--lengths", nargs="+", type=float, default=list(LENGTHS_UM),
                        metavar="UM")
    parser.add_argument("--width", type=float, default=WIDTH_UM, metavar="UM")
    parser.add_argument("--step", type=float, default=STEP_V, metavar="V")
    parser.add_argument("--ngspice", default="ngspice")
    arguments = parser.parse_args(argv)

    tables = {}
    for device in arguments.devices:
        for corner in arguments.corners:
            cell = DEVICES[device][0]
            rows = sweep(device, corner, arguments.out / "runs" / f"{cell}_{corner}",
                         arguments.lengths, arguments.width, arguments.step,
                         arguments.ngspice)
            write_csv(rows, arguments.out / f"{cell}_{corner}.csv")
            tables[device, corner] = rows

    summary_corner = "tt" if "tt" in arguments.corners else arguments.corners[0]
    for device in arguments.devices:
        print(summary(tables[device, summary_corner], device, summary_corner))
        print()
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except SizingError as error:
        print(f"sizing: {error}", file=sys.stderr)
        sys.exit(1)
