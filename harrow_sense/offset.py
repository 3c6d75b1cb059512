# ---------------------------------------------------------------------------
# offset.py  resistance offset of the read path by bisection
# ---------------------------------------------------------------------------

import math
import os
import re
import subprocess
import sys
import time
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
TOP = ROOT / "ip" / "harrow_sense.spice"

LOW_END    = -0.5
HIGH_END   = 0.5
RESOLUTION = 0.0025

LOW_SHARE  = 0.1
HIGH_SHARE = 0.9


class OffsetError(RuntimeError):
    pass


# ---------------------------------------------------------------------------
# Bisection
# ---------------------------------------------------------------------------

@dataclass
class Offset:
    d0: float
    d1: float
    probes: int

    @property
    def offset_pct(self):
        return 100.0 * (self.d0 + self.d1) / 2.0

    @property
    def unresolved_pct(self):
        return 100.0 * (self.d1 - self.d0)


def checked(outcome, d):
    if outcome is not None and outcome not in (0, 1):
        raise OffsetError(f"read at d = {d:+.6f} returned {outcome!r}, not 0, 1 or None")
    return outcome


def bracket(reads, bit):
    """(lo, hi) around the resolved-`bit` edge, narrowed by every read so far."""
    if bit == 0:
        lo = max(d for d, outcome in reads.items() if outcome == 0)
        hi = min(d for d, outcome in reads.items() if d > lo and outcome != 0)
    else:
        hi = min(d for d, outcome in reads.items() if outcome == 1)
        lo = max(d for d, outcome in reads.items() if d < hi and outcome != 1)
    return lo, hi


def find_edge(read, reads, bit, resolution):
    lo, hi = bracket(reads, bit)
    while hi - lo > resolution:
        middle = (lo + hi) / 2.0
        outcome = reads[middle] = checked(read(middle), middle)
        below_edge = outcome == 0 if bit == 0 else outcome != 1
        if below_edge:
            lo = middle
        else:
            hi = middle


def measure(read, low=LOW_END, high=HIGH_END, resolution=RESOLUTION):
    """d0 and d1 of a read function that maps d to 0, 1 or None (unresolved)."""
    reads = {low: checked(read(low), low), high: checked(read(high), high)}
    if reads[low] != 0:
        raise OffsetError(f"d = {low:+.4f} reads {reads[low]}, not a resolved 0")
    if reads[high] != 1:
        raise OffsetError(f"d = {high:+.4f} reads {reads[high]}, not a resolved 1")

    # The second search can read 0 inside the first one's last step, so both
    # edges are taken from every read rather than from either search alone.
    find_edge(read, reads, 0, resolution)
    find_edge(read, reads, 1, resolution)
    d0 = max(d for d, outcome in reads.items() if outcome == 0)
    d1 = min(d for d, outcome in reads.items() if outcome == 1)
    return Offset(d0, d1, len(reads))


# ---------------------------------------------------------------------------
# Probe deck
# ---------------------------------------------------------------------------

