# ---------------------------------------------------------------------------
# test_datasheet.py  known answers of the datasheet measurements
# ---------------------------------------------------------------------------

import json
import math
import shutil
import subprocess
from pathlib import Path

import pytest

from harrow_sense import datasheet, error_estimate
from harrow_sense.datasheet import DatasheetError

ROOT = Path(__file__).resolve().parents[1]


# ---------------------------------------------------------------------------
# Log figures
# ---------------------------------------------------------------------------

def test_figures_of_print_and_meas_lines():
    log = "\n".join([
        "read_ns = 9.8165000000e-01",
        "vj_switch           =  2.106075e-01",
        "vj_peak             =  2.132825e-01 at=  2.110814e-08",
        "q_sa                =  -2.83690e-13 from=  4.00000e-08 to=  8.00000e-08",
        "Node                                   Voltage",
        "read 1: expected 1, Q 1, resolved 1",
    ])
    figures = datasheet.parse_figures(log)
    assert figures == {"read_ns": [0.98165], "vj_switch": [0.2106075], "vj_peak": [0.2132825],
                       "q_sa": [-2.8369e-13]}


def test_missing_or_repeated_figure_fails():
    figures = datasheet.parse_figures("a = 1\na = 2\nb = 3\nb = 3\n")
    assert datasheet.one_figure(figures, "b", "log") == 3
    with pytest.raises(DatasheetError):
        datasheet.one_figure(figures, "a", "log")
    with pytest.raises(DatasheetError):
        datasheet.one_figure(figures, "c", "log")


