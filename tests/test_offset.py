# ---------------------------------------------------------------------------
# test_offset.py  known answers of the offset bisection and probe
# ---------------------------------------------------------------------------

import difflib
import math
import os
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from harrow_sense import offset

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"
STANDIN = CASES / "standin_harrow_sense.spice"
LEAVES = ["redsa", "ctx_select", "sen_timer", "out_latch"]

R_P = 5.0 / (math.pi * 0.04**2 / 4.0)


def comparator(low_edge, high_edge):
    """Reads 0 below low_edge, 1 above high_edge, unresolved in between."""
    def read(d):
        if d < low_edge:
            return 0
        if d > high_edge:
            return 1
        return None
    return read


def band(trip, width):
    return comparator(trip - width / 2, trip + width / 2)


# ---------------------------------------------------------------------------
# Bisection on Python comparators
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("trip, width", [(0.07, 0.02), (-0.03, 0.005), (0.0123, 0.0)])
def test_known_trip_and_band(trip, width):
    found = offset.measure(band(trip, width))
    assert found.offset_pct == pytest.approx(100 * trip, abs=0.25)
    assert found.unresolved_pct == pytest.approx(100 * width, abs=0.5)
    assert found.d0 < trip - width / 2 <= found.d0 + offset.RESOLUTION
    assert found.d1 - offset.RESOLUTION <= trip + width / 2 < found.d1


# ---------------------------------------------------------------------------
# Both first states of the latch
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("trip_q0, trip_q1, kept", [
    (-0.005, 0.001, -0.005), (0.001, -0.005, -0.005),
    (0.02, -0.01, 0.02), (-0.01, 0.02, 0.02)])
def test_worse_of_both_states(trip_q0, trip_q1, kept):
    trips = {0: trip_q0, 1: trip_q1}
    both = offset.measure_both(lambda state: band(trips[state], 0.002))
    assert both[0].offset_pct == pytest.approx(100 * trip_q0, abs=0.25)
    assert both[1].offset_pct == pytest.approx(100 * trip_q1, abs=0.25)
    assert offset.worse(both[0], both[1]).offset_pct == pytest.approx(100 * kept, abs=0.25)
    assert offset.worse(both[1], both[0]).offset_pct == pytest.approx(100 * kept, abs=0.25)


def test_second_state_outside_bracket():
    trips = {0: -0.2, 1: 0.2}
    both = offset.measure_both(lambda state: band(trips[state], 0.0))
    assert both[1].offset_pct == pytest.approx(20, abs=0.25)


def test_second_state_uses_bracket():
    calls = {0: 0, 1: 0}

    def make(state):
        def read(d):
            calls[state] += 1
            return band(0.01, 0.0)(d)
        return read

    offset.measure_both(make)
    assert calls[1] < calls[0]


@pytest.mark.parametrize("low_edge, high_edge", [(-0.04, 0.01), (-0.01, 0.04)])
def test_unequal_edges(low_edge, high_edge):
    found = offset.measure(comparator(low_edge, high_edge))
    assert found.d0 == pytest.approx(low_edge, abs=offset.RESOLUTION)
    assert found.d1 == pytest.approx(high_edge, abs=offset.RESOLUTION)
    assert found.d0 < found.d1
    assert found.offset_pct == pytest.approx(50 * (low_edge + high_edge), abs=0.25)
    assert found.unresolved_pct == pytest.approx(100 * (high_edge - low_edge), abs=0.5)


def test_each_d_is_read_once():
    seen = []

    def read(d):
        seen.append(d)
        return band(0.07, 0.02)(d)

    found = offset.measure(read)
    assert len(seen) == len(set(seen)) == found.probes
    assert found.probes <= 2 + 2 * 9


@pytest.mark.parametrize("read", [
    comparator(-0.6, 0.1),
    comparator(-0.2, 0.6),
    lambda d: 1 if d < 0 else 0,
    lambda d: None,
], ids=["low end unresolved", "high end unresolved", "swapped sense", "never resolves"])
def test_range_end_wrong_way_fails(read):
    with pytest.raises(offset.OffsetError):
        offset.measure(read)


