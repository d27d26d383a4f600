import numpy as np
import pytest

from txpll import pd
from txpll.measure import MeasurementError


def ramp(edges, cycles_high=2e-9, edge=20e-12, stop=50e-9, step=1e-12):
    """Full-rail pulses of fixed width starting at the given times."""
    time = np.arange(0.0, stop, step)
    signal = np.zeros_like(time)
    for start in edges:
        rising = np.clip((time - start) / edge, 0, 1)
        falling = np.clip((time - start - cycles_high) / edge, 0, 1)
        signal += 1.8 * (rising - falling)
    return time, signal


# flip point and resolution

def test_flip_point_between_last_low_and_first_high():
    skews = np.array([-3, -2, -1, 0, 1, 2, 3]) * 1e-12
    decisions = np.array([0, 0, 0, 0, 1, 1, 1])
    assert pd.flip_point(skews, decisions) == pytest.approx(0.5e-12, rel=1e-6, abs=0)


def test_flip_point_sign_not_swapped():
    skews = np.array([-3, -2, -1, 0, 1, 2, 3]) * 1e-12
    decisions = np.array([0, 1, 1, 1, 1, 1, 1])
    assert pd.flip_point(skews, decisions) == pytest.approx(-2.5e-12, rel=1e-6, abs=0)


def test_flip_point_unsorted_input():
    skews = np.array([3, -1, 2, -3, 0.5, -2, 1]) * 1e-12
    decisions = np.array([1, 0, 1, 0, 1, 0, 1])
    assert pd.flip_point(skews, decisions) == pytest.approx(-0.25e-12, rel=1e-6, abs=0)


def test_flip_point_without_a_flip_raises():
    with pytest.raises(MeasurementError):
        pd.flip_point(np.array([1.0, 2.0, 3.0]), np.array([1, 1, 1]))


def test_flip_point_garbled_decision_raises():
    with pytest.raises(MeasurementError):
        pd.flip_point(np.array([1.0, 2.0]), np.array([0, 2]))


def test_resolution_counts_the_worst_wrong_point():
    skews = np.array([-5, -2, -1, -0.5, 0.5, 1, 2, 5]) * 1e-12
    decisions = np.array([0, 0, -1, 0, 1, 0, 1, 1])
    assert pd.resolution(skews, decisions, 0.0) == pytest.approx(2e-12, rel=1e-6, abs=0)


def test_resolution_clean_sweep_is_the_nearest_point():
    skews = np.array([-2, -0.3, 0.2, 2]) * 1e-12
    decisions = np.array([0, 0, 1, 1])
    assert pd.resolution(skews, decisions, 0.0) == pytest.approx(0.2e-12, rel=1e-6, abs=0)


def test_resolution_nothing_right_beyond_raises():
    with pytest.raises(MeasurementError):
        pd.resolution(np.array([-1.0, 1.0]), np.array([1, 0]), 0.0)


def test_wrong_decisions_counts_each_side():
    skews = np.array([-3, -2, -0.5, 0.5, 2, 3]) * 1e-12
    assert pd.wrong_decisions(skews, np.array([0, 0, 1, 0, 1, 1]), 0.0, 1e-12) == 0
    assert pd.wrong_decisions(skews, np.array([0, 1, 0, 1, 1, 1]), 0.0, 1e-12) == 1
    assert pd.wrong_decisions(skews, np.array([0, 0, 0, 1, -1, 0]), 0.0, 1e-12) == 2


def test_wrong_decisions_swapped_sign_counts_every_point():
    skews = np.array([-3, -2, 2, 3]) * 1e-12
    assert pd.wrong_decisions(skews, np.array([1, 1, 0, 0]), 0.0, 1e-12) == 4


def test_wrong_decisions_follow_the_offset():
    skews = np.array([-3, -2, 2, 3, 4, 5]) * 1e-12
    decisions = np.array([0, 0, 0, 0, 1, 1])
    assert pd.wrong_decisions(skews, decisions, 3.5e-12, 0.4e-12) == 0
    assert pd.wrong_decisions(skews, decisions, 0.0, 1e-12) == 2


def test_wrong_decisions_one_sided_sweep_fails():
    with pytest.raises(MeasurementError):
        pd.wrong_decisions(np.array([1, 2, 3]) * 1e-12, np.array([1, 1, 1]), 0.0, 0.5e-12)
    with pytest.raises(MeasurementError):
        pd.wrong_decisions(np.array([-1.0, 1.0]), np.array([0]), 0.0, 0.5)


def test_single_edge_after_known_and_wrong_direction():
    time, early = ramp([10.19e-9], cycles_high=5e-9)
    assert pd.single_edge_after(time, early, 10e-9, 1e-9, 0.9, "rise") == pytest.approx(0.2e-9, abs=1e-12)
    with pytest.raises(MeasurementError):
        pd.single_edge_after(time, early, 10e-9, 1e-9, 0.9, "fall")


def test_single_edge_after_glitch_raises():
    time, early = ramp([10.1e-9, 10.5e-9], cycles_high=0.2e-9)
    with pytest.raises(MeasurementError):
        pd.single_edge_after(time, early, 10e-9, 1e-9, 0.9, "rise")


def test_decide_levels():
    assert list(pd.decide([1.79, 0.05, 0.9], 1.8)) == [1, 0, -1]


# skews and levels

def test_paired_skews_sign_positive_when_reference_leads():
    skews = pd.paired_skews([10e-9, 20e-9], [10.005e-9, 19.997e-9], window=1e-9)
    assert skews == pytest.approx([5e-12, -3e-12], rel=1e-6, abs=0)


