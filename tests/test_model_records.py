from dataclasses import replace

import numpy as np
import pytest

from test_model import loop
from txpll.loop_reference import EXTRA_BITS, HIGH_LIMIT, LOW_LIMIT
from txpll.measure import MeasurementError
from txpll.model import figures
from txpll.model.loop import (DIVISION, NOISELESS, WORD_UNIT, RandomSources, frequency_stepped_reference,
                              simulate, stepped_reference)

CYCLES = 4096
TOTAL = figures.SETTLE_CYCLES + CYCLES + 1
WINDOW = figures.LOCK_WINDOW
MIDDLE_WORD = 960
LOW_CLAMP = LOW_LIMIT >> EXTRA_BITS
HIGH_CLAMP = HIGH_LIMIT >> EXTRA_BITS


def record(reference=None, parameters=None):
    return figures.lock_record(parameters or loop(), NOISELESS, CYCLES, reference=reference)


# Gear exits

def test_exits_count_each_step_out_of_the_fine_gear():
    fine = np.array([1, 1, 0, 0, 1, 1, 1, 0, 1], dtype=bool)
    assert figures.gear_exits(fine) == 2
    assert figures.gear_exits(fine[::-1]) == 2
    assert figures.gear_exits(~fine) == 2
    assert figures.gear_exits(np.ones(100, dtype=bool)) == 0


@pytest.mark.parametrize("garbled", [np.array([1, 0, 1]), np.ones(1, dtype=bool), np.ones((4, 2), dtype=bool)])
def test_exits_refuse_garbled_flags(garbled):
    with pytest.raises(MeasurementError):
        figures.gear_exits(garbled)


# Summed counts

@pytest.mark.parametrize("ppm", [300.0, -300.0])
def test_counts_of_an_off_frequency_dco(ppm):
    # A DCO 300 ppm fast puts 0.6 extra edges in each 64-cycle window, 39 or 40 over 64 windows
    reference = np.arange(64 * 64 + 1) * 10e-9
    dco = np.arange(-10, 32 * reference.size + 10) * 10e-9 / 32 / (1 + ppm * 1e-6) + 3e-12
    counts = figures.summed_counts(dco, reference)
    assert counts.size == 64
    assert set(counts - 2048) <= ({0, 1} if ppm > 0 else {-1, 0})
    assert abs(np.sum(counts - 2048) - 64 * 2048 * ppm * 1e-6) < 1


def test_counts_of_the_model_follow_its_frequency():
    # The linear tank needs fine code 7.5, so at code 5 the open loop runs
    # 2.5 units fast, about 0.97 MHz or 0.62 extra edges a window
    run = simulate(loop(), np.zeros(64 * 66), preset_code=5.0, dither=False, open_loop=True)
    reference, dco = figures.edge_times(run)
    counts = figures.summed_counts(dco, reference[64:64 * 65 + 1])
    assert counts.size == 64
    unit = 3.2e9 * 0.6e-15 / (2 / ((2 * np.pi * 3.2e9) ** 2 * 1e-9))
    assert np.sum(counts - 2048) == pytest.approx(64 * 2.5 * unit * 640e-9, abs=1.5)


@pytest.mark.parametrize("garble", ["nan", "falling", "short", "uncovered"])
def test_counts_refuse_garbled_edges(garble):
    reference = np.arange(129) * 10e-9
    dco = np.arange(-4, 32 * 129 + 4) * 10e-9 / 32
    if garble == "nan":
        dco[50] = np.nan
    elif garble == "falling":
        reference[[3, 4]] = reference[[4, 3]]
    elif garble == "short":
        reference = reference[:60]
    else:
        dco = dco[:2000]
    with pytest.raises(MeasurementError):
        figures.summed_counts(dco, reference)


# Loss rules

def quiet_words(windows=6):
    return np.full(windows * WINDOW, MIDDLE_WORD), np.full(windows, 2048)