@pytest.mark.parametrize("bad", [2, -1, "1", 0.5])
def test_read_outside_outcomes_fails(bad):
    with pytest.raises(offset.OffsetError):
        offset.measure(lambda d: bad if d == 0.0 else band(0.07, 0.02)(d))


# ---------------------------------------------------------------------------
# Log parsing and read outcome
# ---------------------------------------------------------------------------

def test_good_log_parses():
    values = offset.parse_log((CASES / "probe_good.log").read_text())
    assert values["supply"] == 1.2
    assert values["outn_min"] == pytest.approx(-1.01589e-3)
    assert offset.read_outcome(values) == 0


@pytest.mark.parametrize("case", ["probe_missing.log", "probe_failed.log", "probe_flag_zero.log",
                                  "probe_error.log", "probe_not_number.log", "probe_garbled.log",
                                  "probe_no_block.log"])
def test_bad_log_fails(case):
    with pytest.raises(offset.OffsetError):
        offset.parse_log((CASES / case).read_text())


def test_nonzero_exit_fails(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text("* not run\n")
    good = CASES / "probe_good.log"
    simulator = (sys.executable, "-c", f"import sys; print(open({str(good)!r}).read()); sys.exit(1)")
    with pytest.raises(offset.OffsetError, match="exited"):
        offset.run_deck(deck, simulator)


def test_missing_simulator_fails(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text("* not run\n")
    with pytest.raises(offset.OffsetError, match="not found"):
        offset.run_deck(deck, ("nokit-ngspice", "-b"))


def values(outp_min, outn_min, outp_end, outn_end, q_end):
    return {"supply": 1.2, "outp_min": outp_min, "outn_min": outn_min,
            "outp_end": outp_end, "outn_end": outn_end, "q_end": q_end}


@pytest.mark.parametrize("case, read", [
    (values(0.01, 0.90, 0.01, 1.19, 1.2), 1),
    (values(0.90, 0.01, 1.19, 0.01, 0.0), 0),
    (values(0.60, 0.60, 0.61, 0.60, 0.0), None),
    (values(0.10, 0.60, 0.10, 1.00, 1.2), None),
    (values(0.01, 0.01, 0.01, 1.19, 1.2), None),
    (values(0.01, 0.90, 0.30, 1.19, 1.2), None),
], ids=["one", "zero", "both mid", "low side short of 10%", "both went low", "low side came back"])
def test_outcome(case, read):
    assert offset.read_outcome(case) == read


@pytest.mark.parametrize("case", [
    values(0.01, 0.90, 0.01, 1.19, 0.0),
    values(0.90, 0.01, 1.19, 0.01, 1.2),
    values(0.01, 0.90, 0.01, 1.19, 0.6),
], ids=["Q low on OUTP low", "Q high on OUTN low", "Q between levels"])
def test_q_disagreeing_fails(case):
    with pytest.raises(offset.OffsetError):
        offset.read_outcome(case)


# ---------------------------------------------------------------------------
# Probe deck text
# ---------------------------------------------------------------------------

def test_decks_differ_only_in_scale(tmp_path):
    first = offset.probe_deck(1.0 + 0.125, "h.spice", "n.spice", pdk_root="/kit").splitlines()
    second = offset.probe_deck(1.0 - 0.0625, "h.spice", "n.spice", pdk_root="/kit").splitlines()
    changed = [line for line in difflib.unified_diff(first, second, lineterm="", n=0)
               if line[:1] in "+-" and not line.startswith(("+++", "---"))]
    assert changed == ["-Nmp0 mp0 sl mtj_bench state=0 scale=1.125000000",
                       "+Nmp0 mp0 sl mtj_bench state=0 scale=0.937500000"]


def test_deck_holds_product_loads():
    deck = offset.probe_deck(1.0, "h.spice", "n.spice", pdk_root="/kit")
    assert ".model mtj_bench mtj" in deck
    assert deck.count("sg13g2_buf_2") == 9
    assert "sg13g2_dfrbp_1" in deck
    assert f'.include "{offset.TOP}"' in deck
    assert deck.count(" mtj_bench state=") == 16


@pytest.mark.parametrize("others, state_p, state_n", [
    ("mixed", 0, 1), ("swapped", 1, 0), ("parallel", 0, 0), ("antiparallel", 1, 1)])
def test_other_contexts(others, state_p, state_n):
    deck = offset.probe_deck(1.0, "h.spice", "n.spice", pdk_root="/kit", others=others)
    for context in range(1, 8):
        assert f"Nmp{context} mp{context} sl mtj_bench state={state_p}\n" in deck
        assert f"Nmn{context} mn{context} sl mtj_bench state={state_n}\n" in deck
    assert "Nmp0 mp0 sl mtj_bench state=0 scale=1.000000000" in deck
    assert "Nmn0 mn0 sl mtj_bench state=0\n" in deck


@pytest.mark.parametrize("start_q, q, qb", [(0, "{0*vdd}", "{1*vdd}"), (1, "{1*vdd}", "{0*vdd}")])
def test_latch_start(start_q, q, qb):
    deck = offset.probe_deck(1.0, "h.spice", "n.spice", pdk_root="/kit", start_q=start_q)
    assert f"v(q)={q} v(qb)={qb}" in deck


@pytest.mark.parametrize("others, start_q", [("checkerboard", 0), ("mixed", 2), ("mixed", "1")])
def test_bad_conditions_fail(others, start_q):
    with pytest.raises(offset.OffsetError):
        offset.probe_deck(1.0, "h.spice", "n.spice", pdk_root="/kit", others=others, start_q=start_q)


def test_deck_needs_kit(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(offset.OffsetError):
        offset.probe_deck(1.0, "h.spice", "n.spice")


# ---------------------------------------------------------------------------
# ngspice runs
# ---------------------------------------------------------------------------

@pytest.fixture(scope="session")
def startup(tmp_path_factory):
    """A start-up folder for hand runs: the kit's own lines, one thread, the junction model."""
    for tool in ("openvaf", "ngspice", "make"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} not found on PATH")
    if not os.environ.get("PDK_ROOT"):
        pytest.fail("PDK_ROOT is not set")
    build = subprocess.run(["make", "-C", str(ROOT), "osdi"], capture_output=True, text=True)
    osdi = ROOT / "build" / "models" / "mtj.osdi"
    if build.returncode != 0 or not osdi.is_file():
        pytest.fail(f"model build failed:\n{build.stdout}\n{build.stderr}")

    folder = tmp_path_factory.mktemp("spiceinit")
    kit = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit"
    (folder / ".spiceinit").write_text(kit.read_text() + f"\nset num_threads=1\nosdi {osdi}\n")
    return folder


@pytest.fixture
def spice(startup, monkeypatch):
    monkeypatch.setenv("SPICE_USERINIT_DIR", str(startup))
    monkeypatch.setenv("PDK", "ihp-sg13g2")
    return startup


def header(folder, seed=None, name="header.spice"):
    models = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
    mismatch = "_mismatch" if seed else ""
    path = folder / name
    path.write_text(f"* tt, seed {seed}\n"
                    f".lib {models}/cornerMOSlv.lib mos_tt{mismatch}\n"
                    f".lib {models}/cornerCAP.lib cap_typ{mismatch}\n"
                    f".lib {models}/cornerRES.lib res_typ{mismatch}\n"
                    f".option seed={seed or 1} method=gear reltol=1e-4\n"
                    ".temp 25\n.param vdd=1.2\n")
    return path


def leaves(folder):
    for leaf in LEAVES:
        if not (ROOT / "ip" / f"{leaf}.spice").is_file():
            pytest.fail(f"ip/{leaf}.spice is missing")
    if not offset.TOP.is_file():
        pytest.fail("ip/harrow_sense.spice is missing")
    path = folder / "netlist.spice"
    path.write_text("".join(f'.include "{ROOT / "ip" / leaf}.spice"\n' for leaf in LEAVES))
    return path


def standin(folder, trip, width):
    path = folder / "netlist.spice"
    path.write_text(f".param standin_trip={trip} standin_band={width}\n")
    return path


def test_standin_through_ngspice(tmp_path, spice):
    prober = offset.Prober(tmp_path / "probes", header(tmp_path), standin(tmp_path, -0.03, 0.005),
                           top=STANDIN)
    found = offset.measure(prober)
    assert found.offset_pct == pytest.approx(-3.0, abs=0.25)
    assert found.unresolved_pct == pytest.approx(0.5, abs=0.5)


def test_command_prints_figures(tmp_path, spice, monkeypatch, capsys):
    monkeypatch.setattr(offset, "TOP", STANDIN)
    monkeypatch.setenv("SIGNOFF_HEADER", str(header(tmp_path)))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(standin(tmp_path, 0.07, 0.02)))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert offset.main() == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert set(printed) == {"offset_pct", "offset_q0_pct", "offset_q1_pct",
                            "unresolved_pct", "d0_pct", "d1_pct"}
    for name in ("offset_pct", "offset_q0_pct", "offset_q1_pct"):
        assert float(printed[name]) == pytest.approx(7.0, abs=0.25)
    assert float(printed["unresolved_pct"]) == pytest.approx(2.0, abs=0.5)


@pytest.mark.parametrize("start_q, status", [("1", 0), ("2", 2)])
def test_command_with_one_latch_state(tmp_path, spice, monkeypatch, capsys, start_q, status):
    monkeypatch.setattr(offset, "TOP", STANDIN)
    monkeypatch.setenv("SIGNOFF_HEADER", str(header(tmp_path)))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(standin(tmp_path, -0.02, 0.01)))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("HARROW_OFFSET_START_Q", start_q)
    assert offset.main() == status
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    if status:
        assert printed == {}
    else:
        assert set(printed) == {"offset_pct", "unresolved_pct", "d0_pct", "d1_pct"}
        assert float(printed["offset_pct"]) == pytest.approx(-2.0, abs=0.25)


def test_command_fails_out_of_range(tmp_path, spice, monkeypatch, capsys):
    monkeypatch.setattr(offset, "TOP", STANDIN)
    monkeypatch.setenv("SIGNOFF_HEADER", str(header(tmp_path)))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(standin(tmp_path, 0.45, 0.2)))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert offset.main() != 0
    assert capsys.readouterr().out == ""


