# ---------------------------------------------------------------------------
# test_model_fit.py  known answers of the read model and its fit
# ---------------------------------------------------------------------------

import math
import subprocess
from pathlib import Path

import pytest

from harrow_sense import model_fit
from harrow_sense.model_fit import Law, ModelError

CASES = Path(__file__).resolve().parent / "cases"


# ---------------------------------------------------------------------------
# Law and fit
# ---------------------------------------------------------------------------

def test_relative_difference_of_both_bits():
    assert model_fit.relative_difference(1, 1.0) == pytest.approx(1.0)
    assert model_fit.relative_difference(0, 1.0) == pytest.approx(-0.5)
    assert model_fit.relative_difference(0, 0.5) == pytest.approx(1 / 1.5 - 1)
    with pytest.raises(ModelError):
        model_fit.relative_difference(1, 0.0)


@pytest.mark.parametrize("offset_pct", [0.0, -1.7, 3.2])
def test_fit_recovers_a_known_law(offset_pct):
    rise, fall = Law(0.62, 0.135), Law(0.71, 0.08)
    transistors = {}
    for tmr in model_fit.FIT_TMR:
        transistors[tmr] = {
            "rise": rise.delay_ns(model_fit.relative_difference(1, tmr) - offset_pct / 100),
            "fall": fall.delay_ns(model_fit.relative_difference(0, tmr) - offset_pct / 100),
        }
    laws = model_fit.fit(transistors, offset_pct)
    for fitted, known in ((laws["rise"], rise), (laws["fall"], fall)):
        assert fitted.t_one_ns == pytest.approx(known.t_one_ns, abs=1e-9)
        assert fitted.tau_ns == pytest.approx(known.tau_ns, abs=1e-9)


def test_fit_keeps_the_polarities_apart():
    # Rise and fall swapped would give the other law's values
    transistors = {0.5: {"rise": 0.9, "fall": 0.6}, 1.5: {"rise": 0.7, "fall": 0.5}}
    laws = model_fit.fit(transistors, 0.0)
    assert laws["rise"].delay_ns(0.5) == pytest.approx(0.9)
    assert laws["rise"].delay_ns(1.5) == pytest.approx(0.7)
    assert laws["fall"].delay_ns(1 / 1.5 - 1) == pytest.approx(0.6)
    assert laws["fall"].delay_ns(1 / 2.5 - 1) == pytest.approx(0.5)


@pytest.mark.parametrize("points", [
    [(0.5, 0.8)],
    [(0.5, 0.8), (-0.4, 0.7)],
    [(0.5, 0.8), (0.5, 0.7)],
    [(0.5, 0.8), (1.5, 0.0)],
    [(0.5, float("nan")), (1.5, 0.7)],
])
def test_fit_refuses_unusable_points(points):
    with pytest.raises(ModelError):
        model_fit.fit_law(points, 0.0)


@pytest.mark.parametrize("rise, fall, worst", [(1.05, 0.88, 12.0), (0.88, 1.05, 12.0)])
def test_error_takes_the_worse_polarity(rise, fall, worst):
    transistors = {"rise": 1.0, "fall": 1.0}
    assert model_fit.error_pct({"rise": rise, "fall": fall}, transistors) == pytest.approx(worst)


def test_error_is_relative_to_the_transistors():
    assert model_fit.error_pct({"rise": 1.0, "fall": 1.0}, {"rise": 0.5, "fall": 1.0}) == pytest.approx(100.0)
    with pytest.raises(ModelError):
        model_fit.error_pct({"rise": 1.0}, {"rise": 1.0, "fall": 1.0})


# ---------------------------------------------------------------------------
# Result blocks
# ---------------------------------------------------------------------------

GOOD = """\
Circuit: model fit
transistor_delay_begin
measured = 1.000000e+00
rise_ns = 7.233600e-01
fall_ns = 7.430600e-01
sen_ns = 7.192000e+00
transistor_delay_end
"""


def test_transistor_block_is_read():
    delays, sen_ns = model_fit.transistor_delays(GOOD)
    assert delays == {"rise": pytest.approx(0.72336), "fall": pytest.approx(0.74306)}
    assert sen_ns == pytest.approx(7.192)


@pytest.mark.parametrize("text", [
    "",
    GOOD.replace("transistor_delay_end\n", ""),
    GOOD.replace("measured = 1.000000e+00", "measured = 0.000000e+00"),
    GOOD.replace("fall_ns = 7.430600e-01\n", ""),
    GOOD.replace("rise_ns = 7.233600e-01", "rise_ns = 7.23.36e-01"),
    GOOD.replace("rise_ns = 7.233600e-01", "rise_ns = -7.233600e-01"),
    GOOD.replace("sen_ns", "rise_ns"),
    GOOD + "transistor_delay_begin\n",
    GOOD.replace("Circuit: model fit", "Error: no such vector q"),
    GOOD.replace("Circuit: model fit", "doAnalyses: TRAN:  Timestep too small"),
])
def test_garbled_transistor_output_fails(text):
    with pytest.raises(ModelError):
        model_fit.transistor_delays(text)


MODEL_GOOD = "model_delay_begin\nrise_ns = 0.700000\nfall_ns = 0.760000\nunjudged = 0\nmodel_delay_end\n"


def test_model_block_is_read():
    assert model_fit.model_delays(MODEL_GOOD) == {"rise": 0.7, "fall": 0.76}


@pytest.mark.parametrize("text", [
    MODEL_GOOD.replace("unjudged = 0", "unjudged = 1"),
    MODEL_GOOD.replace("rise_ns = 0.700000", "rise_ns = -1.000000"),
    MODEL_GOOD.replace("fall_ns = 0.760000\n", ""),
    MODEL_GOOD.replace("model_delay_begin\n", ""),
])
def test_garbled_model_output_fails(text):
    with pytest.raises(ModelError):
        model_fit.model_delays(text)


# ---------------------------------------------------------------------------
# Model in Icarus
# ---------------------------------------------------------------------------

def test_model_delay_follows_its_law(tmp_path):
    rise, fall = Law(0.60, 0.12), Law(0.70, 0.09)
    offset_pct = 1.5
    delays = model_fit.simulate_model(tmp_path, offset_pct, rise, fall, 1.0, 5.0)
    assert delays["rise"] == pytest.approx(rise.delay_ns(1.0 - 0.015), abs=2e-3)
    assert delays["fall"] == pytest.approx(fall.delay_ns(-0.5 - 0.015), abs=2e-3)


def test_model_flips_exactly_at_its_offset(tmp_path):
    program = tmp_path / "flip.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(program), str(model_fit.MODEL),
                    str(CASES / "model_flip_tb.sv")], check=True)
    text = subprocess.run(["vvp", "-n", str(program)], check=True, capture_output=True, text=True).stdout
    reads = dict(line.split(" = ") for line in text.splitlines() if " = " in line)
    assert reads["above_from_0"] == "1"
    assert reads["above_from_1"] == "1"
    assert reads["below_from_0"] == "0"
    assert reads["below_from_1"] == "0"
    assert reads["unjudged_before_bad"] == "0"
    assert reads["zero_resistance"] == "x"
    assert reads["negative_resistance"] == "x"
    assert reads["unknown_sen"] == "x"
    assert reads["unjudged_after_bad"] == "3"


def test_model_reports_a_short_sen(tmp_path):
    # A 0.5 ns pulse ends before the 0.6 ns read, so Q must go unknown.
    with pytest.raises(ModelError, match="unjudged"):
        model_fit.simulate_model(tmp_path, 0.0, Law(0.6, 0.0), Law(0.6, 0.0), 1.0, 0.5)
