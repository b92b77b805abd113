import json
import math
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from model import build, params as model_params, rc_params

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "model"
SPACING_CASE = CASES / "interp_spacing.json"
UI = 62.5e-12


def ramp_response(t, tau):
    t = np.maximum(t, 0.0)
    return t - tau + tau * np.exp(-t / tau)


def single_pole_trapezoid(t, tau, width, edge, amplitude):
    """Closed form: trapezoid (0-100 % edges `edge`, 50 % width `width`) through one pole."""
    first = ramp_response(t, tau) - ramp_response(t - edge, tau)
    second = ramp_response(t - width, tau) - ramp_response(t - width - edge, tau)
    return amplitude * (first - second) / edge


@pytest.fixture(scope="module")
def rc_admittance(tmp_path_factory):
    folder = tmp_path_factory.mktemp("rc")
    frequencies = np.arange(1, 641) * build.DF_HZ
    y_dc, y_ac = build.port_admittance(folder, CASES / "rc_channel.sp", "rcnet", (1.0, 1.0), frequencies, pad_f=0)
    return np.concatenate([y_dc[None], y_ac], axis=0)


# KNOWN ANSWERS

def test_rc_pulse_matches_its_closed_form(rc_admittance):
    from_aggr1, from_victim, from_aggr3 = build.far_end_transfer(rc_admittance, 50.0)
    edge, step = 4e-12, 0.5e-12
    pulse = build.pulse_from_transfer(from_victim, build.DF_HZ, step, 16 * UI, UI, edge, 0.7)
    t = np.arange(len(pulse)) * step
    expected = single_pole_trapezoid(t, 250 * 0.1e-12, UI, edge, 0.7)
    assert np.max(np.abs(pulse - expected)) < 0.005
    assert np.max(np.abs(build.pulse_from_transfer(from_aggr1, build.DF_HZ, step, 16 * UI, UI, edge, 0.7))) < 1e-6
    assert np.max(np.abs(build.pulse_from_transfer(from_aggr3, build.DF_HZ, step, 16 * UI, UI, edge, 0.7))) < 1e-6


def test_rc_admittance_at_dc(rc_admittance):
    y = rc_admittance[0]
    victim, far = build.PORTS.index("n2"), build.PORTS.index("f2")
    assert y[victim, victim] == pytest.approx(1 / 200, rel=1e-6)
    assert y[far, victim] == pytest.approx(-1 / 200, rel=1e-6)
    assert y[victim, build.PORTS.index("n1")] == pytest.approx(0, abs=1e-12)


def test_far_end_transfer_of_a_resistive_network_in_both_orders():
    # Victim 100 ohm n2-f2; 300 ohm from f1 to f2, and 700 ohm from f3 to f2;
    # neighbours 0 ohm n1-f1 and n3-f3 (as 1 mohm), all behind 50 ohm drivers.
    def admittance(r1, r3):
        y = np.zeros((6, 6))
        for a, b, r in (("n2", "f2", 100.0), ("f1", "f2", r1), ("f3", "f2", r3), ("n1", "f1", 1e-3), ("n3", "f3", 1e-3)):
            i, j = build.PORTS.index(a), build.PORTS.index(b)
            y[i, i] += 1 / r
            y[j, j] += 1 / r
            y[i, j] -= 1 / r
            y[j, i] -= 1 / r
        return y

    def by_hand(r_from, r_other):
        # Node f2 with three branches to sources: 150 ohm to victim, r_from + 50 to the driven
        # neighbour's source, and r_other + 50 to ground.
        g = [1 / 150, 1 / (r_from + 50), 1 / (r_other + 50)]
        return g[1] / sum(g), g[0] / sum(g)

    from_aggr1, from_victim, from_aggr3 = build.far_end_transfer(admittance(300.0, 700.0), 50.0)
    assert (from_aggr1, from_victim) == pytest.approx(by_hand(300.0, 700.0), rel=1e-5)
    assert from_aggr3 == pytest.approx(by_hand(700.0, 300.0)[0], rel=1e-5)
    swapped = build.far_end_transfer(admittance(700.0, 300.0), 50.0)
    assert swapped[0] == pytest.approx(from_aggr3, rel=1e-6)
    assert swapped[2] == pytest.approx(from_aggr1, rel=1e-6)