def test_command_needs_signoff_settings(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    assert offset.main() != 0


def series_reader(folder, header_path, netlist, ohms):
    """A read function with a plain resistor between MN0 and the BLN junction.

    A plain R is used because a kit resistor's value depends on its head
    resistance and corner, which would leave the known answer unknown.
    """
    count = []

    def read(d):
        probe = folder / f"probe_{len(count):02d}"
        probe.mkdir(parents=True)
        count.append(d)
        deck = offset.probe_deck(1.0 + d, header_path, netlist)
        if ohms:
            junction = "Nmn0 mn0 sl mtj_bench state=0"
            assert deck.count(junction) == 1
            deck = deck.replace(junction, f"Rseries mn0 mn0_series {ohms}\nNmn0 mn0_series sl mtj_bench state=0")
        (probe / "deck.sp").write_text(deck)
        return offset.read_outcome(offset.parse_log(offset.run_deck(probe / "deck.sp")))
    return read


def test_series_resistance_shifts_offset(tmp_path, spice):
    netlist = leaves(tmp_path)
    header_path = header(tmp_path)
    readers = [series_reader(tmp_path / name, header_path, netlist, ohms)
               for name, ohms in (("nominal", 0), ("series", 0.1 * R_P))]
    with ThreadPoolExecutor(max_workers=2) as pool:
        nominal, series = pool.map(offset.measure, readers)
    print(f"nominal {nominal.offset_pct:+.3f} %, with 0.1 R_P on BLN {series.offset_pct:+.3f} %")
    assert series.offset_pct - nominal.offset_pct == pytest.approx(10.0, abs=1.0)


def test_same_seed_same_sample(tmp_path, spice):
    netlist = leaves(tmp_path)
    runs = []
    for index, seed in enumerate((7, 7, 8)):
        prober = offset.Prober(tmp_path / f"run_{index}", header(tmp_path, seed, f"header_{seed}.spice"), netlist)
        prober(0.0)
        runs.append(offset.parse_log((tmp_path / f"run_{index}" / "probe_00" / "deck.log").read_text()))
    assert runs[0] == runs[1]
    assert runs[0] != runs[2]
