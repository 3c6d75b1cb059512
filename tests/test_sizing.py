# ---------------------------------------------------------------------------
# test_sizing.py  sanity of the kit sweeps and their parser
# ---------------------------------------------------------------------------

import pytest

from harrow_sense import sizing

Q_OVER_KT_25C = 1.602176634e-19 / (1.380649e-23 * 298.15)


@pytest.fixture(scope="module", params=["nmos", "pmos"])
def curve(request, tmp_path_factory):
    folder = tmp_path_factory.mktemp(f"sweep_{request.param}")
    rows = sizing.sweep(request.param, "tt", folder, lengths_um=(0.5,))
    return sizing.branch(rows, 0.5, 0.6)


# ---------------------------------------------------------------------------
# Physical sanity at tt
# ---------------------------------------------------------------------------

def test_gm_over_id_bounds(curve):
    moderate = [row["gm_over_id_per_v"] for row in curve
                if -0.1 <= row["vov_v"] <= 0.1]
    print(f"gm/ID over |VOV| <= 0.1 V: {min(moderate):.2f} to {max(moderate):.2f} 1/V")
    assert len(moderate) >= 10
    assert all(5.0 < value < 35.0 for value in moderate)
    assert max(row["gm_over_id_per_v"] for row in curve) < Q_OVER_KT_25C


def test_density_rises_with_overdrive(curve):
    densities = [row["id_per_w_ua_per_um"] for row in curve]
    overdrives = [row["vov_v"] for row in curve]
    assert all(b > a for a, b in zip(overdrives, overdrives[1:]))
    assert all(b > a for a, b in zip(densities, densities[1:]))
    assert 1.0 < sizing.density_at_gm_over_id(curve, 10.0) < 100.0


# ---------------------------------------------------------------------------
# Interpolation with a known answer
# ---------------------------------------------------------------------------

def test_density_interpolation():
    curve = [{"gm_over_id_per_v": g, "id_per_w_ua_per_um": d}
             for g, d in ((25.0, 0.1), (20.0, 1.0), (10.0, 10.0), (5.0, 100.0))]
    assert sizing.density_at_gm_over_id(curve, 10.0) == pytest.approx(10.0)
    assert sizing.density_at_gm_over_id(curve, 15.0) == pytest.approx(10.0**0.5)
    assert sizing.density_at_gm_over_id(curve, 30.0) is None


# ---------------------------------------------------------------------------
# Failures
# ---------------------------------------------------------------------------

def test_missing_ngspice_fails(tmp_path):
    with pytest.raises(sizing.SizingError):
        sizing.sweep("nmos", "tt", tmp_path, lengths_um=(0.5,),
                     ngspice=str(tmp_path / "absent" / "ngspice"))


def test_missing_kit_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(sizing.SizingError):
        sizing.make_deck("nmos", "tt", (0.5,))
    monkeypatch.delenv("PDK_ROOT")
    with pytest.raises(sizing.SizingError):
        sizing.make_deck("nmos", "tt", (0.5,))


@pytest.mark.parametrize("text", [
    "",
    "Error: no such vector\n",
    " v-sweep @a @b\n 0.0 1.0\n",
    " v-sweep @a @b\n 0.0 1.0 nan\n",
    " v-sweep @a @b\n 0.0 1.0 x2\n",
    " v-sweep @b @a\n 0.0 1.0 2.0\n",
    " v-sweep @a @b\n",
])
def test_garbled_output_fails(text):
    with pytest.raises(sizing.SizingError):
        sizing.parse_wrdata(text, ["@a", "@b"])


def test_clean_output_parses():
    columns = sizing.parse_wrdata(" v-sweep @a @b\n 0.0 1.0 2.0\n 0.1 3.0 4.0\n",
                                  ["@a", "@b"])
    assert columns == {"@a": [1.0, 3.0], "@b": [2.0, 4.0]}