def test_source_edge_takes_off_the_pad_rc():
    assert build.source_edge(20e-12, 34.0, 150e-15) == pytest.approx(math.sqrt(20 ** 2 - 11.22 ** 2) * 1e-12 / 0.8, rel=1e-3)
    assert build.source_edge(5e-12, 34.0, 150e-15) == pytest.approx(2e-12)


# WHOLE BUILD

@pytest.fixture(scope="module")
def channel_model(tmp_path_factory):
    path = tmp_path_factory.mktemp("channel") / "trace3.sp"
    subprocess.run(["tclsh", str(ROOT / "scripts" / "channel.tcl"), str(path)], check=True)
    return path


def characterisation(tmp_path):
    folder = tmp_path / "tt"
    shutil.copytree(CASES / "characterisation", folder)
    return folder


def test_build_of_the_hand_made_characterisation(tmp_path, channel_model):
    folder = characterisation(tmp_path)
    built = build.build(folder, channel=channel_model, spacing=SPACING_CASE)
    loaded = model_params.load(folder / "params.json")
    assert loaded["generator"] == "python3 -m model.build"
    step, ui = built["step_ps"], built["ui_ps"]
    pulse = np.array(built["pulse_v"])
    assert np.sum(pulse) * step / ui == pytest.approx(0.7, rel=0.005)
    assert 0.55 < np.max(pulse) < 0.7
    assert abs(pulse[-1]) < 1e-3
    for name in ("aggr1", "aggr3"):
        crosstalk = np.array(built["crosstalk_v"][name])
        assert abs(np.sum(crosstalk) * step / ui) < 1e-3
        assert 0.005 < np.max(crosstalk) < 0.1
        assert np.argmax(crosstalk) < np.argmin(crosstalk)  # far-end crosstalk leads with the aggressor's edge
    assert built["clock_delays_ps"]["e1"][63] == pytest.approx(150 + 1.95 * 63 + 93.75, abs=0.01)
    assert built["driver_edge_source"] == "estimate"


def test_cscale_slows_the_pulse(tmp_path, channel_model):
    folder = characterisation(tmp_path)
    typical = np.array(build.build(folder, channel=channel_model, spacing=SPACING_CASE)["pulse_v"])
    data = json.loads((folder / "characterisation.json").read_text())
    data["cscale"] = 1.15
    data["rscale"] = 1.15
    (folder / "characterisation.json").write_text(json.dumps(data))
    slow = np.array(build.build(folder, channel=channel_model, spacing=SPACING_CASE)["pulse_v"])
    assert np.max(slow) < np.max(typical) - 0.005
    assert np.argmax(slow) > np.argmax(typical)


# BAD INPUT

@pytest.mark.parametrize("damage", [
    lambda d: d.pop("data_delay_ps"),
    lambda d: d.__setitem__("rscale", "one"),
    lambda d: d.__setitem__("driver_rout_up_ohm", -3.0),
    lambda d: d.pop("corner"),
    lambda d: d.__setitem__("slicer_threshold_mv", [1, 2]),
    lambda d: d["slicer_threshold_mv"].pop("63"),
    lambda d: d.pop("clock_xtalk_pp_ps"),
    lambda d: d.__setitem__("clock_xtalk_pp_ps", -0.5),
])
def test_a_damaged_characterisation_fails(tmp_path, channel_model, damage):
    folder = characterisation(tmp_path)
    data = json.loads((folder / "characterisation.json").read_text())
    damage(data)
    (folder / "characterisation.json").write_text(json.dumps(data))
    with pytest.raises(build.BuildError):
        build.build(folder, channel=channel_model, spacing=SPACING_CASE)


