import numpy as np
import pytest

from txpll import digital
from txpll.measure import MeasurementError


def square(period, cycles, delay=0.0, duty=0.5, points=100):
    time = np.linspace(0, cycles * period, int(cycles * points) + 1)
    phase = ((time - delay) / period) % 1.0
    return time, np.where(phase < duty, 1.8, 0.0)


def test_count_between_is_open_then_closed():
    times = np.array([1.0, 2.0, 3.0, 4.0])
    assert digital.count_between(times, 1.0, 3.0) == 2
    assert digital.count_between(times, 0.5, 4.0) == 4
    with pytest.raises(MeasurementError):
        digital.count_between(times, 3.0, 1.0)


def test_ratio_errors_known_ratio():
    clock = np.arange(200) * 1.0 + 0.1
    output = np.arange(0, 200, 32) * 1.0 + 0.5
    assert digital.ratio_errors(clock, output, 32) == 0
    assert digital.ratio_errors(clock, output, 16) == output.size - 1
    assert digital.ratio_errors(clock, output[::2], 32) == output[::2].size - 1


def test_ratio_errors_counts_one_short_period():
    clock = np.arange(200) * 1.0 + 0.1
    output = np.arange(0, 200, 32) * 1.0 + 0.5
    output[3] -= 1.0
    assert digital.ratio_errors(clock, output, 32) == 2


def test_ratio_errors_needs_two_edges():
    with pytest.raises(MeasurementError):
        digital.ratio_errors(np.arange(10.0), [3.5], 2)


def test_toggle_errors_counts_missing_and_extra_edges():
    clock = np.arange(20) * 1.0
    good = clock[:-1] + 0.3
    assert digital.toggle_errors(clock, good, 0.0) == 0
    missing = np.delete(good, 5)
    assert digital.toggle_errors(clock, missing, 0.0) == 1
    doubled = np.sort(np.concatenate([good, [7.6]]))
    assert digital.toggle_errors(clock, doubled, 0.0) == 1


def test_toggle_errors_delay_moves_edges_back():
    clock = np.arange(20) * 1.0
    late = clock[:-1] + 1.2
    assert digital.toggle_errors(clock, late, 1.0) == 0
    assert digital.toggle_errors(clock, late, 0.0) >= 1


def test_toggle_errors_garbled_edges_fail():
    with pytest.raises(MeasurementError):
        digital.toggle_errors(np.arange(20.0), [3.3, 2.3, 4.3], 0.0)
    with pytest.raises(MeasurementError):
        digital.toggle_errors([0.0, 1.0], [0.3], 0.0)


def test_nearest_offset_signs():
    reference = np.array([0.0, 10.0, 20.0])
    assert digital.nearest_offset(10.3, reference) == pytest.approx(0.3)
    assert digital.nearest_offset(9.6, reference) == pytest.approx(-0.4)
    assert digital.nearest_offset(19.9, reference) == pytest.approx(-0.1)


def test_nearest_offset_bad_input_fails():
    with pytest.raises(MeasurementError):
        digital.nearest_offset(float("nan"), [0.0, 10.0])
    with pytest.raises(MeasurementError):
        digital.nearest_offset(1.0, [10.0, 0.0])


def test_level_times_high_and_low_not_swapped():
    time, signal = square(10.0, 5, delay=1.0, duty=0.3)
    rises, falls = digital.edges(time, signal, 0.9)
    high, low = digital.level_times(rises, falls)
    assert np.allclose(high, 3.0, atol=0.2)
    assert np.allclose(low, 7.0, atol=0.2)


def test_shortest_level_finds_a_runt_either_way():
    rises = np.array([0.0, 10.0, 20.0])
    falls = np.array([5.0, 10.5, 25.0])
    assert digital.shortest_level(rises, falls) == pytest.approx(0.5)
    rises = np.array([0.0, 9.6, 20.0])
    falls = np.array([5.0, 15.0, 25.0])
    assert digital.shortest_level(rises, falls) == pytest.approx(4.6)


