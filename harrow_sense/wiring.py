# ---------------------------------------------------------------------------
# wiring.py  wiring and pair coupling of extracted cells
# ---------------------------------------------------------------------------

import argparse
import re
import sys
from collections import defaultdict
from pathlib import Path

# ---------------------------------------------------------------------------
# Device capacitance estimate
# ---------------------------------------------------------------------------
# Zero-bias values of the kit's sg13_lv model cards: oxide 2.24 nm, gate
# overlap 29 nm a side, junction bottom and STI sidewall.
COX      = 15.4     # fF/um2
OVERLAP  = 0.45     # fF/um of width, each side
AREA     = 0.98     # fF/um2 of diffusion
SIDEWALL = 0.025    # fF/um of diffusion perimeter

# Pair sides and their mirror names; a net not listed mirrors onto itself.
MIRROR = {"OUTP": "OUTN", "cp": "cn", "bp": "bn", "ap": "an", "kp": "kn", "BLP": "BLN", "ep": "en"}
MIRROR |= {f"MP{k}": f"MN{k}" for k in range(8)}
MIRROR |= {other: net for net, other in list(MIRROR.items())}
PAIRS = ("OUTP", "cp", "bp", "ap", "kp", "BLP")
RAILS = {"VDD", "VSS"}
MATCH = 0.10        # relative
MATCH_FLOOR = 0.02  # fF

SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


def number(text):
    match = re.fullmatch(r"([-+0-9.eE]+)([fpnum]?)", text.strip())
    if not match:
        raise ValueError(f"not a number: {text}")
    value = float(match.group(1))
    return value * SCALE.get(match.group(2), 1.0)


def read(path):
    """Device capacitance by net and coupling by net pair, in fF."""
    text = Path(path).read_text()
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line.strip() and not line.lstrip().startswith("*"):
            lines.append(line)
    device = defaultdict(float)
    coupling = defaultdict(float)
    cell = None
    for line in lines:
        words = line.split()
        head = words[0].lower()
        if head == ".subckt":
            cell = words[1]
        elif head == ".ends":
            continue
        elif head.startswith("x") and len(words) >= 6:
            drain, gate, source = words[1:4]
            params = {key.lower(): number(value) for key, value in (word.split("=", 1) for word in words[6:])}
            try:
                width, length = params["w"] * 1e6, params["l"] * 1e6
            except KeyError:
                raise SystemExit(f"{path}: device without w or l: {line}")
            device[gate] += width * (length * COX + 2 * OVERLAP)
            for net, area, perimeter in ((drain, "ad", "pd"), (source, "as", "ps")):
                device[net] += params.get(area, 0) * 1e12 * AREA + params.get(perimeter, 0) * 1e6 * SIDEWALL \
                    + width * OVERLAP
        elif head.startswith("c") and len(words) >= 4:
            one, other = words[1:3]
            if one != other:
                coupling[frozenset((one, other))] += number(words[3]) * 1e15
        else:
            raise SystemExit(f"{path}: line not understood: {line}")
    if cell is None:
        raise SystemExit(f"{path}: no subcircuit")
    if not coupling:
        raise SystemExit(f"{path}: no extracted capacitance")
    return cell, device, coupling


def wiring_of(coupling):
    total = defaultdict(float)
    for pair, value in coupling.items():
        for net in pair:
            total[net] += value
    return total


def mismatches(coupling, pairs):
    """(net, aggressor, c(net, aggressor), c(mirror net, mirror aggressor))
    for each pair side and aggressor, with its match."""
    rows = []
    aggressors = {net for pair in coupling for net in pair}
    for net in pairs:
        other = MIRROR[net]
        if not any(net in pair for pair in coupling) and not any(other in pair for pair in coupling):
            continue
        for aggressor in sorted(aggressors - {net, other}):
            mirror = MIRROR.get(aggressor, aggressor)
            one = coupling.get(frozenset((net, aggressor)), 0.0)
            two = coupling.get(frozenset((other, mirror)), 0.0)
            if one == two == 0.0:
                continue
            matched = abs(one - two) <= max(MATCH * max(one, two), MATCH_FLOOR)
            rows.append((net, aggressor, one, two, matched))
    return rows


def report(path, out=sys.stdout):
    cell, device, coupling = read(path)
    wiring = wiring_of(coupling)
    total = sum(coupling.values())
    print(f"{cell}: wiring {total:.2f} fF", file=out)
    print(f"{'net':<10}{'wiring fF':>11}{'device fF':>11}  over", file=out)
    over = 0
    for net in sorted(wiring, key=lambda name: -wiring[name]):
        if net in RAILS:
            continue
        flag = wiring[net] > device.get(net, 0.0)
        over += flag
        print(f"{net:<10}{wiring[net]:>11.2f}{device.get(net, 0.0):>11.2f}  {'yes' if flag else ''}", file=out)
    pairs = [net for net in PAIRS if net in wiring or MIRROR[net] in wiring]
    rows = mismatches(coupling, pairs)
    print(f"{'side':<6}{'aggressor':<11}{'fF':>8}{'mirror fF':>11}  match", file=out)
    unmatched = 0
    for net, aggressor, one, two, matched in rows:
        unmatched += not matched
        print(f"{net:<6}{aggressor:<11}{one:>8.3f}{two:>11.3f}  {'' if matched else 'no'}", file=out)
    print(f"{cell}: nets over their device capacitance {over}, unmatched couplings {unmatched}", file=out)
    return over, unmatched


def main(argv=None):
    parser = argparse.ArgumentParser(description="wiring and pair coupling of extracted cells")
    parser.add_argument("netlists", nargs="+")
    args = parser.parse_args(argv)
    for path in args.netlists:
        if not Path(path).is_file():
            raise SystemExit(f"{path}: no such netlist")
        report(path)
        print()


if __name__ == "__main__":
    main()