@pytest.mark.parametrize("damage", [
    lambda text: text.replace("code,d0_ps", "code,dzero_ps"),
    lambda text: "\n".join(text.splitlines()[:-1]) + "\n",
    lambda text: text.replace("\n5,", "\n6,", 1),
    lambda text: text.replace("159.75", "fast", 1),
    lambda text: "",
])
def test_damaged_clock_delays_fail(tmp_path, channel_model, damage):
    folder = characterisation(tmp_path)
    path = folder / "clock_delays.csv"
    path.write_text(damage(path.read_text()))
    with pytest.raises(build.BuildError):
        build.build(folder, channel=channel_model, spacing=SPACING_CASE)


def test_missing_inputs_fail_from_the_command_line(tmp_path, channel_model):
    folder = characterisation(tmp_path)
    (folder / "clock_delays.csv").unlink()
    result = subprocess.run(["python3", "-m", "model.build", str(folder)], cwd=ROOT, capture_output=True, text=True)
    assert result.returncode != 0 and "clock_delays.csv" in result.stderr
    assert subprocess.run(["python3", "-m", "model.build"], cwd=ROOT, capture_output=True).returncode != 0
    with pytest.raises(build.BuildError, match="no channel model"):
        build.build(characterisation(tmp_path / "again"), channel=tmp_path / "absent.sp", spacing=SPACING_CASE)