DECK = """\
offset probe of harrow_sense
.include "{header}"
.include "{netlist}"
.include "{top}"
.include "{stdcells}"
.csparam vdd_param={{vdd}}

* supplies
Vdd    vdd         0 {{vdd}}
Vss    vss         0 0

* input drivers
Vsel0  sel0_drive  0 pwl(0 0 20n 0 20.08n {{vdd}})
Vstart start_drive 0 pwl(0 0 30n 0 30.08n {{vdd}} 40n {{vdd}} 40.08n 0)
xbsel0  sel0  sel0_drive  vdd vss sg13g2_buf_2
xbsel1  sel1  vss         vdd vss sg13g2_buf_2
xbsel2  sel2  vss         vdd vss sg13g2_buf_2
xbsel3  sel3  vss         vdd vss sg13g2_buf_2
xbsel4  sel4  vss         vdd vss sg13g2_buf_2
xbsel5  sel5  vss         vdd vss sg13g2_buf_2
xbsel6  sel6  vss         vdd vss sg13g2_buf_2
xbsel7  sel7  vss         vdd vss sg13g2_buf_2
xbstart start start_drive vdd vss sg13g2_buf_2

* read path
xdut vdd vss start sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7
+ mp0 mp1 mp2 mp3 mp4 mp5 mp6 mp7 mn0 mn1 mn2 mn3 mn4 mn5 mn6 mn7 sl q qb harrow_sense

* capture flop on Q
xcapture capture capture_n vss q vdd vdd vss sg13g2_dfrbp_1

* junctions
.model mtj_bench mtj
Nmp0 mp0 sl mtj_bench state=0 scale={scale:.9f}
Nmn0 mn0 sl mtj_bench state=0
{others}

* Lines start discharged, as after wake-up, and the latch starts at a
* chosen state.
.ic v(xdut.blp)=0 v(xdut.bln)=0 v(sl)=0 v(q)={{{start_q}*vdd}} v(qb)={{{start_qb}*vdd}}

.control
set num_threads=1
save v(xdut.sen) v(xdut.outp) v(xdut.outn) v(xdut.blp) v(xdut.bln) v(q)

* No operating point: the bit lines and the latch nets float between reads,
* and on some mismatch samples at the slow corner it did not converge. Every
* node but those set above starts at 0 V, and 30 ns pass before SEN.
* Steps of at most 100 ps are enough: at tt the bisection found the same
* d0 and d1 with 10 ps steps, which take about three times as long.
tran 100p 41n uic

let supply   = vdd_param
let half     = 0.5 * supply
let sen_high = 0.9 * supply

* The window closes where SEN leaves 90% of VDD, before the precharge
* devices turn back on and pull the low output up.
{measures}

echo offset_probe_begin
print supply {names}
print {flags}
echo offset_probe_end
.endc
.end
"""

MEASURES = {
    "sen_rise": "when v(xdut.sen)=$&half rise=1",
    "sen_fall": "when v(xdut.sen)=$&sen_high fall=1 td=$&sen_rise",
    "outp_min": "min v(xdut.outp) from=$&sen_rise to=$&sen_fall",
    "outn_min": "min v(xdut.outn) from=$&sen_rise to=$&sen_fall",
    "outp_end": "find v(xdut.outp) at=$&sen_fall",
    "outn_end": "find v(xdut.outn) at=$&sen_fall",
    "blp_sen":  "find v(xdut.blp) at=$&sen_rise",
    "bln_sen":  "find v(xdut.bln) at=$&sen_rise",
    "q_end":    "find v(q) at=41n",
}

# A failed measure leaves its vector at this mark, which no time or
# voltage of the probe can reach.
UNSET = "1e99"
UNSET_BELOW = "1e98"

EXPECTED = {"supply", *MEASURES, *(f"ok_{name}" for name in MEASURES)}


# States of the seven other contexts (BLP junction, BLN junction)
OTHERS = {
    "mixed":        (0, 1),
    "swapped":      (1, 0),
    "parallel":     (0, 0),
    "antiparallel": (1, 1),
}


def probe_deck(scale, header, netlist, top=None, pdk_root=None, others="mixed", start_q=0):
    top = top or TOP
    pdk_root = pdk_root or os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise OffsetError("PDK_ROOT is not set, so the kit's standard cells can't be found")
    stdcells = Path(pdk_root) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice"

    if others not in OTHERS:
        raise OffsetError(f"unknown pattern of the other contexts: {others!r}")
    if start_q not in (0, 1):
        raise OffsetError(f"the latch can start at Q = 0 or 1, not {start_q!r}")
    state_p, state_n = OTHERS[others]
    lines = []
    for context in range(1, 8):
        lines.append(f"Nmp{context} mp{context} sl mtj_bench state={state_p}")
        lines.append(f"Nmn{context} mn{context} sl mtj_bench state={state_n}")

    measures = []
    for name, statement in MEASURES.items():
        measures.append(f"let {name} = {UNSET}")
        measures.append(f"meas tran {name} {statement}")
        measures.append(f"let ok_{name} = {name} lt {UNSET_BELOW}")

    return DECK.format(header=header, netlist=netlist, top=top, stdcells=stdcells,
                       scale=scale, others="\n".join(lines), start_q=start_q, start_qb=1 - start_q,
                       measures="\n".join(measures),
                       names=" ".join(MEASURES), flags=" ".join(f"ok_{name}" for name in MEASURES))


