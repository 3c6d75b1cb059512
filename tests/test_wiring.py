# ---------------------------------------------------------------------------
# test_wiring.py  wiring table of extracted cells
# ---------------------------------------------------------------------------

import io
from pathlib import Path

import pytest

from harrow_sense import wiring

CASES = Path(__file__).parent / "cases"
PAIR = CASES / "wiring_pair.spice"


def test_device_capacitance_of_one_drain():
    cell, device, coupling = wiring.read(PAIR)
    # 1 pF um2 of junction, 4 um of perimeter, 1 um of overlap
    assert device["BLP"] == pytest.approx(0.98 + 4 * 0.025 + 0.45)
    # two gates of 1 um by 0.13 um
    assert device["read"] == pytest.approx(2 * (0.13 * 15.4 + 0.9))


def test_wiring_adds_every_coupling_of_a_net():
    cell, device, coupling = wiring.read(PAIR)
    total = wiring.wiring_of(coupling)
    assert cell == "pair"
    assert total["read"] == pytest.approx(1.535)
    assert total["OUTN"] == pytest.approx(2.125)


@pytest.mark.parametrize("swap", [False, True])
def test_unequal_coupling_is_unmatched_in_both_orders(tmp_path, swap):
    text = PAIR.read_text()
    if swap:
        text = text.replace("Cw0 BLP read 1.0f", "Cw0 BLP read 0.5f").replace("Cw1 BLN read 0.5f", "Cw1 BLN read 1.0f")
    path = tmp_path / "pair.spice"
    path.write_text(text)
    cell, device, coupling = wiring.read(path)
    rows = {(net, aggressor): matched for net, aggressor, one, two, matched in wiring.mismatches(coupling, ["BLP", "OUTP"])}
    assert rows[("BLP", "read")] is False
    assert rows[("OUTP", "VSS")] is True
    # 15 aF apart is within the 20 aF floor
    assert rows[("OUTP", "read")] is True


def test_report_counts_the_misses():
    out = io.StringIO()
    over, unmatched = wiring.report(PAIR, out)
    assert (over, unmatched) == (2, 1)
    assert "pair: wiring 5.63 fF" in out.getvalue()


def test_garbled_line_fails(tmp_path):
    path = tmp_path / "bad.spice"
    path.write_text(PAIR.read_text().replace("Cw2 OUTP VSS 2e-15", "Cw2 OUTP VSS two"))
    with pytest.raises(ValueError):
        wiring.read(path)


def test_netlist_without_capacitance_fails(tmp_path):
    path = tmp_path / "bare.spice"
    path.write_text("\n".join(line for line in PAIR.read_text().splitlines() if not line.startswith("Cw")))
    with pytest.raises(SystemExit):
        wiring.read(path)


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(SystemExit):
        wiring.main([str(tmp_path / "none.spice")])