def test_a_broken_channel_fails(tmp_path, channel_model):
    broken = tmp_path / "broken.sp"
    lines = channel_model.read_text().splitlines()
    broken.write_text("\n".join(lines[: len(lines) // 2]) + "\n")
    with pytest.raises(build.BuildError):
        build.build(characterisation(tmp_path), channel=broken, spacing=SPACING_CASE)


def test_codes_below_the_threshold_search_take_its_floor(tmp_path, channel_model):
    folder = characterisation(tmp_path)
    data = json.loads((folder / "characterisation.json").read_text())
    del data["slicer_threshold_mv"]["0"]
    data["slicer_threshold_below_mv"] = {"0": -350.0}
    (folder / "characterisation.json").write_text(json.dumps(data))
    built = build.build(folder, channel=channel_model, spacing=SPACING_CASE)
    assert built["slicer_threshold_mv"]["0"] == -350.0
    assert built["slicer_threshold_mv"]["16"] == -44.4
    assert built["slicer_threshold_below_search"] == ["0"]

    data["slicer_threshold_below_mv"] = {"0": -350.0, "16": -350.0}
    (folder / "characterisation.json").write_text(json.dumps(data))
    with pytest.raises(build.BuildError, match="both measured and below"):
        build.build(folder, channel=channel_model, spacing=SPACING_CASE)


def test_clock_terms_reach_the_parameters(tmp_path, channel_model):
    built = build.build(characterisation(tmp_path), channel=channel_model, spacing=SPACING_CASE)
    assert built["clock_xtalk_pp_ps"] == 1.2
    assert built["clock_spacing_ps"] == 0.8
    assert built["clock_spacing_source"].startswith("interp_spacing.json at tt")


@pytest.mark.parametrize("text", [
    None,
    "{",
    '{"ss": {"worst_ps": 0.5}}',
    '{"tt": {"worst_de_ps": 0.5}}',
    '{"tt": {"worst_ps": -0.5}}',
    '{"tt": {"worst_ps": "small"}}',
])
def test_a_missing_or_damaged_spacing_fails(tmp_path, channel_model, text):
    path = tmp_path / "interp_spacing.json"
    if text is not None:
        path.write_text(text)
    with pytest.raises(build.BuildError):
        build.build(characterisation(tmp_path), channel=channel_model, spacing=path)


# PUBLISHED SETS

def test_a_source_under_the_project_is_written_from_its_root(tmp_path):
    folder = characterisation(tmp_path)
    source = CASES / "characterisation"
    assert source.is_absolute()
    made = build.made_by(source, folder, tmp_path / "typical.json")
    assert made == "make model-params MODEL_PARAMS=typical MODEL_CHARACTERISATION=tests/cases/model/characterisation"
    assert str(ROOT) not in made

    # the same through a root of the test's own
    project = tmp_path / "project"
    shutil.copytree(CASES / "characterisation", project / "build" / "run" / "ss")
    made = build.made_by(project / "build" / "run" / "ss", folder, tmp_path / "slow.json", root=project)
    assert made == "make model-params MODEL_PARAMS=slow MODEL_CHARACTERISATION=build/run/ss"

    build.publish({"ui_ps": 62.5}, made, folder, tmp_path / "slow.json")
    published = json.loads((tmp_path / "slow.json").read_text())
    assert list(published)[:2] == ["made_by", "characterisation_note"]
    assert published["made_by"] == made and published["ui_ps"] == 62.5


def test_a_source_outside_the_project_is_named_by_its_run(tmp_path):
    folder = characterisation(tmp_path)
    with pytest.raises(build.BuildError, match="outside the project"):
        build.made_by(folder, folder, tmp_path / "slow.json")
    made = build.made_by(folder, folder, tmp_path / "slow.json", run="the sign-off run of commit c11642a")
    assert made == ("make model-params MODEL_PARAMS=slow from the model bench's characterisation at tt "
                    "of the sign-off run of commit c11642a")
    for run in ("", "  ", f"the run in {tmp_path}", "run=" + str(tmp_path / "runs" / "ss")):
        with pytest.raises(build.BuildError, match="machine path"):
            build.made_by(folder, folder, tmp_path / "slow.json", run=run)


@pytest.mark.parametrize("damage", [
    lambda source: shutil.rmtree(source),
    lambda source: (source / "characterisation.json").unlink(),
    lambda source: (source / "characterisation.json").write_text((source / "characterisation.json").read_text()[:200]),
    lambda source: (source / "characterisation.json").write_text(
        (source / "characterisation.json").read_text().replace('"data_delay_ps": 67.6', '"data_delay_ps": 67.7')),
])
def test_a_missing_or_garbled_source_fails(tmp_path, damage):
    folder = characterisation(tmp_path)
    source = tmp_path / "project" / "run"
    shutil.copytree(folder, source)
    build.made_by(source, folder, tmp_path / "typical.json", root=tmp_path / "project")
    damage(source)
    with pytest.raises(build.BuildError):
        build.made_by(source, folder, tmp_path / "typical.json", root=tmp_path / "project")


def test_a_missing_source_fails_from_the_command_line(tmp_path):
    folder = characterisation(tmp_path)
    target = tmp_path / "typical.json"
    result = subprocess.run(["python3", "-m", "model.build", str(folder), "--publish", str(target),
                             "--source", str(tmp_path / "absent")], cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 1 and "source" in result.stderr
    assert not target.exists() and not (folder / "params.json").exists()


def test_the_first_order_set_names_project_paths(tmp_path):
    assert rc_params.project_path(ROOT / "model" / "params" / "slow.json") == "model/params/slow.json"
    with pytest.raises(rc_params.RcParamsError, match="outside the project"):
        rc_params.project_path(tmp_path / "slow.json")


@pytest.mark.parametrize("name", ["typical", "slow", "rc48"])
def test_committed_sets_name_no_machine_path(name):
    published = json.loads((ROOT / "model" / "params" / f"{name}.json").read_text())
    for key in ("made_by", "source_made_by", "source"):
        if key in published:
            assert not re.search(r"(^|[\s(`'\"=])/", published[key]), f"{name}.json {key}: {published[key]}"
    assert published["made_by"].startswith(("make model-params MODEL_PARAMS=", "make rc-params"))
