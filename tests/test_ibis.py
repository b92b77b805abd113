from pathlib import Path

import numpy as np
import pytest
from pyibisami.ibis.parser import parse_ibis_file
from scipy.optimize import brentq

from model import ibis_eye

ROOT = Path(__file__).resolve().parents[1]
COMMITTED = ROOT / "ibis" / "norvane.ibs"
CASES = ROOT / "tests" / "cases" / "ibis"
CORNERS = ("tt", "ss", "ff")  # typ, min, max
VDD = {"tt": 0.70, "ss": 0.665, "ff": 0.735}
GRID = np.arange(91) * 0.025 - 0.75


@pytest.fixture(scope="module")
def parsed():
    message, data = parse_ibis_file(COMMITTED.read_text())
    assert message == "Success!", message
    return data


@pytest.fixture(scope="module")
def model(parsed):
    return parsed["models"]["txdrv"]


def table(model, keyword):
    rows = model._subDict[keyword]
    voltage = np.array([row[0] for row in rows])
    currents = np.array([row[1] for row in rows], dtype=float)
    return voltage, currents


# FILE AS PYIBIS-AMI READS IT

def test_parses_without_warnings(parsed):
    assert parsed["warnings"] == []
    assert parsed["ibis_ver"] >= 5.0
    assert parsed["file_name"] == "norvane.ibs"


def test_pin_uses_the_output_model(parsed, model):
    component = parsed["components"]["norvane_tx"]
    assert component.pins["tx(tx)"][0] == "txdrv"
    assert model.model_type == "Output"


@pytest.mark.parametrize("keyword", ["pulldown", "pullup", "gnd_clamp", "power_clamp"])
def test_tables_hold_three_columns_on_the_grid(model, keyword):
    voltage, currents = table(model, keyword)
    assert np.allclose(voltage, GRID, atol=1e-9)
    assert currents.shape == (91, 3)
    assert np.all(np.isfinite(currents))


def test_pulldown_rises_and_pullup_falls_with_table_voltage(model):
    _, down = table(model, "pulldown")
    _, up = table(model, "pullup")
    assert np.all(np.diff(down, axis=0) > 0)
    assert np.all(np.diff(up, axis=0) < 0)


def test_tables_pass_through_zero_at_their_rail(model):
    zero = np.argmin(np.abs(GRID))
    for keyword in ("pulldown", "pullup"):
        _, currents = table(model, keyword)
        assert np.all(np.abs(currents[zero]) < 1e-5)


def test_fast_corner_drives_hardest(model):
    middle = np.argmin(np.abs(GRID - 0.35))
    _, down = table(model, "pulldown")
    _, up = table(model, "pullup")
    typ, slow, fast = down[middle]
    assert fast > typ > slow > 0
    typ, slow, fast = up[middle]
    assert fast < typ < slow < 0


def test_output_impedance_near_the_characterised_driver(model):
    # txdrv at tt measures 33.6 ohm up and 34.6 ohm down at mid-supply
    assert model.zout == pytest.approx(34.1, rel=0.05)


def test_clamps_carry_no_dc_current(model):
    for keyword in ("gnd_clamp", "power_clamp"):
        _, currents = table(model, keyword)
        assert np.all(np.abs(currents) < 1e-9)


def test_c_comp_holds_the_pad_and_follows_cscale(model):
    typ, slow, fast = model.c_comp
    assert 150e-15 <= typ < 200e-15
    assert slow == pytest.approx(typ * 1.15, rel=0.03)
    assert fast == pytest.approx(typ * 0.85, rel=0.03)


def test_ramp_is_fastest_at_ff(model):
    for edge in ("rising", "falling"):
        typ, slow, fast = model._ramp[edge]
        assert fast > typ > slow > 0
    assert model._ramp["load"] == 50


# WAVEFORMS, read as the eye reads them

def final_into_ground(model, corner):
    """Pin voltage with the pull-up on and 50 ohm to ground, from the V-I tables."""
    column = CORNERS.index(corner)
    vdd = VDD[corner]
    voltage, up = table(model, "pullup")
    _, ground = table(model, "gnd_clamp")
    _, power = table(model, "power_clamp")

    def balance(pin):
        into_pin = np.interp(vdd - pin, voltage, up[:, column] + power[:, column]) + np.interp(pin, voltage, ground[:, column])
        return into_pin + pin / 50.0

    return brentq(balance, 0.0, vdd)


@pytest.mark.parametrize("corner", CORNERS)
def test_waveforms_settle_where_the_tables_put_them(model, corner):
    data = ibis_eye.read_ibis(COMMITTED, corner)
    vdd = VDD[corner]
    assert data["vdd"] == pytest.approx(vdd)
    rising = {w["v_fixture"]: w["v"] for w in data["waveforms"]["rising"]}
    falling = {w["v_fixture"]: w["v"] for w in data["waveforms"]["falling"]}
    assert sorted(rising) == sorted(falling) == [0.0, pytest.approx(vdd)]

    to_ground, to_vdd = rising[0.0], rising[max(rising)]
    assert abs(to_ground[0]) < 0.01
    assert to_ground[-1] == pytest.approx(final_into_ground(model, corner), abs=0.005)
    assert to_vdd[-1] == pytest.approx(vdd, abs=0.005)
    assert to_vdd[-1] - to_vdd[0] > 0.3 * vdd

    assert falling[0.0][0] == pytest.approx(to_ground[-1], abs=0.005)
    assert abs(falling[0.0][-1]) < 0.005
    assert falling[max(falling)][-1] < falling[max(falling)][0] - 0.3 * vdd


# GARBLED FILES MUST FAIL

@pytest.mark.parametrize("name", ["garbled_row.ibs", "no_pullup.ibs"])
def test_garbled_case_is_refused(name):
    message, data = parse_ibis_file((CASES / name).read_text())
    assert message != "Success!"
    assert data == {}


def test_cut_short_file_is_refused():
    text = COMMITTED.read_text()
    message, _ = parse_ibis_file(text[: text.index("[GND Clamp]") + 300])
    assert message != "Success!"


def test_small_case_is_read():
    message, data = parse_ibis_file((CASES / "small.ibs").read_text())
    assert message == "Success!", message
    assert data["models"]["txdrv"].zout == pytest.approx(40.0, rel=1e-6)
