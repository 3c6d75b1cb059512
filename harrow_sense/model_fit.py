# ---------------------------------------------------------------------------
# model_fit.py  fit and check of the real-number read model
# ---------------------------------------------------------------------------

import math
import os
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

from harrow_sense import offset

ROOT = Path(__file__).resolve().parent.parent
MODEL = ROOT / "rtl" / "read_path_model.sv"
MODEL_BENCH = ROOT / "tb" / "model_delay_tb.sv"
PAIR = ROOT / "benches" / "read_pair.inc"
PAIRS = ROOT / "benches" / "pairs.inc"

# Zero-bias parallel resistance of the bench junction (RA 5 Ohm um2 on a
# 40 nm circular pillar)
R_P = 5.0e-12 / (math.pi * 40.0e-9**2 / 4.0)

FIT_TMR   = (0.5, 1.5)
CHECK_TMR = 1.0


class ModelError(RuntimeError):
    pass


# ---------------------------------------------------------------------------
# Delay law
# ---------------------------------------------------------------------------

def relative_difference(stored, tmr):
    """(r_blp - r_bln) / r_bln of a pair at zero bias; a stored 1 puts BLP antiparallel."""
    if tmr <= 0:
        raise ModelError(f"TMR must be positive, not {tmr}")
    return tmr if stored else 1.0 / (1.0 + tmr) - 1.0


@dataclass
class Law:
    t_one_ns: float
    tau_ns: float

    def delay_ns(self, overdrive):
        if overdrive == 0:
            raise ModelError("a pair exactly at the offset has no delay")
        return self.t_one_ns - self.tau_ns * math.log(abs(overdrive))


def fit_law(points, offset_pct):
    """t_one and tau through two (relative difference, delay) points of one polarity."""
    if len(points) != 2:
        raise ModelError(f"the law takes two points, not {len(points)}")
    (d_a, t_a), (d_b, t_b) = points
    x_a = d_a - offset_pct / 100.0
    x_b = d_b - offset_pct / 100.0
    if x_a * x_b <= 0:
        raise ModelError("both points must lie on one side of the offset")
    if abs(abs(x_a) - abs(x_b)) < 1e-9:
        raise ModelError("the two points have the same overdrive")
    for delay in (t_a, t_b):
        if not (math.isfinite(delay) and delay > 0):
            raise ModelError(f"delay {delay!r} is not a positive number")
    tau = (t_a - t_b) / math.log(abs(x_b) / abs(x_a))
    return Law(t_a + tau * math.log(abs(x_a)), tau)


def error_pct(model_ns, transistor_ns):
    """Worst relative error over both polarities, in %."""
    if set(model_ns) != {"rise", "fall"} or set(transistor_ns) != {"rise", "fall"}:
        raise ModelError("both polarities are needed on both sides")
    return max(100.0 * abs(model_ns[edge] - transistor_ns[edge]) / transistor_ns[edge]
               for edge in ("rise", "fall"))


# ---------------------------------------------------------------------------
# Result blocks of ngspice and Icarus
# ---------------------------------------------------------------------------

def read_block(text, marker, expected):
    """Figures between MARKER_begin and MARKER_end, as the offset probe reads them."""
    return offset.read_block(text, marker, expected, ModelError)


# ---------------------------------------------------------------------------
# Transistor reads
# ---------------------------------------------------------------------------

DECK = """\
model fit: two opposite reads at TMR {tmr}
.include "{header}"
.include "{netlist}"
.include "{top}"
.include "{pairs}"
.include "{stdcells}"

.param tmr={tmr}
.include "{pair}"

.save v(q) v(vdd) v(xdut.sen)

.control
set num_threads=1
run
let vdd_half = v(vdd)[0] / 2
let unset = 1e99
let sen_1 = unset
let sen_2 = unset
let sen_1_end = unset
let q_1 = unset
let q_2 = unset
meas tran sen_1     when v(xdut.sen)=$&vdd_half rise=1
meas tran sen_1_end when v(xdut.sen)=$&vdd_half fall=1
meas tran sen_2     when v(xdut.sen)=$&vdd_half rise=2
meas tran q_1       when v(q)=$&vdd_half rise=1
meas tran q_2       when v(q)=$&vdd_half fall=1
let measured = (sen_1 lt 1e98) & (sen_1_end lt 1e98) & (sen_2 lt 1e98) & (q_1 lt 1e98) & (q_2 lt 1e98)
let rise_ns = (q_1 - sen_1) * 1e9
let fall_ns = (q_2 - sen_2) * 1e9
let sen_ns = (sen_1_end - sen_1) * 1e9
echo transistor_delay_begin
print measured rise_ns fall_ns sen_ns
echo transistor_delay_end
.endc
.end
"""

TRANSISTOR_FIGURES = ("measured", "rise_ns", "fall_ns", "sen_ns")


def transistor_deck(tmr, header, netlist, pdk_root=None):
    pdk_root = pdk_root or os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise ModelError("PDK_ROOT is not set, so the kit's standard cells can't be found")
    stdcells = Path(pdk_root) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice"
    return DECK.format(tmr=f"{tmr:g}", header=header, netlist=netlist, top=offset.TOP,
                       pairs=PAIRS, pair=PAIR, stdcells=stdcells)