# ---------------------------------------------------------------------------
# Simulation and log
# ---------------------------------------------------------------------------

ERRORS = re.compile(
    r"^\s*(error|fatal)\b|failed|timestep too small|aborted|not a valid|unable to open|"
    r"undefined|unknown (subckt|model|device|parameter)|too (few|many) parameters|"
    r"cannot|can't|singular matrix|no such",
    re.IGNORECASE)

RESULT = re.compile(r"^(\w+) = ([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)$")


def run_deck(deck, simulator=("ngspice", "-b"), timeout=600):
    """Run one deck in its own folder and return the log, stdout then stderr."""
    deck = Path(deck)
    try:
        done = subprocess.run([*simulator, deck.name], cwd=deck.parent, capture_output=True,
                              text=True, timeout=timeout)
    except FileNotFoundError:
        raise OffsetError(f"the simulator {simulator[0]} was not found") from None
    except subprocess.TimeoutExpired:
        raise OffsetError(f"{deck} ran past {timeout} s") from None
    log = done.stdout + "\n" + done.stderr
    deck.with_suffix(".log").write_text(log)
    if done.returncode != 0:
        raise OffsetError(f"the simulator exited with {done.returncode} on {deck}")
    return log


def read_block(text, marker, expected, error=None):
    """Figures between MARKER_begin and MARKER_end; every expected name once, nothing else."""
    error = error or OffsetError
    for line in text.splitlines():
        if ERRORS.search(line):
            raise error(f"simulator error: {line.strip()}")

    lines = [line.strip() for line in text.splitlines()]
    begin, end = f"{marker}_begin", f"{marker}_end"
    if lines.count(begin) != 1 or lines.count(end) != 1:
        raise error(f"the log holds no single {marker} block")
    first, last = lines.index(begin), lines.index(end)
    if last < first:
        raise error(f"the {marker} block ends before it begins")

    values = {}
    for line in lines[first + 1:last]:
        if not line:
            continue
        found = RESULT.match(line)
        if not found:
            raise error(f"unreadable line in the {marker} block: {line!r}")
        name, number = found.group(1), float(found.group(2))
        if name not in expected or name in values:
            raise error(f"unexpected or repeated figure {name} in the {marker} block")
        if not math.isfinite(number):
            raise error(f"{name} is not finite")
        values[name] = number

    missing = set(expected) - set(values)
    if missing:
        raise error(f"the {marker} block lacks {', '.join(sorted(missing))}")
    return values


def parse_log(text):
    """Every figure of the result block, each checked by its own flag."""
    values = read_block(text, "offset_probe", EXPECTED)
    failed = [name for name in MEASURES if values[f"ok_{name}"] != 1.0]
    if failed:
        raise OffsetError(f"measures failed: {', '.join(failed)}")
    return {name: values[name] for name in ("supply", *MEASURES)}


def read_outcome(values):
    """0, 1 or None for a read that did not resolve within the SEN pulse."""
    supply = values["supply"]
    low, high = LOW_SHARE * supply, HIGH_SHARE * supply
    p_went_low = values["outp_min"] <= low
    n_went_low = values["outn_min"] <= low

    if p_went_low and not n_went_low and values["outp_end"] <= low and values["outn_end"] >= high:
        read = 1
    elif n_went_low and not p_went_low and values["outn_end"] <= low and values["outp_end"] >= high:
        read = 0
    else:
        return None

    q = values["q_end"]
    if low < q < high:
        raise OffsetError(f"Q ends at {q:.4f} V, between logic levels, after a resolved read")
    if int(q >= high) != read:
        raise OffsetError(f"Q reads {int(q >= high)} while {'OUTP' if read else 'OUTN'} went low")
    return read


