import numpy as np
import pytest

from txpll import settling
from txpll.measure import MeasurementError
from txpll.model.loop import RETIME_DELAY, LoopParameters, choose_band
from txpll.spice import ROOT
from txpll.tank import TankParameters

TANK = TankParameters.load(ROOT / "tests/cases/tank_tt.json")


def loop():
    return LoopParameters(TANK, choose_band(TANK, 3.2e9)[0], 250e-12, -5e-12, RETIME_DELAY)


@pytest.mark.parametrize("start", [25e-12, -25e-12])
def test_model_settles_from_either_side(start):
    result = settling.settle(loop(), start, 150, 20)
    assert result.locked
    assert 20 < result.fine_from < 129
    assert result.counts_ok
    assert result.phase_pp < 4e-12
    assert 4 <= result.mean_code <= 11


def test_run_cut_before_the_fine_gear_is_not_locked():
    result = settling.settle(loop(), 25e-12, 40, 20)
    assert result.fine_from is None or result.fine_from > 19
    assert not result.locked


def test_open_loop_runs_off_and_is_not_locked():
    run = settling.simulate(loop(), np.zeros(150), start_error=25e-12, preset_code=5.0, open_loop=True)
    result = settling.judge_run(run, 20)
    assert not result.locked
    assert abs(result.phase_drift) > 1e-12 or result.phase_pp > 10e-12 or not result.counts_ok


def test_window_must_be_even_and_inside_the_run():
    run = settling.simulate(loop(), np.zeros(30), start_error=5e-12)
    with pytest.raises(MeasurementError):
        settling.judge_run(run, 21)
    with pytest.raises(MeasurementError):
        settling.judge_run(run, 30)