def transistor_delays(text):
    values = read_block(text, "transistor_delay", TRANSISTOR_FIGURES)
    if values["measured"] != 1.0:
        raise ModelError("a read of the transistor deck did not cross half of VDD")
    for name in ("rise_ns", "fall_ns", "sen_ns"):
        if values[name] <= 0:
            raise ModelError(f"{name} = {values[name]} is not positive")
    return {"rise": values["rise_ns"], "fall": values["fall_ns"]}, values["sen_ns"]


def simulate_transistors(folder, tmr, header, netlist):
    run = Path(folder) / f"tmr_{round(100 * tmr):03d}"
    run.mkdir(parents=True, exist_ok=True)
    deck = run / "deck.sp"
    deck.write_text(transistor_deck(tmr, header, netlist))
    try:
        return transistor_delays(offset.run_deck(deck, timeout=1200))
    except offset.OffsetError as error:
        raise ModelError(str(error)) from None


# ---------------------------------------------------------------------------
# Model reads in Icarus
# ---------------------------------------------------------------------------

MODEL_FIGURES = ("rise_ns", "fall_ns", "unjudged")


def model_delays(text):
    values = read_block(text, "model_delay", MODEL_FIGURES)
    if values["unjudged"] != 0:
        raise ModelError(f"the model left {values['unjudged']:g} reads unjudged")
    delays = {"rise": values["rise_ns"], "fall": values["fall_ns"]}
    for edge, delay in delays.items():
        if delay <= 0:
            raise ModelError(f"Q never moved on the {edge} read of the model")
    return delays


def simulate_model(folder, offset_pct, rise, fall, tmr, sen_ns):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    parameters = {
        "OFFSET_PCT": offset_pct,
        "T_ONE_RISE_NS": rise.t_one_ns, "TAU_RISE_NS": rise.tau_ns,
        "T_ONE_FALL_NS": fall.t_one_ns, "TAU_FALL_NS": fall.tau_ns,
        "TMR": tmr, "R_P": R_P, "SEN_NS": sen_ns,
    }
    program = folder / "model_delay.vvp"
    command = ["iverilog", "-g2012", "-s", "model_delay_tb", "-o", str(program)]
    command += [f"-Pmodel_delay_tb.{name}={value!r}" for name, value in parameters.items()]
    command += [str(MODEL), str(MODEL_BENCH)]

    log = []
    for step in (command, ["vvp", "-n", str(program)]):
        try:
            done = subprocess.run(step, capture_output=True, text=True, timeout=120)
        except FileNotFoundError:
            raise ModelError(f"{step[0]} was not found") from None
        except subprocess.TimeoutExpired:
            raise ModelError(f"{step[0]} ran past 120 s") from None
        log.append(done.stdout + done.stderr)
        if done.returncode != 0:
            (folder / "model_delay.log").write_text("\n".join(log))
            raise ModelError(f"{step[0]} exited with {done.returncode}")
    (folder / "model_delay.log").write_text("\n".join(log))
    return model_delays(log[-1])


# ---------------------------------------------------------------------------
# Bench
# ---------------------------------------------------------------------------

def fit(transistors, offset_pct):
    """Rise and fall laws from transistor delays at the two fit TMRs."""
    laws = {}
    for edge, stored in (("rise", 1), ("fall", 0)):
        points = [(relative_difference(stored, tmr), transistors[tmr][edge]) for tmr in FIT_TMR]
        laws[edge] = fit_law(points, offset_pct)
    return laws


def main():
    settings = {}
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        if not os.environ.get(name):
            print(f"model: {name} is not set", file=sys.stderr)
            return 2
        settings[name] = os.environ[name]
    folder = Path(settings["SIGNOFF_DIR"])
    header, netlist = settings["SIGNOFF_HEADER"], settings["SIGNOFF_NETLIST"]

    try:
        # Offset bisection, nominal netlist
        probers = []

        def make_prober(state):
            probers.append(offset.Prober(folder / f"offset_q{state}", header, netlist, start_q=state))
            return probers[-1]

        both = offset.measure_both(make_prober)
        offset_pct = offset.worse(both[0], both[1]).offset_pct

        # Transistor reads at the fit points and the check point
        transistors, sen_ns = {}, {}
        for tmr in (*FIT_TMR, CHECK_TMR):
            transistors[tmr], sen_ns[tmr] = simulate_transistors(folder, tmr, header, netlist)
            print(f"model: TMR {tmr:g}: rise {transistors[tmr]['rise']:.4f} ns, "
                  f"fall {transistors[tmr]['fall']:.4f} ns", file=sys.stderr)

        laws = fit(transistors, offset_pct)
        model = simulate_model(folder / "model", offset_pct, laws["rise"], laws["fall"],
                               CHECK_TMR, sen_ns[CHECK_TMR])
    except (ModelError, offset.OffsetError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1

    print(f"offset_pct = {offset_pct:.4f}")
    print(f"t_one_rise_ns = {laws['rise'].t_one_ns:.5f}")
    print(f"tau_rise_ns = {laws['rise'].tau_ns:.5f}")
    print(f"t_one_fall_ns = {laws['fall'].t_one_ns:.5f}")
    print(f"tau_fall_ns = {laws['fall'].tau_ns:.5f}")
    print(f"transistor_ns = {max(transistors[CHECK_TMR].values()):.5f}")
    print(f"delay_ns = {max(model.values()):.5f}")
    print(f"delay_error_pct = {error_pct(model, transistors[CHECK_TMR]):.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