def test_level_times_rejects_edges_out_of_order():
    with pytest.raises(MeasurementError):
        digital.level_times([0.0, 1.0], [2.0, 3.0])


def test_trigger_edge_walks_the_ripple_back():
    clock = np.arange(10) * 1.0
    q0 = np.array([2.1, 4.1, 6.1])
    q1 = np.array([2.3, 6.3])
    output = 6.6
    assert digital.trigger_edge([q1, q0], clock, output) == 6.0
    with pytest.raises(MeasurementError):
        digital.trigger_edge([q1], clock, 2.0)


def test_wrap_both_signs():
    assert digital.wrap(3) == 3
    assert digital.wrap(-3) == -3
    assert digital.wrap(31) == -1
    assert digital.wrap(-31) == 1
    assert digital.wrap(16) == -16


def test_cycle_counts_up_and_down():
    assert list(digital.cycle_counts([30, 31, 0, 0, 31])) == [33, 33, 32, 31]
    assert list(digital.cycle_counts([5, 3])) == [30]


@pytest.mark.parametrize("words", [[1], [3, 32], [2.5, 3]])
def test_cycle_counts_rejects_bad_words(words):
    with pytest.raises(MeasurementError):
        digital.cycle_counts(words)


def test_worst_sum_error_takes_any_window():
    true = [32, 32, 32, 32]
    assert digital.worst_sum_error([33, 31, 32, 32], true) == 1
    assert digital.worst_sum_error([33, 33, 31, 32], true) == 2
    assert digital.worst_sum_error([31, 31, 33, 33], true) == 2
    with pytest.raises(MeasurementError):
        digital.worst_sum_error([32], [32, 32])


def test_sample_word_bit_order():
    time = np.array([0.0, 1.0, 2.0])
    bits = [np.array([1.8, 1.8, 0.0]), np.array([0.0, 0.0, 0.0]), np.array([1.8, 0.0, 1.8])]
    assert digital.sample_word(time, bits, 0.0, 0.9) == 5
    assert digital.sample_word(time, bits, 2.0, 0.9) == 4
    with pytest.raises(MeasurementError):
        digital.sample_word(time, bits, 3.0, 0.9)


def test_stable_after_skips_the_strobe_own_changes():
    strobes = np.array([0.0, 10.0, 20.0])
    changes = np.array([0.2, 0.4, 10.3, 20.1])
    assert digital.stable_after(strobes, changes, 1.0) == pytest.approx(10.1)
    early = np.array([0.2, 6.0, 10.3])
    assert digital.stable_after(strobes, early, 1.0) == pytest.approx(6.0)
    with pytest.raises(MeasurementError):
        digital.stable_after(strobes, np.array([0.3]), 1.0)


def test_clock_levels_finds_the_worst_cycle():
    time, signal = square(10.0, 6, points=200)
    signal = signal.copy()
    signal[(time >= 20.0) & (time < 25.0)] = 1.5
    signal[(time >= 45.0) & (time < 50.0)] = 0.2
    high, low = digital.clock_levels(time, signal, 10.0, 0.0, 60.0)
    assert high == pytest.approx(1.5)
    assert low == pytest.approx(0.2)


def test_clock_levels_needs_a_whole_cycle():
    time, signal = square(10.0, 2)
    with pytest.raises(MeasurementError):
        digital.clock_levels(time, signal, 10.0, 0.0, 5.0)


def test_farthest_in_both_orders():
    assert digital.farthest([29, 31], 29) == 31
    assert digital.farthest([31, 29], 29) == 31
    assert digital.farthest([-40e-12, 30e-12], 0.0) == pytest.approx(-40e-12)
    assert digital.farthest([30e-12, -40e-12], 0.0) == pytest.approx(-40e-12)


def test_farthest_rejects_empty_or_garbled():
    with pytest.raises(MeasurementError):
        digital.farthest([], 0.0)
    with pytest.raises(MeasurementError):
        digital.farthest([1.0, float("nan")], 0.0)