def test_paired_skews_lost_edge_raises():
    with pytest.raises(MeasurementError):
        pd.paired_skews([10e-9], [10e-9, 20e-9], window=1e-9)


def test_levels_outside_the_run_raise():
    with pytest.raises(MeasurementError):
        pd.levels_at([0.0, 1.0], [0.0, 1.0], [2.0])


def test_average_of_a_square_wave():
    time = np.linspace(0, 4e-9, 4001)
    current = np.where((time % 1e-9) < 0.25e-9, 4e-3, 0.0)
    assert pd.average(time, current, 0.0, 4e-9) == pytest.approx(1e-3, rel=0.01, abs=0)


def test_average_window_outside_raises():
    with pytest.raises(MeasurementError):
        pd.average([0.0, 1.0], [1.0, 1.0], 0.5, 2.0)


# retiming checks

def test_capture_errors_one_cycle_slip():
    launched = np.array([[0, 1], [1, 0], [0, 0], [1, 1]])
    assert pd.capture_errors(launched, launched.copy()) == 0
    slipped = np.vstack((launched[1:], launched[-1:]))
    assert pd.capture_errors(launched, slipped) == 5


def test_capture_errors_counts_undecided_bits():
    launched = np.array([[0, 1], [1, 0]])
    captured = np.array([[0, 1], [1, -1]])
    assert pd.capture_errors(launched, captured) == 1


def test_capture_errors_bad_input_fails():
    with pytest.raises(MeasurementError):
        pd.capture_errors(np.zeros((3, 2)), np.zeros((2, 2)))
    with pytest.raises(MeasurementError):
        pd.capture_errors(np.array([[0, -1]]), np.array([[0, 1]]))


def test_toggles_both_ways():
    assert pd.toggles_both_ways(np.array([[0, 1], [1, 0], [0, 1]]))
    assert not pd.toggles_both_ways(np.array([[0, 0], [1, 0], [1, 1]]))


def test_words_reads_each_line():
    time, high = ramp([0.0], cycles_high=10e-9, stop=5e-9)
    low = np.zeros_like(time)
    assert pd.words(time, [high, low], [2e-9], 1.8).tolist() == [[1, 0]]


# output edges

def test_edge_spread_rise_against_fall_in_either_order():
    clock = [10e-9, 30e-9]
    time, first = ramp([10.2e-9, 30.2e-9], cycles_high=10e-9)
    _, second = ramp([10.204e-9, 30.201e-9], cycles_high=10e-9)
    second = 1.8 - second
    assert pd.edge_spread(time, [first, second], clock, 2e-9, 0.9) == pytest.approx(4e-12, abs=0.2e-12)
    assert pd.edge_spread(time, [second, first], clock, 2e-9, 0.9) == pytest.approx(4e-12, abs=0.2e-12)


def test_edge_spread_without_edges_raises():
    time = np.linspace(0, 10e-9, 101)
    with pytest.raises(MeasurementError):
        pd.edge_spread(time, [np.zeros_like(time)], [1e-9], 2e-9, 0.9)


def test_output_delays_known():
    time, output = ramp([10.3e-9], cycles_high=5e-9)
    delays = pd.output_delays(time, [output], [10e-9], 2e-9, 0.9)
    assert delays == pytest.approx([0.31e-9], abs=1e-12)


# hysteresis between the two sweep directions

def test_hysteresis_of_a_detector_that_holds_its_decision():
    rising = np.arange(-6, 7) * 1e-12
    falling = rising[::-1]
    assert pd.hysteresis(rising, (rising > 2e-12).astype(int),
                         falling, (falling > -3e-12).astype(int)) == pytest.approx(5e-12, rel=1e-6, abs=0)


def test_hysteresis_sign_follows_the_directions():
    rising = np.arange(-6, 7) * 1e-12
    falling = rising[::-1]
    assert pd.hysteresis(rising, (rising > -3e-12).astype(int),
                         falling, (falling > 2e-12).astype(int)) == pytest.approx(-5e-12, rel=1e-6, abs=0)


def test_hysteresis_rejects_a_sweep_in_the_wrong_order():
    rising = np.arange(-6, 7) * 1e-12
    with pytest.raises(MeasurementError):
        pd.hysteresis(rising[::-1], (rising[::-1] > 0).astype(int), rising, (rising > 0).astype(int))


def test_hysteresis_rejects_garbled_decisions():
    rising = np.arange(-6, 7) * 1e-12
    falling = rising[::-1]
    garbled = np.full(rising.size, 2)
    with pytest.raises(MeasurementError):
        pd.hysteresis(rising, garbled, falling, (falling > 0).astype(int))


def test_hysteresis_takes_a_small_wobble_in_the_measured_skews():
    rising = np.arange(-6, 7) * 1e-12 + np.tile([0.0, 0.3e-12], 7)[:13]
    falling = rising[::-1]
    assert pd.hysteresis(rising, (rising > 2.5e-12).astype(int),
                         falling, (falling > -2.5e-12).astype(int)) == pytest.approx(5e-12, rel=0.05, abs=0)


def test_hysteresis_takes_a_step_back_of_a_tenth_but_not_half_a_picosecond():
    rising = np.arange(0, 13) * 0.1e-12
    decisions = (rising > 0.6e-12).astype(int)
    falling = rising[::-1]
    wobbly = rising.copy()
    wobbly[5] = wobbly[4] - 0.1e-12
    assert pd.hysteresis(wobbly, decisions, falling, (falling > 0.6e-12).astype(int)) == pytest.approx(0, abs=0.11e-12)
    wobbly[5] = wobbly[4] - 0.5e-12
    with pytest.raises(MeasurementError):
        pd.hysteresis(wobbly, decisions, falling, (falling > 0.6e-12).astype(int))