def test_garbled_values_table_fails(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\nread_delay,tt,0.5,ns,schematic\n")
    assert datasheet.read_values(path) == [("read_delay", "tt", 0.5, "ns", "schematic")]
    path.write_text("row,where,value,unit,netlist\nread_delay,tt,fast,ns,schematic\n")
    with pytest.raises(DatasheetError):
        datasheet.read_values(path)
    path.write_text("row;where;value\n")
    with pytest.raises(DatasheetError):
        datasheet.read_values(path)
    with pytest.raises(DatasheetError):
        datasheet.read_values(tmp_path / "absent.csv")


# ---------------------------------------------------------------------------
# Read-current measurement of benches/read_current.sp
# ---------------------------------------------------------------------------

# Stand-ins with known currents: read 1 rises to 100 uA from 21 to 22 ns,
# holds to 24 ns and falls to 0 at 25 ns (3 ns above half); read 2 rises to
# 150 uA from 51 to 52 ns, holds to 53 ns and falls to 0 at 53.5 ns
# (1.75 ns above half). A 500 uA spike before SEN must be left out.
STANDIN = """read_current stand-in
.subckt standin vdd
vsen sen 0 pwl(0 0 20n 0 20.05n 1.2 26n 1.2 26.05n 0 50n 0 50.05n 1.2 55n 1.2 55.05n 0)
.ends standin
vdd vdd 0 1.2
xdut vdd standin
vsl sl 0 0
vmn0 mn0 0 0.2
vmp1 mp1 0 0.3
vprobe1 mn0 mn0_j 0
vprobe2 mp1 mp1_j 0
i1 mn0_j 0 pwl(0 0 15n 0 15.1n 500u 15.2n 0 21n 0 22n 100u 24n 100u 25n 0)
i2 mp1_j 0 pwl(0 0 51n 0 52n 150u 53n 150u 53.5n 0)
.tran 5p 68n 0 20p
"""


@pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not installed")
def test_read_current_measures_known_pulses(tmp_path):
    deck = (ROOT / "benches" / "read_current.sp").read_text()
    control = deck[deck.index(".control"):deck.index(".endc") + len(".endc")]
    (tmp_path / "standin.sp").write_text(STANDIN + control + "\n.end\n")
    done = subprocess.run(["ngspice", "-b", "standin.sp"], cwd=tmp_path, capture_output=True,
                          text=True, timeout=120)
    figures = datasheet.parse_figures(done.stdout)

    def get(name):
        return datasheet.one_figure(figures, name, "stand-in")

    assert get("ipk_ua_1") == pytest.approx(100.0, rel=1e-3)
    assert get("thalf_ns_1") == pytest.approx(3.0, abs=0.01)
    assert get("ipk_ua_2") == pytest.approx(150.0, rel=1e-3)
    assert get("thalf_ns_2") == pytest.approx(1.75, abs=0.01)
    assert get("vj_mv_1") == pytest.approx(200.0, rel=1e-3)
    assert get("vj_mv_2") == pytest.approx(300.0, rel=1e-3)
    assert get("ipk_ua") == pytest.approx(150.0, rel=1e-3)
    assert get("thalf_ns") == pytest.approx(1.75, abs=0.01)


# ---------------------------------------------------------------------------
# Error estimate
# ---------------------------------------------------------------------------

def test_bias_and_temperature_laws():
    assert error_estimate.tmr_at_bias(1.0, 0.5) == pytest.approx(0.5)
    assert error_estimate.tmr_at_bias(1.0, 0.0) == pytest.approx(1.0)
    assert error_estimate.tmr_at_temperature(1.0, 25.0) == pytest.approx(1.0)
    assert error_estimate.tmr_at_temperature(1.0, -40.0) == pytest.approx(1.0)
    assert error_estimate.tmr_at_temperature(1.0, 125.0) == pytest.approx(0.8291, rel=1e-3)


def test_signals_of_both_data():
    one, zero = error_estimate.read_signals(1.0, 0.0, variation=0.0)
    assert (one, zero) == (pytest.approx(1.0), pytest.approx(-0.5))
    one, zero = error_estimate.read_signals(1.0, 0.5, variation=0.03)
    assert one == pytest.approx(0.485)
    assert zero == pytest.approx(-0.485 / 1.485)


def test_normal_rates_known_answer():
    # TMR 10% at zero bias: signals +10% and -9.09% of R_P
    rates = error_estimate.normal_rates(0.1, 0.0, 0.0, 10.0, variation=0.0)
    assert rates.stored_1 == pytest.approx(0.158655, rel=1e-4)
    assert rates.stored_0 == pytest.approx(0.181651, rel=1e-4)
    assert rates.mean == pytest.approx((0.158655 + 0.181651) / 2, rel=1e-4)

    # A positive offset makes a stored 1 harder to read
    shifted = error_estimate.normal_rates(0.1, 0.0, 5.0, 10.0, variation=0.0)
    assert shifted.stored_1 == pytest.approx(0.308538, rel=1e-4)
    assert shifted.stored_0 < rates.stored_0


def test_sample_rates_count_each_side():
    offsets = [-20.0, -15.0, 0.0, 5.0, 20.0]
    rates = error_estimate.sample_rates(0.1, 0.0, offsets, variation=0.0)
    assert (rates.stored_0, rates.stored_1) == (0.4, 0.2)
    with pytest.raises(error_estimate.EstimateError):
        error_estimate.sample_rates(0.1, 0.0, [])


def test_equivalent_sigma_round_trip():
    rate = error_estimate.normal_rates(1.0, 0.0, 0.0, 37.0, variation=0.0).mean
    assert error_estimate.equivalent_sigma(rate, 1.0) == pytest.approx(37.0, rel=1e-4)
    with pytest.raises(error_estimate.EstimateError):
        error_estimate.equivalent_sigma(0.7, 1.0)
    with pytest.raises(error_estimate.EstimateError):
        error_estimate.normal_rates(1.0, 0.2, 0.0, 0.0)


# ---------------------------------------------------------------------------
# Run folders
# ---------------------------------------------------------------------------

def write_point(folder, process="ss", temp="-40.0", vdd="1.0", log_temp="-40.000000", log_vdd="1",
                figures=""):
    folder.mkdir(parents=True)
    (folder / "run.sp").write_text(
        f"* run at {process}\n.lib /kit/cornerMOSlv.lib mos_{process}\n.temp {temp}\n"
        f".param vdd={vdd}\n.param vdd=1.2\n")
    (folder / "run.log").write_text(
        f"Doing analysis at TEMP = {log_temp} and TNOM = 27.000000\n\nvdd      {log_vdd}\n{figures}")


def test_conditions_are_checked(tmp_path):
    write_point(tmp_path / "good")
    datasheet.check_conditions(tmp_path / "good", "ss", -40.0, 1.0)
    write_point(tmp_path / "hot", log_temp="27.000000")
    with pytest.raises(DatasheetError):
        datasheet.check_conditions(tmp_path / "hot", "ss", -40.0, 1.0)
    write_point(tmp_path / "supply", log_vdd="1.2")
    with pytest.raises(DatasheetError):
        datasheet.check_conditions(tmp_path / "supply", "ss", -40.0, 1.0)
    write_point(tmp_path / "process", process="tt")
    with pytest.raises(DatasheetError):
        datasheet.check_conditions(tmp_path / "process", "ss", -40.0, 1.0)


def write_offset_run(folder, offsets, sigma):
    for number, offset in enumerate(offsets, start=1):
        sample = folder / "spec" / "offset" / f"slow_sample_{number}"
        sample.mkdir(parents=True)
        (sample / "command.log").write_text(f"probe  1  d  +1.0 %  read 1\noffset_pct = {offset}\n")
    (folder / "spec" / "values.csv").write_text(
        f'row,where,value,unit,netlist\noffset_sigma,"slow, sigma",{sigma},% of R_P,schematic\n')


def test_offset_samples_checked_against_the_row(tmp_path):
    write_offset_run(tmp_path / "good", [1.0, -1.0, 3.0], 2.0)
    assert datasheet.offset_samples(tmp_path / "good", 3) == [1.0, -1.0, 3.0]
    with pytest.raises(DatasheetError):
        datasheet.offset_samples(tmp_path / "good", 4)
    write_offset_run(tmp_path / "sigma", [1.0, -1.0, 3.0], 4.0)
    with pytest.raises(DatasheetError):
        datasheet.offset_samples(tmp_path / "sigma", 3)
    write_offset_run(tmp_path / "garbled", [1.0, -1.0, 3.0], 2.0)
    (tmp_path / "garbled" / "spec" / "offset" / "slow_sample_2" / "command.log").write_text("offset\n")
    with pytest.raises(DatasheetError):
        datasheet.offset_samples(tmp_path / "garbled", 3)


def write_energy_split(folder, charges, cheaper=0.5):
    """Read 1 as given, read 0 the same charges scaled by cheaper."""
    lines = []
    totals = []
    for read, factor in ((0, cheaper), (1, 1.0)):
        total = 0.0
        for short, phases in charges.items():
            phases = [factor * value for value in phases]
            lines.append(f"q_{short}_{read} = {sum(phases)}")
            lines += [f"q_{short}_{read}_{phase} = {value}" for phase, value in zip(datasheet.PHASES, phases)]
            lines.append(f"{datasheet.BLOCKS[short]}_{read}_fj = {-1.2e15 * sum(phases)}")
            total += -1.2e15 * sum(phases)
        lines.append(f"total_{read}_fj = {total}")
        totals.append(total)
    lines.append(f"total_fj = {max(totals)}")
    (folder / "run.log").write_text("\n".join(lines) + "\n")
    return lines


@pytest.mark.parametrize("cheaper", [0.5, 2.0])
def test_energy_split_scaled_by_the_run(tmp_path, cheaper):
    folder = tmp_path / "spec" / "energy_split" / "tt"
    folder.mkdir(parents=True)
    charges = {"sa": (-1e-14, -2e-14, -3e-14, -4e-14), "sel": (-1e-15, 0.0, 0.0, 0.0),
               "tim": (0.0, -1e-15, 0.0, 0.0), "lat": (0.0, 0.0, -1e-15, 0.0)}
    lines = write_energy_split(folder, charges, cheaper)
    table, total = datasheet.energy_split(tmp_path)
    worse = max(1.0, cheaper)
    assert table["redsa"]["dec"] == pytest.approx(24.0 * worse)
    assert table["sen_timer"]["dec"] == pytest.approx(1.2 * worse)
    assert total == pytest.approx(123.6 * worse)

    read = 1 if cheaper < 1 else 0
    (folder / "run.log").write_text("\n".join(line for line in lines if not line.startswith(f"q_sa_{read}_end")))
    with pytest.raises(DatasheetError):
        datasheet.energy_split(tmp_path)


def write_tmr50(folder, name, bits, errors):
    path = folder / "spec" / "tmr50" / name
    path.mkdir(parents=True)
    reads = [f"read {read}: expected {(read % 2)}, Q {bit}, resolved 1"
             for read, bit in zip((1, 2, 3, 4), bits)]
    (path / "run.log").write_text("\n".join(reads) + f"\nerrors = {errors}\n")


def test_tmr50_outcomes(tmp_path):
    write_tmr50(tmp_path, "fast", (1, 0, 1, 0), 0)
    for number in range(1, 41):
        write_tmr50(tmp_path, f"fast_sample_{number}", (1, 1, 1, 1) if number == 4 else (1, 0, 1, 0),
                    2 if number == 4 else 0)
    outcomes = datasheet.tmr50_reads(tmp_path, "fast")
    assert outcomes[4] == ["right", "wrong", "right", "wrong"]
    assert sum(outcome == "wrong" for run in outcomes for outcome in run) == 2

    shutil.rmtree(tmp_path / "spec" / "tmr50" / "fast_sample_7")
    write_tmr50(tmp_path, "fast_sample_7", (1, 0, 1, 0), 1)
    with pytest.raises(DatasheetError):
        datasheet.tmr50_reads(tmp_path, "fast")


# ---------------------------------------------------------------------------
# Characteristics table
# ---------------------------------------------------------------------------

CONFIG = {
    "bench": [{"name": "delay", "deck": "benches/delay.sp"}],
    "cell": [],
    "spec": [
        {"name": "read_delay", "figure": "delay.read_ns", "max": 1.0, "unit": "ns"},
        {"name": "read_delay_stretch", "figure": "delay.read_ns", "max": 0.5, "unit": "ns",
         "stretch": True},
        {"name": "margin", "figure": "delay.sen_ratio", "min": 3.0},
        {"name": "model_delay", "figure": "model.delay_error_pct", "max": 15, "unit": "%"},
    ],
}


def write_signoff_run(folder, delays, margin, margin_status="pass"):
    (folder / "spec").mkdir(parents=True)
    (folder / "netlists").mkdir()
    for cell in ("redsa", "ctx_select"):
        (folder / "netlists" / f"{cell}.spice").write_text("")
    rows = [f"read_delay,{where},{value},ns,schematic" for where, value in delays]
    rows += [f"read_delay_stretch,{where},{value},ns,schematic" for where, value in delays]
    rows.append(f"margin,tt,{margin},,schematic")
    (folder / "spec" / "values.csv").write_text("row,where,value,unit,netlist\n" + "\n".join(rows) + "\n")
    slowest = max(value for _, value in delays)
    report = {"verdict": "OPEN", "figures": {"spec.read_delay": slowest, "spec.read_delay_stretch": slowest,
                                             "spec.margin": margin},
              "checks": {"spec": {"items": [
                  {"name": "read_delay", "status": "pass", "text": ""},
                  {"name": "margin", "status": margin_status, "text": ""},
                  {"name": "model_delay", "status": "fail", "text": "no bench", "pending": "not built"},
              ]}}}
    (folder / "report.json").write_text(json.dumps(report))


def test_characteristics_rows(tmp_path):
    write_signoff_run(tmp_path / "run", [("tt", 0.4), ("slow", 0.9)], 3.5)
    rows, verdict = datasheet.characteristics(CONFIG, tmp_path / "run")
    assert verdict == "OPEN"
    assert rows[0] == ["read_delay", "at most 1 ns", "0.9", "slow (worst of 2)", "extracted", "met"]
    assert rows[1][-1] == "stretch, missed"
    assert rows[2][1:3] == ["at least 3", "3.5"]
    assert rows[3] == ["model_delay", "at most 15 %", "none", "", "model", "not measured, pending"]


def test_characteristics_disagreeing_report_fails(tmp_path):
    write_signoff_run(tmp_path / "run", [("tt", 0.4)], 2.5, margin_status="pass")
    with pytest.raises(DatasheetError):
        datasheet.characteristics(CONFIG, tmp_path / "run")


# ---------------------------------------------------------------------------
# Sizing table
# ---------------------------------------------------------------------------

NETLIST = """\
XPM0 OUTP OUTN VDD VDD sg13_lv_pmos w=1u   l=0.13u ng=1 ad=0.34p
XNM0 OUTP OUTN cp  VSS sg13_lv_nmos w=3u   l=0.13u ng=2 ad=0.57p
XPM4 ap   cp   cn  VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 ad=0.17p
XPD0 done OUTP VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 ad=0.051p
"""


def sizing_rst(rows):
    lines = [".. sizing-table-start", "", ".. list-table::", "   :header-rows: 1", "",
             "   * - Block", "     - Devices", "     - W / L (um)", "     - Reason"]
    for block, names, size in rows:
        lines += [f"   * - {block}", f"     - {names}", f"     - {size}", "     - reason"]
    return "\n".join(lines + ["", ".. sizing-table-end", ""])


def test_sizing_table_against_netlist():
    netlists = {"redsa": datasheet.netlist_devices(NETLIST)}
    good = sizing_rst([("redsa", "PM0", "1 / 0.13"), ("redsa", "NM0", "3 / 0.13 (ng = 2)"),
                       ("redsa", "PD0", "0.15 / 0.13")])
    assert datasheet.check_sizing(good, netlists) == 3

    wrong = good.replace("3 / 0.13 (ng = 2)", "2 / 0.13 (ng = 2)")
    with pytest.raises(DatasheetError):
        datasheet.check_sizing(wrong, netlists)
    missing = sizing_rst([("redsa", "PM0", "1 / 0.13"), ("redsa", "NM0", "3 / 0.13 (ng = 2)")])
    with pytest.raises(DatasheetError):
        datasheet.check_sizing(missing, netlists)


def test_device_ranges():
    assert datasheet.expand_names("PB0-2, NM4") == ["PB0", "PB1", "PB2", "NM4"]
    with pytest.raises(DatasheetError):
        datasheet.expand_names("PB0 to PB7")


def test_datasheet_sizing_table_matches_the_netlists():
    netlists = {block: datasheet.netlist_devices((ROOT / path).read_text())
                for block, path in datasheet.NETLISTS.items()}
    listed = datasheet.check_sizing((ROOT / "doc" / "datasheet.rst").read_text(), netlists)
    assert listed > 0