# ---------------------------------------------------------------------------
# Probes in a run folder
# ---------------------------------------------------------------------------

class Prober:
    def __init__(self, folder, header, netlist, top=None, simulator=("ngspice", "-b"),
                 others="mixed", start_q=0):
        self.folder = Path(folder)
        self.header, self.netlist, self.top = header, netlist, top or TOP
        self.simulator = simulator
        self.others, self.start_q = others, start_q
        self.seconds = []

    def __call__(self, d):
        probe = self.folder / f"probe_{len(self.seconds):02d}"
        probe.mkdir(parents=True, exist_ok=True)
        deck = probe / "deck.sp"
        deck.write_text(probe_deck(1.0 + d, self.header, self.netlist, self.top,
                                  others=self.others, start_q=self.start_q))

        start = time.monotonic()
        values = parse_log(run_deck(deck, self.simulator))
        self.seconds.append(time.monotonic() - start)

        read = read_outcome(values)
        print(f"probe {len(self.seconds):2d}  d {100 * d:+9.4f} %  read {read}  "
              f"{self.seconds[-1]:.2f} s", file=sys.stderr, flush=True)
        return read


# ---------------------------------------------------------------------------
# Both first states of the latch
# ---------------------------------------------------------------------------

# The nominal offset at tt moves by about 0.6% of R_P between a latch that
# starts at Q = 0 and one at Q = 1, so each sample is measured from both and
# the offset farther from zero is kept. The second search starts in a
# bracket around the first result and widens to the full range if the
# bracket does not hold a resolved 0 and a resolved 1.
BRACKET = 0.05


def worse(first, second):
    """The Offset of the two whose offset lies farther from zero."""
    return second if abs(second.offset_pct) > abs(first.offset_pct) else first


def measure_both(make_prober, resolution=RESOLUTION):
    found = {0: measure(make_prober(0), resolution=resolution)}
    middle = (found[0].d0 + found[0].d1) / 2.0
    low, high = max(LOW_END, middle - BRACKET), min(HIGH_END, middle + BRACKET)
    try:
        found[1] = measure(make_prober(1), low, high, resolution)
    except OffsetError:
        found[1] = measure(make_prober(1), resolution=resolution)
    return found


def main():
    settings = {}
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        if not os.environ.get(name):
            print(f"offset: {name} is not set", file=sys.stderr)
            return 2
        settings[name] = os.environ[name]

    # Other contexts and the latch's first state, for the recorded runs
    # that look for a dependence of the offset on them
    others = os.environ.get("HARROW_OFFSET_OTHERS", "mixed")
    start_q = os.environ.get("HARROW_OFFSET_START_Q", "both")
    if start_q not in ("0", "1", "both"):
        print(f"offset: HARROW_OFFSET_START_Q is {start_q!r}, not 0, 1 or both", file=sys.stderr)
        return 2

    probers = []

    def make_prober(state):
        folder = Path(settings["SIGNOFF_DIR"]) / f"offset_{len(probers)}_q{state}"
        probers.append(Prober(folder, settings["SIGNOFF_HEADER"], settings["SIGNOFF_NETLIST"],
                              others=others, start_q=state))
        return probers[-1]

    try:
        if start_q == "both":
            both = measure_both(make_prober)
            found = worse(both[0], both[1])
        else:
            found = measure(make_prober(int(start_q)))
    except OffsetError as error:
        print(f"offset: {error}", file=sys.stderr)
        return 1

    probes = sum(len(prober.seconds) for prober in probers)
    seconds = sum(sum(prober.seconds) for prober in probers)
    print(f"offset: {probes} probes, {seconds:.1f} s", file=sys.stderr)
    if start_q == "both":
        print(f"offset_q0_pct = {both[0].offset_pct:.4f}")
        print(f"offset_q1_pct = {both[1].offset_pct:.4f}")
    print(f"offset_pct = {found.offset_pct:.4f}")
    print(f"unresolved_pct = {found.unresolved_pct:.4f}")
    print(f"d0_pct = {100 * found.d0:.4f}")
    print(f"d1_pct = {100 * found.d1:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
