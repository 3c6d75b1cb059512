# ---------------------------------------------------------------------------
# test_mtj.py  known answers of the junction model in ngspice
# ---------------------------------------------------------------------------

import math
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
OSDI = ROOT / "build" / "models" / "mtj.osdi"

R_P0 = 5.0 / (math.pi * 0.04**2 / 4.0)
ZERO_BIAS = 1e-3
NUMBER = r"([-+]?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?)"


# ---------------------------------------------------------------------------
# Model build and deck runner
# ---------------------------------------------------------------------------

@pytest.fixture(scope="session")
def osdi():
    for tool in ("openvaf", "ngspice", "make"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} not found on PATH")
    build = subprocess.run(["make", "-C", str(ROOT), "osdi"],
                           capture_output=True, text=True)
    if build.returncode != 0 or not OSDI.is_file():
        pytest.fail(f"model build failed:\n{build.stdout}\n{build.stderr}")
    return OSDI


def run_junctions(folder, osdi_file, junctions, temp=25.0):
    """Bias each junction from its own source and return R = V/I and I.

    junctions maps a name to (bias in V, instance parameter text).
    """
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    lines = ["* junction known answers", ".model mtj_bench mtj"]
    for index, (name, (bias, params)) in enumerate(junctions.items()):
        lines.append(f"V{index} n{index} 0 {bias}")
        lines.append(f"N{index} n{index} 0 mtj_bench {params}")
    lines += [".control", f"pre_osdi {osdi_file}", "set numdgt=12",
              f"option temp={temp}", "op"]
    for index, name in enumerate(junctions):
        lines.append(f"let i_{name} = -i(V{index})")
        lines.append(f"print i_{name}")
    lines += [".endc", ".end", ""]
    deck = folder / "junctions.cir"
    deck.write_text("\n".join(lines))

    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder,
                            capture_output=True, text=True, timeout=120)
    log = result.stdout + result.stderr
    if result.returncode != 0 or "error" in log.lower():
        raise RuntimeError(f"ngspice failed:\n{log}")

    values = {}
    for name, (bias, _) in junctions.items():
        found = re.search(rf"^i_{name}\s*=\s*{NUMBER}\s*$", log, re.M)
        if found is None:
            raise RuntimeError(f"no current printed for {name}:\n{log}")
        current = float(found.group(1))
        values[name] = (bias / current, current)
    return values


def resistances(values):
    return {name: value[0] for name, value in values.items()}


# ---------------------------------------------------------------------------
# Zero bias and bias roll-off
# ---------------------------------------------------------------------------

def test_parallel_resistance(tmp_path, osdi):
    r = resistances(run_junctions(tmp_path, osdi, {
        "p": (ZERO_BIAS, "state=0"),
    }))
    print(f"R_P(1 mV, 25 C) = {r['p']:.2f} Ohm")
    assert r["p"] == pytest.approx(3980.0, rel=0.005)
    assert r["p"] == pytest.approx(R_P0, rel=1e-4)


def test_states_differ_per_instance(tmp_path, osdi):
    r = resistances(run_junctions(tmp_path, osdi, {
        "p": (ZERO_BIAS, "state=0"),
        "ap": (ZERO_BIAS, "state=1"),
        "p_again": (ZERO_BIAS, "state=0 tmr0=1.0"),
    }))
    ratio = r["ap"] / r["p"]
    print(f"R_AP/R_P(1 mV, 25 C) = {ratio:.5f}")
    assert ratio == pytest.approx(2.0, abs=1e-3)
    assert r["p_again"] == pytest.approx(r["p"], rel=1e-9)


def test_tmr_halves_at_half_volt(tmp_path, osdi):
    r = resistances(run_junctions(tmp_path, osdi, {
        "p": (0.5, "state=0"),
        "ap": (0.5, "state=1"),
    }))
    ratio = r["ap"] / r["p"]
    print(f"R_AP/R_P(0.5 V, 25 C) = {ratio:.5f}")
    assert r["p"] == pytest.approx(R_P0, rel=1e-4)
    assert ratio == pytest.approx(1.5, abs=1e-3)


def test_tmr0_sets_zero_bias_ratio(tmp_path, osdi):
    r = resistances(run_junctions(tmp_path, osdi, {
        "p": (ZERO_BIAS, "state=0 tmr0=0.5"),
        "ap": (ZERO_BIAS, "state=1 tmr0=0.5"),
    }))
    assert r["ap"] / r["p"] == pytest.approx(1.5, abs=1e-3)


