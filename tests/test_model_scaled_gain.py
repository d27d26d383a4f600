import json

import numpy as np
import pytest

from test_model import UNIT, linear_tank
from txpll.measure import MeasurementError
from txpll.model import scaled_gain
from txpll.model.loop import RandomSources


def corner_folder(folder, unit=UNIT, **changes):
    folder.mkdir()
    fine = (unit,) * 16
    total = linear_tank().fixed + 7.5 * UNIT
    (folder / "tank.json").write_text(linear_tank(fine=fine, fixed=total - 7.5 * unit).to_json())
    data = {"coarse_code": 0, "divider_delay": 0.4e-9, "pd_offset": -1e-12, "retime_delay": 0.35e-9,
            "sources": {"dco_dbc": -120.0, "flicker_corner": 3e5, "reference": 0.5e-12, "divider": 0.1e-12,
                        "detector": 0.07e-12, "buffer": 0.07e-12},
            "landings": [5.0, 9.5], "worst_landing": 9.5, "wander_frequency": 0.7e6}
    data.update(changes)
    (folder / "model.json").write_text(json.dumps(data))
    return folder


@pytest.mark.parametrize("reference, gain, kp", [(0.391e6, 0.331e6, 1021), (0.331e6, 0.391e6, 731),
                                                 (0.4e6, 0.4e6, 864)])
def test_scaled_step_keeps_the_slew(reference, gain, kp):
    assert scaled_gain.scaled_kp(reference, gain) == kp


@pytest.mark.parametrize("gain", [0.0, -0.3e6, np.nan, np.inf])
def test_scaled_step_refuses_a_garbled_gain(gain):
    with pytest.raises(MeasurementError):
        scaled_gain.scaled_kp(0.39e6, gain)
    with pytest.raises(MeasurementError):
        scaled_gain.scaled_kp(gain, 0.39e6)


def test_unit_gain_of_the_linear_tank_by_hand():
    # One unit of 0.6 fF on 2.47 pF a side moves 3.2 GHz by f C_unit / 2 C
    total = 1 / ((2 * np.pi * 3.2e9) ** 2 * 1e-9)
    assert scaled_gain.unit_gain(linear_tank(), 0) == pytest.approx(3.2e9 * UNIT / (2 * total), rel=2e-3, abs=0)


def test_a_corner_loads_from_its_folder(tmp_path):
    parameters, sources, landing = scaled_gain.load_corner(corner_folder(tmp_path / "tt"))
    assert (parameters.coarse_code, parameters.divider_delay, parameters.pd_offset) == (0, 0.4e-9, -1e-12)
    assert sources == RandomSources(-120.0, 3e5, 0.5e-12, 0.1e-12, 0.07e-12, 0.07e-12)
    assert landing == 9.5


@pytest.mark.parametrize("garble", ["no model", "not json", "no landing", "no tank"])
def test_a_garbled_folder_fails(tmp_path, garble):
    folder = corner_folder(tmp_path / "tt")
    if garble == "no model":
        (folder / "model.json").unlink()
    elif garble == "not json":
        (folder / "model.json").write_text("{ coarse")
    elif garble == "no landing":
        data = json.loads((folder / "model.json").read_text())
        del data["worst_landing"]
        (folder / "model.json").write_text(json.dumps(data))
    else:
        (folder / "tank.json").unlink()
    with pytest.raises(MeasurementError):
        scaled_gain.load_corner(folder)


def test_each_corner_runs_with_its_own_step(tmp_path, monkeypatch, capsys):
    # A unit 1.2 times larger moves the frequency 1.2 times as much, so it takes 864 / 1.2
    seen = []
    monkeypatch.setattr(scaled_gain, "evaluate",
                        lambda parameters, sources, landing: seen.append(parameters.gains) or {})
    reference = corner_folder(tmp_path / "tt")
    fast = corner_folder(tmp_path / "fast", unit=1.2 * UNIT)
    scaled_gain.main([str(reference), str(fast), str(reference)])
    assert [(gains.kp_fine, gains.ki_fine) for gains in seen] == [(720, 8), (864, 8)]
    assert "kp_fine = 720" in capsys.readouterr().out

    seen.clear()
    scaled_gain.main([str(fast), str(reference), "--reference-kp", "1000", "--ki-fine", "16"])
    assert [(gains.kp_fine, gains.ki_fine) for gains in seen] == [(1200, 16)]