@pytest.mark.parametrize("code, lost", [(3.9, True), (4.0, False), (11.0, False), (11.1, True)])
def test_a_window_mean_outside_4_to_11_is_lost(code, lost):
    words, counts = quiet_words()
    words[2 * WINDOW:3 * WINDOW] = round(code * 128)
    assert list(np.flatnonzero(figures.lost_windows(words, counts))) == ([2] if lost else [])


def test_a_mean_is_judged_over_the_window_not_cycle_by_cycle():
    # Half the window at code 2 and half at 7 average 4.5
    words, counts = quiet_words()
    words[WINDOW:WINDOW + WINDOW // 2] = 2 * 128
    words[WINDOW + WINDOW // 2:2 * WINDOW] = 7 * 128
    assert not figures.lost_windows(words, counts).any()


@pytest.mark.parametrize("error, lost", [(2, False), (-2, False), (3, True), (-3, True)])
def test_a_summed_count_more_than_2_off_is_lost(error, lost):
    words, counts = quiet_words()
    counts[4] += error
    assert list(np.flatnonzero(figures.lost_windows(words, counts))) == ([4] if lost else [])


@pytest.mark.parametrize("clamp", [LOW_CLAMP, HIGH_CLAMP])
def test_a_word_held_at_a_clamp_for_64_cycles_is_lost(clamp):
    # A run of 63 across two windows is not lost, and one of 64 is lost in the
    # window where it ends. Half of each window stays at mid-code, so no mean
    # leaves 4 to 11.
    words, counts = quiet_words()
    words[96:159] = clamp
    assert not figures.lost_windows(words, counts).any()
    words[159] = clamp
    assert list(np.flatnonzero(figures.lost_windows(words, counts))) == [2]

    # Held over the whole record, every window is lost
    words[:] = clamp
    assert figures.lost_windows(words, counts).all()


@pytest.mark.parametrize("garble", ["length", "fraction", "too large", "no window"])
def test_loss_rules_refuse_garbled_words(garble):
    words, counts = quiet_words()
    if garble == "length":
        words = words[:-1]
    elif garble == "fraction":
        words = words + 0.5
    elif garble == "too large":
        words[7] = 2048
    else:
        words, counts = words[:0], counts[:0]
    with pytest.raises(MeasurementError):
        figures.lost_windows(words, counts)


# Records in the closed loop

def test_a_quiet_record_holds_lock():
    assert record() == figures.LockRecord(0, 0, CYCLES)


@pytest.mark.parametrize("step", [30e-12, -30e-12])
def test_a_ref_phase_step_gives_one_exit_and_no_drop(step):
    # The fine gear slews about 8 ps in a run of 64, so a 30 ps step sends it
    # to the middle gear once, which slews the rest and hands back
    found = record(stepped_reference(TOTAL, step, figures.SETTLE_CYCLES + 1000))
    assert (found.exits, found.drops) == (1, 0)


@pytest.mark.parametrize("offset", [500e-6, -500e-6])
def test_a_ref_frequency_step_beyond_the_fine_range_drops_lock(offset):
    # 500 ppm is 1.6 MHz or 4.1 units, so the word settles near 3.4 or 11.6.
    # The step comes at the start of window 16, and all but the first
    # windows after it are lost
    found = record(frequency_stepped_reference(TOTAL, offset, figures.SETTLE_CYCLES + 16 * WINDOW))
    assert found.exits >= 1
    assert 44 <= found.drops <= 48


def test_a_record_that_never_reached_the_fine_gear_fails():
    parameters = loop(gains=replace(loop().gains, gear_run=100000))
    with pytest.raises(MeasurementError):
        record(parameters=parameters)


@pytest.mark.parametrize("cycles", [100, 0])
def test_a_record_of_part_windows_fails(cycles):
    with pytest.raises(MeasurementError):
        figures.lock_record(loop(), NOISELESS, cycles)


def test_a_record_refuses_a_reference_of_the_wrong_length():
    with pytest.raises(MeasurementError):
        record(np.zeros(TOTAL - 1))


# Jitter only from records in the fine gear

def forced_out(seeds_out):
    """simulate, with every record of the given seeds marked out of the fine gear near its end.
    The noiseless record runs with seed 1."""
    def run(parameters, stimulus, sources=NOISELESS, seed=1, **options):
        found = simulate(parameters, stimulus, sources, seed=seed, **options)
        if seed in seeds_out:
            found.fine_gear[-10] = False
        return found
    return run


def test_budget_drops_records_that_left_the_fine_gear(monkeypatch):
    sources = RandomSources(reference=0.3e-12, buffer=0.2e-12)
    kept = figures.jitter_budget(loop(), sources, seeds=(1,), cycles=8192, band=(100e3, 50e6))
    assert (kept.used, kept.dropped) == (6, 0)

    # With seed 2 marked out, the budget over seeds 1 and 2 is seed 1's alone
    monkeypatch.setattr(figures, "simulate", forced_out({2}))
    both = figures.jitter_budget(loop(), sources, seeds=(2, 1), cycles=8192, band=(100e3, 50e6))
    assert (both.used, both.dropped) == (6, 6)
    assert both.total == kept.total
    assert both.parts == kept.parts


def test_budget_fails_when_no_record_stayed(monkeypatch):
    monkeypatch.setattr(figures, "simulate", forced_out({2, 3}))
    with pytest.raises(MeasurementError):
        figures.jitter_budget(loop(), RandomSources(reference=0.3e-12), seeds=(2, 3), cycles=8192,
                              band=(100e3, 50e6))


# Transfer over amplitudes

def test_transfer_tracks_slow_modulation_and_filters_fast():
    sources = RandomSources(reference=0.2e-12)
    frequency, slow, stayed = figures.transfer_point(loop(), 0.1e6, 3e-12, sources, seed=1)
    assert frequency == pytest.approx(0.1e6, rel=0.05) and stayed
    assert abs(slow) == pytest.approx(1.0, abs=0.1)
    assert abs(np.angle(slow)) < 0.2
    _, fast, _ = figures.transfer_point(loop(), 16e6, 3e-12, sources, seed=1)
    assert abs(fast) < 0.2


def transfer(bandwidth, peaking):
    return figures.Transfer(1e-12, np.array([1e6]), np.array([0.0]), bandwidth, peaking, 0)


@pytest.mark.parametrize("values, worst", [(((1.5e6, 0.2), (3.8e6, 0.9)), (3.8e6, 0.9)),
                                           (((3.0e6, 0.9), (0.9e6, 0.2)), (0.9e6, 0.9)),
                                           (((1.2e6, 0.4), (2.6e6, 0.3), (3.1e6, 0.6)), (1.2e6, 0.6))])
def test_worst_transfer_in_either_order(values, worst):
    # 3.8 MHz is 1.9 times 2 MHz and 1.5 MHz only 1.33 times under it; 0.9 MHz is 2.2 times under
    for order in (values, values[::-1]):
        assert figures.worst_transfer([transfer(*pair) for pair in order]) == pytest.approx(worst, rel=1e-12)


@pytest.mark.parametrize("values", [(), ((np.nan, 0.2),), ((0.0, 0.2), (2e6, 0.1)), ((2e6, np.inf),)])
def test_worst_transfer_refuses_garbled_transfers(values):
    with pytest.raises(MeasurementError):
        figures.worst_transfer([transfer(*pair) for pair in values])


def test_transfer_refuses_a_modulation_of_no_amplitude():
    with pytest.raises(MeasurementError):
        figures.jitter_transfer(loop(), 0.0, NOISELESS)


# Transfer records that leave the fine gear

SWEEP = (0.1e6, 0.4e6, 1.0e6, 2.0e6, 4.0e6, 8.0e6, 16e6)


def first_order(frequency, corner=2e6):
    return 1 / (1 + 1j * frequency / corner)


def scripted(left):
    """transfer_point answering a first-order transfer of 2 MHz; a (frequency, seed) in left
    leaves the fine gear and answers four times as much."""
    def point(parameters, frequency, amplitude, sources, seed, cycles):
        out = (frequency, seed) in left
        return frequency, first_order(frequency) * (4 if out else 1), not out
    return point


@pytest.mark.parametrize("seeds", [(1, 2), (2, 1)])
def test_transfer_leaves_out_records_that_left_the_fine_gear(monkeypatch, seeds):
    monkeypatch.setattr(figures, "transfer_point", scripted({(1.0e6, 2), (4.0e6, 1)}))
    found = figures.jitter_transfer(loop(), 3e-12, NOISELESS, frequencies=SWEEP, seeds=seeds)
    monkeypatch.setattr(figures, "transfer_point", scripted(set()))
    clean = figures.jitter_transfer(loop(), 3e-12, NOISELESS, frequencies=SWEEP, seeds=seeds)
    assert found.left_fine == 2 and clean.left_fine == 0
    assert found.complete
    assert np.allclose(found.gain_db, 20 * np.log10(np.abs(first_order(np.array(SWEEP)))), rtol=0, atol=1e-12)
    assert (found.bandwidth, found.peaking) == (clean.bandwidth, clean.peaking)
    assert 1.8e6 < found.bandwidth < 2.2e6


def test_a_point_with_no_fine_gear_record_gives_no_bandwidth(monkeypatch):
    monkeypatch.setattr(figures, "transfer_point", scripted({(2.0e6, 1), (2.0e6, 2)}))
    found = figures.jitter_transfer(loop(), 3e-12, NOISELESS, frequencies=SWEEP)
    assert found.left_fine == 2
    assert not found.complete
    assert np.isnan(found.gain_db[SWEEP.index(2.0e6)]) and np.isnan(found.bandwidth) and np.isnan(found.peaking)
    with pytest.raises(MeasurementError):
        figures.worst_transfer([found])
    with pytest.raises(MeasurementError):
        figures.wander_frequency([found])


def test_lock_drops_add_every_record_and_transfer():
    records = [figures.LockRecord(1, 2, CYCLES), figures.LockRecord(0, 3, CYCLES)]
    transfers = [figures.Transfer(amplitude, np.array([1e6]), np.array([0.0]), 1e6, 0.0, left)
                 for amplitude, left in ((0.3e-12, 0), (3e-12, 4))]
    assert figures.lock_drops(records, transfers) == 10
    assert figures.lock_drops(records[::-1], transfers[::-1]) == 10
    assert figures.lock_drops([], []) == 0


# Records under a REF wander from the worst landing

@pytest.mark.parametrize("landings, worst", [((5.86, 9.18), 9.18), ((4.6, 10.2), 4.6), ((7.0, 10.9, 4.2), 10.9)])
def test_worst_landing_in_either_order(landings, worst):
    # 9.18 lies 1.82 from 11 and 5.86 lies 1.86 from 4
    for order in (landings, landings[::-1]):
        assert figures.worst_landing(order) == worst


@pytest.mark.parametrize("landings", [(), (np.nan, 7.0), (3.9, 7.0), (7.0, 11.0), ((5.0, 6.0),)])
def test_worst_landing_refuses_garbled_landings(landings):
    with pytest.raises(MeasurementError):
        figures.worst_landing(landings)


def peaked(gains, amplitude=3e-12):
    return figures.Transfer(amplitude, np.array([0.1e6, 0.7e6, 1.4e6, 4e6]), np.array(gains), 2e6, max(gains), 0)


def test_wander_sits_at_the_largest_gain_of_the_3_ps_transfer():
    assert figures.wander_frequency([peaked([0.1, 0.6, 0.3, -5.0])]) == 0.7e6
    assert figures.wander_frequency([peaked([-5.0, 0.3, 0.6, 0.1])]) == 1.4e6
    others = [peaked([0.9, 0.1, 0.0, -5.0], 0.3e-12), peaked([0.1, 0.6, 0.3, -5.0]),
              peaked([-1.0, -2.0, 0.8, -5.0], 1e-12)]
    assert figures.wander_frequency(others) == 0.7e6
    assert figures.wander_frequency(others[::-1]) == 0.7e6


@pytest.mark.parametrize("transfers", [[], [peaked([0.1, 0.6, 0.3, -5.0], 1e-12)],
                                       [peaked([0.1, 0.6, 0.3, -5.0])] * 2])
def test_wander_needs_exactly_one_3_ps_transfer(transfers):
    with pytest.raises(MeasurementError):
        figures.wander_frequency(transfers)


@pytest.mark.parametrize("code", [4.6, 10.4])
def test_a_landed_loop_settles_at_its_landing(code):
    run = simulate(figures.landed(loop(), code), np.zeros(figures.SETTLE_CYCLES + 2000))
    assert np.mean(run.words[figures.SETTLE_CYCLES:]) / WORD_UNIT == pytest.approx(code, abs=0.03)


def test_the_wander_is_a_3_ps_sine_over_the_judged_cycles(monkeypatch):
    seen = {}

    def captured(parameters, sources, cycles, seed, reference):
        seen.update(parameters=parameters, reference=reference)
        return figures.LockRecord(0, 0, cycles)

    monkeypatch.setattr(figures, "lock_record", captured)
    figures.wander_record(loop(), NOISELESS, 4.6, 0.625e6, cycles=CYCLES)
    reference = seen["reference"]
    assert reference.size == TOTAL
    assert not np.any(reference[:figures.SETTLE_CYCLES])

    # 0.625 MHz is 160 reference cycles a period, so its peak comes 40 cycles in
    judged = reference[figures.SETTLE_CYCLES:]
    assert judged[40] == pytest.approx(3e-12, rel=1e-9, abs=0)
    assert judged[120] == pytest.approx(-3e-12, rel=1e-9, abs=0)
    assert np.max(np.abs(judged)) == pytest.approx(3e-12, rel=1e-9, abs=0)
    assert seen["parameters"].tank.fixed > loop().tank.fixed


@pytest.mark.parametrize("frequency, amplitude", [(0.0, 3e-12), (np.nan, 3e-12), (0.7e6, 0.0), (0.7e6, -3e-12)])
def test_a_wander_of_no_size_or_frequency_fails(frequency, amplitude):
    with pytest.raises(MeasurementError):
        figures.wander_record(loop(), NOISELESS, 7.5, frequency, amplitude, cycles=CYCLES)


@pytest.mark.parametrize("code", [4.05, 10.95])
def test_a_wander_near_a_loss_limit_drops_lock(code):
    # A 3 ps wander at 0.7 MHz moves the window mean by about 0.07 unit, so a
    # landing 0.05 from a limit crosses it twice a period, and a still REF does not
    still = figures.lock_record(figures.landed(loop(), code), NOISELESS, CYCLES)
    wandering = figures.wander_record(loop(), NOISELESS, code, 0.7e6, cycles=CYCLES)
    assert still == figures.LockRecord(0, 0, CYCLES)
    assert wandering.exits == 0
    assert wandering.drops >= 8
    assert figures.wander_record(loop(), NOISELESS, 7.5, 0.7e6, cycles=CYCLES) == figures.LockRecord(0, 0, CYCLES)


def test_a_wander_faster_than_the_fine_gear_slews_leaves_it():
    # 6 ps at 0.7 MHz needs 0.26 ps a cycle, about twice what the fine gear's step slews
    found = figures.wander_record(loop(), NOISELESS, 7.5, 0.7e6, 6e-12, cycles=CYCLES)
    assert found.exits >= 4