# ---------------------------------------------------------------------------
# Temperature ends
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("temp, clip, expected", [
    (-40.0, 0, 1.11),
    (125.0, 0, 0.83),
    (-40.0, 1, 1.00),
    (125.0, 1, 0.83),
])
def test_tmr_at_temperature_ends(tmp_path, osdi, temp, clip, expected):
    r = resistances(run_junctions(tmp_path, osdi, {
        "p": (ZERO_BIAS, f"state=0 cold_clip={clip}"),
        "ap": (ZERO_BIAS, f"state=1 cold_clip={clip}"),
    }, temp=temp))
    tmr = r["ap"] / r["p"] - 1.0
    print(f"TMR0({temp:g} C, cold_clip={clip}) = {100 * tmr:.2f} %")
    assert r["p"] == pytest.approx(R_P0, rel=1e-4)
    assert tmr == pytest.approx(expected, abs=0.01)


# ---------------------------------------------------------------------------
# Variations and offset scale
# ---------------------------------------------------------------------------

def test_oxide_factors(tmp_path, osdi):
    r = resistances(run_junctions(tmp_path, osdi, {
        "nominal": (ZERO_BIAS, "state=0"),
        "thick": (ZERO_BIAS, "state=0 dtox=0.03"),
        "thin": (ZERO_BIAS, "state=0 dtox=-0.03"),
        "thick_ap": (ZERO_BIAS, "state=1 dtox=0.03"),
        "nominal_ap": (ZERO_BIAS, "state=1"),
    }))
    thick = r["thick"] / r["nominal"]
    thin = r["thin"] / r["nominal"]
    print(f"f_tox(+3%) = {thick:.4f}, f_tox(-3%) = {thin:.4f}")
    assert thick == pytest.approx(1.21, rel=0.005)
    assert thin == pytest.approx(0.82, rel=0.005)
    assert r["thick_ap"] / r["nominal_ap"] == pytest.approx(thick, rel=1e-6)


def test_tmr_variation(tmp_path, osdi):
    r = resistances(run_junctions(tmp_path, osdi, {
        "p": (ZERO_BIAS, "state=0"),
        "ap": (ZERO_BIAS, "state=1"),
        "p_high": (ZERO_BIAS, "state=0 dtmr=0.03"),
        "ap_low": (ZERO_BIAS, "state=1 dtmr=-0.03"),
    }))
    tmr = r["ap"] / r["p"] - 1.0
    tmr_low = r["ap_low"] / r["p"] - 1.0
    print(f"TMR ratio with dtmr=-0.03 = {tmr_low / tmr:.5f}")
    assert tmr_low / tmr == pytest.approx(0.97, abs=1e-4)
    assert r["p_high"] == pytest.approx(r["p"], rel=1e-9)


def test_scale(tmp_path, osdi):
    r = resistances(run_junctions(tmp_path, osdi, {
        "p": (ZERO_BIAS, "state=0"),
        "p_scaled": (ZERO_BIAS, "state=0 scale=1.1"),
        "ap": (0.3, "state=1"),
        "ap_scaled": (0.3, "state=1 scale=1.1"),
    }))
    assert r["p_scaled"] / r["p"] == pytest.approx(1.1, rel=1e-7)
    assert r["ap_scaled"] / r["ap"] == pytest.approx(1.1, rel=1e-7)


def test_current_is_odd_in_bias(tmp_path, osdi):
    values = run_junctions(tmp_path, osdi, {
        "ap_plus": (0.4, "state=1 dtox=0.03"),
        "ap_minus": (-0.4, "state=1 dtox=0.03"),
        "p_plus": (0.4, "state=0"),
        "p_minus": (-0.4, "state=0"),
    })
    current = {name: value[1] for name, value in values.items()}
    print(f"I_AP(+0.4 V) = {current['ap_plus']:.6e} A, "
          f"I_AP(-0.4 V) = {current['ap_minus']:.6e} A")
    assert current["ap_plus"] > 0.0
    assert current["ap_minus"] == pytest.approx(-current["ap_plus"], rel=1e-9)
    assert current["p_minus"] == pytest.approx(-current["p_plus"], rel=1e-9)


# ---------------------------------------------------------------------------
# Junction capacitance
# ---------------------------------------------------------------------------

def test_capacitance(tmp_path, osdi):
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
    deck = tmp_path / "capacitance.cir"
    deck.write_text("\n".join([
        "* junction capacitance",
        ".model mtj_bench mtj",
        "V0 n0 0 dc 0 ac 1",
        "N0 n0 0 mtj_bench state=1",
        ".control",
        f"pre_osdi {osdi}",
        "set numdgt=12",
        "ac lin 1 1e9 1e9",
        "let y_imag = imag(-i(V0))",
        "print y_imag",
        ".endc",
        ".end",
        "",
    ]))
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path,
                            capture_output=True, text=True, timeout=120)
    found = re.search(rf"^y_imag\s*=\s*{NUMBER}\s*$", result.stdout, re.M)
    assert result.returncode == 0 and found, result.stdout + result.stderr
    capacitance_ff = float(found.group(1)) / (2.0 * math.pi * 1e9) * 1e15
    print(f"C_MTJ = {capacitance_ff:.4f} fF")
    assert capacitance_ff == pytest.approx(0.13, rel=1e-3)
