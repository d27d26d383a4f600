import numpy as np
import pytest

from txpll.tank import TankParameters

COARSE = tuple(1.6e-15 * 2 ** bit for bit in range(9))
FINE = tuple([0.6e-15] * 16)


def tank(**changes):
    values = dict(inductance=1e-9, fixed=2.0e-12, coarse=COARSE, fine=FINE)
    values.update(changes)
    return TankParameters(**values)


def test_lc_frequency_by_hand():
    # 1 nH with 2.0 pF + coarse code 5 (1.6 + 6.4 fF) + three units (1.8 fF)
    units = [1, 1, 1] + [0] * 13
    total = 2.0e-12 + 8.0e-15 + 1.8e-15
    assert tank().frequency(5, units) == pytest.approx(1 / (2 * np.pi * np.sqrt(1e-9 * total)), rel=1e-12, abs=0)
    assert tank().period(5, units) == pytest.approx(2 * np.pi * np.sqrt(1e-9 * total), rel=1e-12, abs=0)
    assert 3.5e9 < tank().frequency(5, units) < 3.6e9


def test_each_unit_has_its_own_value():
    deviation = [0.0] * 16
    deviation[3] = 0.05e-15
    lone_three = [0, 0, 0, 1] + [0] * 12
    lone_two = [0, 0, 1] + [0] * 13
    mismatched = tank(deviation=tuple(deviation))
    assert mismatched.frequency(0, lone_three) < mismatched.frequency(0, lone_two)
    assert mismatched.capacitance(0, lone_three) - mismatched.capacitance(0, lone_two) == pytest.approx(0.05e-15, rel=1e-6, abs=0)


def test_curve_follows_the_count_not_the_units():
    # A shrinking step, as behind the MIM divider: any three units give the
    # first three steps of the curve
    fine = tuple(0.61e-15 - 0.0015e-15 * k for k in range(16))
    shrinking = tank(fine=fine)
    first = [1, 1, 1] + [0] * 13
    rotated = [0] * 9 + [1, 1, 1] + [0] * 4
    assert shrinking.capacitance(0, rotated) == shrinking.capacitance(0, first)
    assert shrinking.capacitance(0, first) - shrinking.capacitance(0, [0] * 16) == pytest.approx(sum(fine[:3]), rel=1e-6, abs=0)
    assert shrinking.fine_curve[16] == pytest.approx(sum(fine), rel=1e-6, abs=0)


def test_higher_coarse_code_is_lower_frequency():
    off = [0] * 16
    assert tank().frequency(256, off) < tank().frequency(255, off)


def test_rejects_bad_parameters(tmp_path):
    with pytest.raises(ValueError):
        tank(fine=FINE[:15])
    with pytest.raises(ValueError):
        tank(fixed=-1e-12)
    with pytest.raises(ValueError):
        tank().frequency(512, [0] * 16)
    with pytest.raises(ValueError):
        tank().frequency(0, [2] + [0] * 15)
    with pytest.raises(ValueError):
        tank(deviation=(-0.7e-15,) * 16)
    garbled = tmp_path / "tank.json"
    garbled.write_text('{"inductance": 1e-9}')
    with pytest.raises(ValueError):
        TankParameters.load(garbled)


def test_round_trip(tmp_path):
    path = tmp_path / "tank.json"
    path.write_text(tank().to_json())
    assert TankParameters.load(path) == tank()
    mismatched = tank(deviation=tuple(0.001e-15 * k for k in range(16)))
    path.write_text(mismatched.to_json())
    assert TankParameters.load(path) == mismatched
