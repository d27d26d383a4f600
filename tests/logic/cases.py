"""Cases of the logic bench: txpll_top in Verilator around the analog model."""

import dataclasses
from pathlib import Path

import cocotb
import numpy as np

from analog import DIVISION, REFERENCE_PERIOD, best_band, fine_code_for
from driver import (COARSE_CODE, COARSE_PRESET, CONFIRM, CONTROL, FAILED, INTEG_PRESET,
                    LOCKED, MEAN_CODE, RESTART, SEARCH, SEARCH_TIME, START, STATUS, SUMMED_COUNT, TARGET,
                    Bench)
from txpll.tank import TankParameters

ROOT = Path(__file__).resolve().parents[2]
TANK = TankParameters.load(ROOT / "tests/cases/tank_tt.json")
UNIT = float(np.mean(TANK.fine))

# With the fine gear's present gains a loop released a few units off frequency
# rings for 10 to 20 us, so a case waits up to 45 us for lock and reports the
# time it took as a figure
LOCK_TIMEOUT = 45e-6
SEARCH_CYCLES_LIMIT = 420


def shifted(tank, share):
    """The tank with its fixed capacitance moved by a share, as at the ends of the corners."""
    return dataclasses.replace(tank, fixed=tank.fixed * (1 + share))


def shift_for(tank, code, mean):
    """Fixed capacitance to add so that 3.2 GHz needs the given mean fine code in band code."""
    return -(mean - fine_code_for(tank, code, TARGET)) * UNIT


async def run_case(dut, name, body, tank=TANK, **options):
    bench = Bench(dut, name, tank, **options)
    figures = {}
    try:
        await bench.start()
        await body(bench, figures)
        check_coarse_held_in_lock(bench)
        log_states(bench)
    except Exception:
        bench.save(False, figures)
        raise
    result = bench.save(True, figures)
    failed = [check["check"] for check in result["checks"] if not check["passed"]]
    assert not failed, f"{name}: failed checks {failed}"


def log_states(bench):
    steps = []
    for record in bench.records:
        if not steps or steps[-1][1:] != (record.state, record.coarse, record.lock):
            steps.append((round(record.time * 1e6, 3), record.state, record.coarse, record.lock))
    bench.dut._log.info("%s states (us, state, coarse, lock): %s", bench.name, steps)


def check_coarse_held_in_lock(bench):
    moves = 0
    for previous, record in zip(bench.records, bench.records[1:]):
        if previous.lock and record.lock and record.coarse != previous.coarse:
            moves += 1
    bench.check("no coarse move while locked", moves == 0, f"{moves} moves")


def needed_code(bench, coarse):
    return fine_code_for(bench.loop.tank, coarse, TARGET, bench.loop.fixed_shift)


async def cold_start(bench, figures, prefix=""):
    """Reset, enable and wait for lock; check the search and the band it found."""
    await bench.reset()
    await bench.enable()
    locked = await bench.wait_for_lock(LOCK_TIMEOUT)
    lock_time = bench.loop.time - bench.enabled_at
    bench.check(f"{prefix}locks", locked, f"{lock_time * 1e6:.2f} us")
    figures[f"{prefix}lock_time_us"] = round(lock_time * 1e6, 3)

    search_cycles = await bench.read(SEARCH_TIME)
    bench.check(f"{prefix}search within 420 cycles", 0 < search_cycles <= SEARCH_CYCLES_LIMIT,
                f"{search_cycles} cycles")
    figures[f"{prefix}search_cycles"] = search_cycles

    coarse = await bench.read(COARSE_CODE)
    best = best_band(bench.loop.tank, TARGET, bench.loop.fixed_shift)
    needed = needed_code(bench, coarse)
    bench.check(f"{prefix}band within one LSB of the best", abs(coarse - best) <= 1,
                f"coarse {coarse}, best {best}")
    bench.check(f"{prefix}band needs a mean code of 4.5 to 10.5", 4.5 <= needed <= 10.5,
                f"needs {needed:.2f}")
    figures[f"{prefix}coarse"] = coarse
    figures[f"{prefix}needed_code"] = round(needed, 3)
    return locked, coarse, needed


async def hold_lock(bench, duration, prefix=""):
    start = bench.loop.time
    await bench.run_for(duration)
    held = bench.since(start)
    bench.check(f"{prefix}lock held", held and all(record.lock for record in held),
                f"{sum(1 - record.lock for record in held)} cycles unlocked")
    frequency = bench.mean_frequency(start, bench.loop.time)
    bench.check(f"{prefix}locked at 3.2 GHz", abs(frequency / TARGET - 1) < 2e-5,
                f"{frequency / 1e9:.7f} GHz")
    return start


async def check_mean_code(bench, needed, prefix=""):
    mean = await bench.read(MEAN_CODE) / 128
    bench.check(f"{prefix}mean fine code read back", abs(mean - needed) <= 0.25,
                f"register {mean:.3f}, needed {needed:.3f}")
    return mean


def restart_sequence_errors(bench):
    """Restarts whose ckv32 reset was not held from before arm until after the restart."""
    errors = []
    records = bench.records
    edges = [edge for edge, _ in bench.ckv_edges]
    for index in range(1, len(records)):
        if records[index].arm and not records[index - 1].arm:
            if records[index].loop_run:
                errors.append(f"arm rose at {records[index].time * 1e6:.3f} us with the loop running")
            fall = next((record.time for record in records[index:] if not record.arm), None)
            release = next((record.time for record in records[index:] if record.loop_run), None)
            if fall is None or release is None:
                continue
            if release < fall or not any(fall < edge < release for edge in edges):
                errors.append(f"loop released at {release * 1e6:.3f} us before the restart ended")
    return errors


def lsb_units(bench, coarse):
    """Fine units that one coarse LSB is worth at the target in band coarse."""
    return needed_code(bench, coarse) - needed_code(bench, coarse + 1)


def lsb_counts(bench, coarse):
    """Counts of a 256-cycle window that one coarse LSB is worth in band coarse."""
    units = np.zeros(16, dtype=int)
    tank = dataclasses.replace(bench.loop.tank, fixed=bench.loop.tank.fixed + bench.loop.fixed_shift)
    return (tank.frequency(coarse, units) - tank.frequency(coarse + 1, units)) * 256 * REFERENCE_PERIOD


async def cold_start_case(bench, figures):
    _, coarse, needed = await cold_start(bench, figures)
    rate = bench.dut.search.lsb_rate.value.to_unsigned() / 16
    span = bench.dut.search.lsb_span.value.to_signed()
    expected = lsb_counts(bench, coarse)

    # The rate is the drop over a move of span LSBs. Each windowed count is
    # within one count of the phase it sums, so the drop of four 64-cycle
    # counts less one 256-cycle count is within five, and the 4.4 format
    # truncates by up to 1/16 more. A move of one or two LSBs gives the nominal 4.
    if span >= 3:
        reach = 5 / span + 1 / 16
        bench.check("counts per LSB within the quantisation of its counts", abs(rate - expected) <= reach,
                    f"{rate:.3f} counts over a move of {span} LSBs, tank {expected:.3f}, reach {reach:.3f}")
    else:
        bench.check("nominal counts per LSB after a short move", rate == 4,
                    f"{rate:.3f} counts, move of {span} LSBs")
    figures["counts_per_lsb"] = rate
    figures["rate_span_lsbs"] = span
    search = [record for record in bench.records if record.state == SEARCH]
    first_start = next(record for record in bench.records if record.state == START)
    bench.check("DCO starts at coarse code 256", first_start.coarse == 256, f"{first_start.coarse}")
    bench.check("fine bank at code 8 during search", search and all(record.units == 8 for record in search),
                f"units {sorted(set(record.units for record in search))}")
    errors = restart_sequence_errors(bench)
    bench.check("ckv32 reset held around the restart", not errors and any(r.arm for r in bench.records),
                "; ".join(errors))
    await hold_lock(bench, 3e-6)
    await check_mean_code(bench, needed)
    status = await bench.read(STATUS)
    bench.check("status shows lock", status & 1 and (status >> 4) & 15 == LOCKED, f"status {status:#x}")


# Cold start at the typical tank and at the corners' ends

@cocotb.test()
async def cold_start_tt(dut):
    await run_case(dut, "cold_start_tt", cold_start_case)


@cocotb.test()
async def cold_start_fixed_high(dut):
    await run_case(dut, "cold_start_fixed_high", cold_start_case, tank=shifted(TANK, 0.05))


@cocotb.test()
async def cold_start_fixed_low(dut):
    await run_case(dut, "cold_start_fixed_low", cold_start_case, tank=shifted(TANK, -0.05))


# Target outside the bank, on either side

@cocotb.test()
async def calibration_fails(dut):
    async def body(bench, figures):
        for side, share in (("slow", 0.4), ("fast", -0.5)):
            bench.loop.tank = shifted(TANK, share)
            bench.loop._frequencies.clear()
            await bench.reset()
            await bench.enable()
            failed = await bench.run_for(10e-6, until=lambda record: record.state == FAILED)
            status = await bench.read(STATUS)
            bench.check(f"{side}: calibration failure reported", failed and status & 2,
                        f"status {status:#x}")
            stop = bench.loop.time
            await bench.run_for(3e-6)
            after = bench.since(stop)
            bench.check(f"{side}: sequencer stops",
                        all(r.state == FAILED and not r.arm and not r.loop_run and not r.lock
                            and r.coarse == after[0].coarse for r in after),
                        f"coarse {after[0].coarse}")
            bench.check(f"{side}: never locked", not any(record.lock for record in bench.records))
            await bench.write(CONTROL, 0)
    await run_case(dut, "calibration_fails", body)


async def preset_lock(bench, figures, timeout=LOCK_TIMEOUT):
    """Lock from the registers' presets at the best band, skipping the search."""
    await bench.reset()
    band = best_band(bench.loop.tank, TARGET, bench.loop.fixed_shift)
    needed = needed_code(bench, band)
    await bench.write(COARSE_PRESET, band)
    await bench.write(INTEG_PRESET, round(needed * 128))
    await bench.enable(3)
    locked = await bench.wait_for_lock(timeout)
    bench.check("locks from presets", locked, f"{(bench.loop.time - bench.enabled_at) * 1e6:.2f} us")
    return band, needed


# Equal clock frequencies with the REF-to-ckv32 phase swept through zero

@cocotb.test()
async def equal_clocks_aperture(dut):
    async def body(bench, figures):
        low, high, sweep = -40e-12, 40e-12, 16e-6
        bench.loop.pd_offset = low
        band, needed = await preset_lock(bench, figures)
        await bench.run_for(1e-6)
        start = bench.loop.time

        reads = []
        while bench.loop.time < start + sweep:
            share = (bench.loop.time - start) / sweep
            bench.loop.pd_offset = low + (high - low) * share
            await bench.run_for(20 * REFERENCE_PERIOD)
            if len(reads) < (bench.loop.time - start) / 1e-6:
                reads.append(await bench.read(MEAN_CODE) / 128)
        swept = bench.since(start)
        bench.check("lock held through the sweep", all(record.lock for record in swept),
                    f"{sum(1 - record.lock for record in swept)} cycles unlocked")

        # ckv32 edges against the nearest REF edge
        references = np.array([record.time - bench.loop.output_delay for record in swept])
        before = after = same = 0
        for edge, _ in bench.ckv_edges:
            if start < edge < start + sweep:
                nearest = references[np.argmin(np.abs(references - edge))]
                gap = round((edge - nearest) * 1e12)
                before += gap < 0
                after += gap > 0
                same += gap == 0
        bench.check("ckv32 edges on both sides of REF", before > 100 and after > 100,
                    f"{before} before, {same} together, {after} after")
        figures["edges_before_after_together"] = [before, after, same]
        worst = max(abs(value - needed) for value in reads)
        bench.check("mean code reads consistent", worst <= 0.25, f"worst {worst:.3f} units off")
        frequency = bench.mean_frequency(start, bench.loop.time)
        bench.check("DCO at 32 times REF", abs(frequency / TARGET - 1) < 2e-5, f"{frequency / 1e9:.7f} GHz")
    await run_case(dut, "equal_clocks_aperture", body)


# A reference that stops: holdover, lock cleared, relock without a search

@cocotb.test()
async def stopped_reference(dut):
    async def body(bench, figures):
        band, needed = await preset_lock(bench, figures)
        await bench.run_for(2e-6)
        before = bench.mean_frequency(bench.loop.time - 1e-6, bench.loop.time)
        stop = bench.loop.time
        bench.loop.stop_reference()
        await bench.run_for(3e-6)
        cleared = next((moment for moment, lock in bench.lock_at_ckv if moment > stop and not lock), None)
        delay = (cleared - stop) if cleared is not None else None
        bench.check("lock clears within 20 cycles", delay is not None and delay <= 20 * REFERENCE_PERIOD,
                    f"{delay * 1e9:.0f} ns" if delay is not None else "never")
        held = bench.mean_frequency(stop + 0.5e-6, bench.loop.time)
        error_units = (held - before) / (bench.loop.tank.frequency(band, np.zeros(16, dtype=int))
                                         - bench.loop.tank.frequency(band, np.ones(16, dtype=int))) * 16
        bench.check("holdover keeps the frequency", abs(error_units) <= 0.25,
                    f"{(held - before) / 1e3:.1f} kHz, {error_units:.3f} units")
        figures["holdover_error_khz"] = round((held - before) / 1e3, 2)

        resume = bench.loop.time + 3.7e-9
        bench.loop.start_reference(resume)
        await bench.run_for(5e-9)
        locked = await bench.wait_for_lock(LOCK_TIMEOUT)
        after = bench.since(resume)
        bench.check("relocks after REF returns", locked, f"{(bench.loop.time - resume) * 1e6:.2f} us")
        bench.check("relock without a band search",
                    not any(record.state in (START, SEARCH) for record in after)
                    and all(record.coarse == band for record in after),
                    f"states {sorted(set(record.state for record in after))}")
        figures["relock_us"] = round((bench.loop.time - resume) * 1e6, 3)
    await run_case(dut, "stopped_reference", body)


# REF stopped for a microsecond during band search and confirmation. A search
# starts again once REF is back, confirmation starts again in its own band with
# its moves kept, and the loop locks in the band nearest 7.5 with no
# calibration failure.

GAP = 1e-6
RETURN_LIMIT = 10e-6
FIRST_READ, LAST_READ = 6, 7


def search_read(bench, decision, position):
    def reached(record):
        search = bench.dut.search
        return (record.state == SEARCH and search.decision.value.to_unsigned() == decision
                and search.position.value.to_unsigned() >= position)
    return reached


async def reference_gap(bench, figures, prefix=""):
    """Stop REF for GAP, restart it and wait for lock; check the band and the status."""
    stop = bench.loop.time
    moves_before = bench.dut.control.moves.value.to_unsigned()
    coarse_before = bench.records[-1].coarse
    bench.loop.stop_reference()
    await bench.run_for(GAP)
    resume = bench.loop.time + 3.7e-9
    bench.loop.start_reference(resume)
    await bench.run_for(5e-9)
    locked = await bench.wait_for_lock(resume + RETURN_LIMIT - bench.loop.time)
    back = bench.loop.time - resume
    searches = bench.searches_since(stop)
    status = await bench.read(STATUS)
    coarse = await bench.read(COARSE_CODE)
    best = best_band(bench.loop.tank, TARGET, bench.loop.fixed_shift)
    needed = needed_code(bench, coarse)
    failed = [record for record in bench.since(stop) if record.state == FAILED]

    figures[f"{prefix}searches"] = searches
    figures[f"{prefix}out_of_lock_us"] = round(back * 1e6, 3)
    figures[f"{prefix}coarse"] = [coarse_before, coarse, best]
    bench.dut._log.info("%s: %s%d band searches, lock %.3f us after REF returned", bench.name, prefix,
                        searches, back * 1e6)
    bench.check(f"{prefix}locks within 10 us of REF's return", locked, f"{back * 1e6:.2f} us")
    bench.check(f"{prefix}band nearest 7.5", coarse == best, f"coarse {coarse}, best {best}, needs {needed:.2f}")
    bench.check(f"{prefix}no calibration failure", not status & 2 and not failed,
                f"status {status:#x}, {len(failed)} cycles failed")
    return stop, resume, searches, moves_before, coarse_before, status


async def search_gap_case(bench, figures, decision, position):
    await bench.reset()
    await bench.enable()
    reached = await bench.run_for(LOCK_TIMEOUT, until=search_read(bench, decision, position))
    bench.check("REF stops inside the read", reached, f"decision {decision}, position {position}")
    stop, resume, searches, _, _, _ = await reference_gap(bench, figures)
    after = bench.since(resume)
    left = next((index for index, record in enumerate(after) if record.state != SEARCH), len(after))
    again = next((record for record in after[left:] if record.state == SEARCH), None)
    bench.check("search starts again once REF returns", searches == 1 and again is not None
                and after[left].state == START and again.time - resume < 0.5e-6,
                f"{searches} searches, again {(again.time - resume) * 1e6:.3f} us after the return"
                if again is not None else f"{searches} searches")
    await hold_lock(bench, 2e-6)


@cocotb.test()
async def reference_gap_first_read(dut):
    async def body(bench, figures):
        await search_gap_case(bench, figures, FIRST_READ, 32)
    await run_case(dut, "reference_gap_first_read", body)


@cocotb.test()
async def reference_gap_last_read(dut):
    async def body(bench, figures):
        await search_gap_case(bench, figures, LAST_READ, 128)
    await run_case(dut, "reference_gap_last_read", body)


# The landing at 4.6 needs one band move. REF stops before the move, and again
# in a second run after it.

@cocotb.test()
async def reference_gap_confirmation(dut):
    async def body(bench, figures):
        for label, moves in (("before the move", 0), ("after the move", 1)):
            prefix = f"{label}: "
            bench.loop.fixed_shift = shift_for(TANK, 195, 6.35)
            await bench.reset()
            await bench.enable()
            await bench.run_for(10e-6, until=lambda record: record.state == CONFIRM)
            landed = bench.records[-1].coarse
            bench.loop.fixed_shift = shift_for(TANK, landed, 4.6)
            band = landed - moves
            reached = await bench.run_for(10e-6, until=lambda record: record.state == CONFIRM
                                          and record.coarse == band)
            await bench.run_for(0.3e-6)
            confirming = bench.records[-1].state == CONFIRM and bench.records[-1].coarse == band
            bench.check(f"{prefix}REF stops in confirmation", reached and confirming,
                        f"state {bench.records[-1].state}, coarse {bench.records[-1].coarse}")
            stop, resume, searches, moves_before, _, status = await reference_gap(bench, figures, prefix)
            after = bench.since(resume)
            index = next((index for index, record in enumerate(after) if record.state != CONFIRM), len(after))
            first = after[index] if index < len(after) else None
            again = next((record for record in after[index:] if record.state == CONFIRM), None)
            bench.check(f"{prefix}confirmation starts again in its band",
                        searches == 0 and first is not None and first.state == RESTART and first.coarse == band
                        and again is not None and again.coarse == band,
                        f"{searches} searches, first {first}, then {again}")
            bench.check(f"{prefix}moves kept", moves_before == moves and (status >> 8) & 3 == 1,
                        f"moves {moves_before} at the stop, {(status >> 8) & 3} at lock")
            await bench.write(CONTROL, 0)
        parts = ("before the move: ", "after the move: ")
        figures["searches"] = sum(figures.get(f"{part}searches", 0) for part in parts)
        figures["out_of_lock_us"] = max(figures.get(f"{part}out_of_lock_us", 0.0) for part in parts)
    await run_case(dut, "reference_gap_confirmation", body)


# Gaps of 0.12 and 1 us at moments through start-up, from the DCO's start
# through search, restart, confirmation and acquisition. The shorter one ends
# a few cycles after the watchdog has seen it.

@cocotb.test()
async def reference_gaps_through_start_up(dut):
    async def body(bench, figures):
        slowest = 0.0
        for duration in (0.12e-6, 1e-6):
            for moment in (0.3e-6 + 0.7e-6 * step for step in range(11)):
                await bench.reset()
                await bench.enable()
                await bench.run_for(moment)
                state = bench.records[-1].state
                stop = bench.loop.time
                bench.loop.stop_reference()
                await bench.run_for(duration)
                resume = bench.loop.time + 3.7e-9
                bench.loop.start_reference(resume)
                await bench.run_for(5e-9)
                locked = await bench.wait_for_lock(resume + RETURN_LIMIT - bench.loop.time)
                back = bench.loop.time - resume
                status = await bench.read(STATUS)
                coarse = await bench.read(COARSE_CODE)
                best = best_band(bench.loop.tank, TARGET, bench.loop.fixed_shift)
                failed = any(record.state == FAILED for record in bench.since(stop))
                bench.check(f"gap of {duration * 1e6:.2f} us at {moment * 1e6:.1f} us in state {state}",
                            locked and coarse == best and not failed and not status & 2,
                            f"lock {back * 1e6:.2f} us after the return, coarse {coarse}, best {best}, "
                            f"status {status:#x}")
                slowest = max(slowest, back)
                await bench.write(CONTROL, 0)
        figures["slowest_lock_us"] = round(slowest * 1e6, 3)
    await run_case(dut, "reference_gaps_through_start_up", body)


# Gaps of 30 ns, too short for the watchdog, with REF back 5.1 ns later in its
# phase, and REF phase jumps of 3 ns, at the same moments. The count that
# spans either one jumps against the count before it.

@cocotb.test()
async def reference_short_gaps_and_jumps(dut):
    async def body(bench, figures):
        slowest = 0.0
        for label in ("gap of 30 ns", "jump of 3 ns"):
            for moment in (0.3e-6 + 0.7e-6 * step for step in range(11)):
                await bench.reset()
                await bench.enable()
                await bench.run_for(moment)
                state = bench.records[-1].state
                stop = bench.loop.time
                if label.startswith("gap"):
                    bench.loop.stop_reference()
                    await bench.run_for(30e-9)
                    resume = bench.loop.time + 5.1e-9
                    bench.loop.start_reference(resume)
                else:
                    resume = bench.loop.next_ref_rise + 3e-9
                    bench.loop.step_reference(3e-9)
                await bench.run_for(5e-9)
                locked = await bench.wait_for_lock(resume + RETURN_LIMIT - bench.loop.time)
                back = bench.loop.time - resume
                status = await bench.read(STATUS)
                coarse = await bench.read(COARSE_CODE)
                best = best_band(bench.loop.tank, TARGET, bench.loop.fixed_shift)
                failed = any(record.state == FAILED for record in bench.since(stop))
                bench.check(f"{label} at {moment * 1e6:.1f} us in state {state}",
                            locked and coarse == best and not failed and not status & 2,
                            f"lock {back * 1e6:.2f} us after REF's return, coarse {coarse}, best {best}, "
                            f"status {status:#x}")
                slowest = max(slowest, back)
                await bench.write(CONTROL, 0)
        figures["slowest_lock_us"] = round(slowest * 1e6, 3)
    await run_case(dut, "reference_short_gaps_and_jumps", body)


# A divider that stops: seen in the ref_clk domain, back to band search

@cocotb.test()
async def stopped_divider(dut):
    async def body(bench, figures):
        await preset_lock(bench, figures)
        await bench.write(CONTROL, 1)
        await bench.run_for(1e-6)
        stop = bench.loop.time
        bench.loop.divider_stopped = True
        await bench.run_for(2e-6)
        stopped = bench.since(stop)
        cleared = next((record.time for record in stopped if not record.lock), None)
        delay = (cleared - stop) if cleared is not None else None
        bench.check("lock clears within 30 cycles", delay is not None and delay <= 30 * REFERENCE_PERIOD,
                    f"{delay * 1e9:.0f} ns" if delay is not None else "never")
        bench.check("sequencer returns to start-up", any(record.state == START for record in stopped))
        status = await bench.read(STATUS)
        bench.check("status shows the dead clock", status & 4, f"status {status:#x}")

        resume = bench.loop.time
        bench.loop.divider_stopped = False
        locked = await bench.wait_for_lock(LOCK_TIMEOUT)
        after = bench.since(resume)
        bench.check("relocks after a new search", locked and any(record.state == SEARCH for record in after),
                    f"{(bench.loop.time - resume) * 1e6:.2f} us")
    await run_case(dut, "stopped_divider", body)


# Per-cycle counts alternating 31 and 33

@cocotb.test()
async def counts_31_33(dut):
    async def body(bench, figures):
        bench.loop.word_jitter = True
        _, _, needed = await cold_start(bench, figures)
        await hold_lock(bench, 3e-6)
        words = bench.words[-100:]
        counts = {32 + ((b - a + 16) % 32 - 16) for a, b in zip(words, words[1:])}
        bench.check("counts alternate 31 and 33", counts == {31, 33}, f"counts {sorted(counts)}")
        summed = await bench.read(SUMMED_COUNT)
        bench.check("summed count 2048", summed == 2048, f"{summed}")
    await run_case(dut, "counts_31_33", body)


# Searches at band edges, and band confirmation after a drift

@cocotb.test()
async def band_edges(dut):
    async def body(bench, figures):
        for label, code, mean in (("MSB decision", 256, 7.5), ("between bands", 300, 9.7),
                                  ("bottom of range", 2, 7.5), ("top of range", 509, 7.5)):
            bench.loop.fixed_shift = shift_for(TANK, code, mean)
            await cold_start(bench, figures, prefix=f"{label}: ")
            await bench.write(CONTROL, 0)

        # A drift between search and loop puts the mean outside 4.5 to 10.5
        for label, drift, moves_expected in (("one move", 6.5, 1), ("two moves", 10.5, 2)):
            bench.loop.fixed_shift = shift_for(TANK, 195, 6.35)
            await bench.reset()
            await bench.enable()
            await bench.run_for(10e-6, until=lambda record: record.state == CONFIRM)
            landed = bench.records[-1].coarse
            bench.loop.fixed_shift -= drift * UNIT
            locked = await bench.wait_for_lock(LOCK_TIMEOUT)
            status = await bench.read(STATUS)
            coarse = await bench.read(COARSE_CODE)
            needed = needed_code(bench, coarse)
            bench.check(f"{label}: locks after confirmation", locked)
            bench.check(f"{label}: {moves_expected} band moves", (status >> 8) & 3 == moves_expected,
                        f"moves {(status >> 8) & 3}, coarse {landed} to {coarse}")
            bench.check(f"{label}: band needs 4.5 to 10.5", 4.5 <= needed <= 10.5, f"needs {needed:.2f}")
            await bench.write(CONTROL, 0)
    await run_case(dut, "band_edges", body)


# Landings near the edges of 4.5 to 10.5. Each is more than half an LSB from
# 7.5, so confirmation moves one band towards it and keeps the new band.

@cocotb.test()
async def confirmation_landings(dut):
    async def body(bench, figures):
        for mean, step in ((4.6, -1), (10.4, 1)):
            label = f"landing at {mean}"
            bench.loop.fixed_shift = shift_for(TANK, 195, 6.35)
            await bench.reset()
            await bench.enable()
            await bench.run_for(10e-6, until=lambda record: record.state == CONFIRM)
            landed = bench.records[-1].coarse
            bench.loop.fixed_shift = shift_for(TANK, landed, mean)
            confirming = bench.loop.time
            locked = await bench.wait_for_lock(LOCK_TIMEOUT)
            lock_time = bench.loop.time - confirming
            status = await bench.read(STATUS)
            coarse = await bench.read(COARSE_CODE)
            needed = needed_code(bench, coarse)
            half = lsb_units(bench, coarse) / 2
            bench.check(f"{label}: locks", locked, f"{lock_time * 1e6:.2f} us after confirmation began")
            bench.check(f"{label}: one band move", (status >> 8) & 3 == 1 and coarse == landed + step,
                        f"moves {(status >> 8) & 3}, coarse {landed} to {coarse}")
            bench.check(f"{label}: band within half an LSB of 7.5", abs(needed - 7.5) <= half,
                        f"needs {needed:.2f}, half an LSB {half:.2f}")
            figures[f"{mean}: coarse"] = [landed, coarse]
            figures[f"{mean}: needed_code"] = round(needed, 3)
            figures[f"{mean}: lock_us"] = round(lock_time * 1e6, 3)
            await bench.write(CONTROL, 0)
    await run_case(dut, "confirmation_landings", body)


# REF phase and frequency steps in lock. The fine gear may fall back to the
# middle gear and keep lock. A fall-back on to the acquisition gear clears
# lock, and the loop then reacquires in the band it has without a search, as
# it does after a jump of a nanosecond, which slips the summed count by three.

STEP_RUN = 20e-6


def acquisition_lock_errors(records):
    """Records locked with the filter in acquisition, less the one that the lock flag's register may lag."""
    errors = []
    for index, record in enumerate(records):
        if record.acquiring and record.lock:
            lagging = index > 0 and not records[index - 1].acquiring and (
                index + 1 == len(records) or not records[index + 1].lock)
            if not lagging:
                errors.append(f"{record.time * 1e6:.3f} us")
    return errors


async def reference_step_case(bench, figures, delay=0.0, ppm=0.0, expect="held"):
    """expect: held (lock kept), fallback (lock lost at the fall-back to acquisition) or lost."""
    _, coarse, _ = await cold_start(bench, figures)
    await bench.run_for(2e-6)
    step = bench.loop.time
    period = REFERENCE_PERIOD / (1 + ppm * 1e-6)
    bench.loop.step_reference(delay, period)
    await bench.run_for(STEP_RUN)
    after = bench.since(step)

    searches = bench.searches_since(step)
    status = await bench.read(STATUS)
    figures["searches"] = searches
    bench.dut._log.info("%s: %d band searches after the step", bench.name, searches)
    bench.check("no band search after the step", searches == 0 and (status >> 10) & 7 == 1,
                f"{searches} searches, {(status >> 10) & 7} since enable")
    bench.check("band held", all(record.coarse == coarse for record in after),
                f"coarse {sorted(set(record.coarse for record in after))}")

    unlocked = sum(1 - record.lock for record in after)
    exits = sum(1 for before, now in zip(after, after[1:]) if before.fine and not now.fine)
    fallbacks = sum(1 for before, now in zip(after, after[1:])
                    if before.loop_run and now.loop_run and not before.acquiring and now.acquiring)
    back = next((record.time for record in reversed(after) if not (record.fine and record.lock)), step)
    figures["unlocked_cycles"] = unlocked
    figures["out_of_lock_us"] = round(unlocked * REFERENCE_PERIOD * 1e6, 3)
    figures["fine_gear_exits"] = exits
    figures["acquisition_fallbacks"] = fallbacks
    figures["settled_us"] = round((back - step) * 1e6, 3)
    bench.dut._log.info("%s: %.3f us out of lock, %d fall-backs to acquisition", bench.name,
                        figures["out_of_lock_us"], fallbacks)

    errors = acquisition_lock_errors(after)
    bench.check("lock low while the filter acquires", not errors, "; ".join(errors[:5]))
    if expect == "held":
        bench.check("lock held through the step", unlocked == 0 and fallbacks == 0,
                    f"{unlocked} cycles unlocked, {fallbacks} fall-backs to acquisition")
    elif expect == "fallback":
        first = next((index for index, record in enumerate(after) if record.acquiring), None)
        bench.check("filter falls back to acquisition", first is not None and fallbacks > 0,
                    f"{fallbacks} fall-backs")
        if first is not None:
            relock = next((index for index in range(first + 1, len(after))
                           if after[index].lock and after[index].state == LOCKED), None)
            gap = after[first + 1:relock]
            bench.check("lock low from the fall-back until the relock",
                        relock is not None and not after[min(first + 1, len(after) - 1)].lock
                        and not any(record.lock for record in gap),
                        f"fall-back at {(after[first].time - step) * 1e6:.3f} us, relock at "
                        + (f"{(after[relock].time - step) * 1e6:.3f} us" if relock is not None else "never"))
            restarts = [record for record in gap if record.state == RESTART]
            bench.check("relock in the band held", restarts and all(record.coarse == coarse for record in gap)
                        and not any(record.state in (START, SEARCH) for record in gap),
                        f"{len(restarts)} cycles in restart, states {sorted(set(r.state for r in gap))}")
            if relock is not None:
                figures["fallback_us"] = round((after[first].time - step) * 1e6, 3)
                figures["relock_us"] = round((after[relock].time - step) * 1e6, 3)
    else:
        restarts = [record for record in after if record.state == RESTART]
        bench.check("lock lost and the loop restarted in its band",
                    unlocked > 0 and restarts and all(record.coarse == coarse for record in restarts),
                    f"{unlocked} cycles unlocked, {len(restarts)} cycles in restart")
    tail = bench.since(bench.loop.time - 2e-6)
    bench.check("ends in lock in the fine gear", all(record.lock and record.fine and record.state == LOCKED
                                                     for record in tail),
                f"{unlocked} cycles unlocked, {exits} fine-gear exits, back at {figures['settled_us']} us")
    frequency = bench.mean_frequency(bench.loop.time - 2e-6, bench.loop.time)
    target = DIVISION / period
    bench.check("locked to the new REF", abs(frequency / target - 1) < 2e-6,
                f"{(frequency / target - 1) * 1e6:.3f} ppm")


@cocotb.test()
async def reference_phase_step_5ps(dut):
    async def body(bench, figures):
        await reference_step_case(bench, figures, delay=5e-12)
    await run_case(dut, "reference_phase_step_5ps", body)


@cocotb.test()
async def reference_phase_step_20ps(dut):
    async def body(bench, figures):
        await reference_step_case(bench, figures, delay=20e-12)
    await run_case(dut, "reference_phase_step_20ps", body)


@cocotb.test()
async def reference_phase_step_60ps(dut):
    async def body(bench, figures):
        await reference_step_case(bench, figures, delay=60e-12, expect="fallback")
    await run_case(dut, "reference_phase_step_60ps", body)


@cocotb.test()
async def reference_phase_step_100ps(dut):
    async def body(bench, figures):
        await reference_step_case(bench, figures, delay=100e-12, expect="fallback")
    await run_case(dut, "reference_phase_step_100ps", body)


@cocotb.test()
async def reference_phase_jump_1ns(dut):
    async def body(bench, figures):
        await reference_step_case(bench, figures, delay=1e-9, expect="lost")
    await run_case(dut, "reference_phase_jump_1ns", body)


@cocotb.test()
async def reference_frequency_step_20ppm(dut):
    async def body(bench, figures):
        await reference_step_case(bench, figures, ppm=20.0)
    await run_case(dut, "reference_frequency_step_20ppm", body)


# A frequency ramp past the fine range

@cocotb.test()
async def frequency_ramp(dut):
    async def body(bench, figures):
        _, coarse, _ = await cold_start(bench, figures)
        await bench.run_for(1e-6)
        start = bench.loop.time
        base = bench.loop.fixed_shift
        rate = 0.5 * UNIT / 1e-6
        ramp = 8e-6
        bench.drift = lambda moment: base + rate * min(max(moment - start, 0.0), ramp)
        lost = await bench.run_for(ramp + 1e-6, until=lambda record: not record.lock)
        lost_at = bench.loop.time
        needed = needed_code(bench, coarse)
        bench.check("lock lost on the ramp", lost, f"needed code {needed:.2f} at the loss")
        bench.check("lost before the code leaves 3.5 to 11.5", 3.5 <= needed <= 11.5, f"{needed:.2f}")
        figures["code_at_loss"] = round(needed, 3)
        locked = await bench.wait_for_lock(ramp + LOCK_TIMEOUT)
        bench.check("relocks", locked, f"{(bench.loop.time - lost_at) * 1e6:.2f} us after the loss")
        await bench.run_for(max(start + ramp - bench.loop.time, 0.0) + 1e-6)
        new = await bench.read(COARSE_CODE)
        bench.check("new band", new != coarse, f"coarse {coarse} to {new}")

        # The band held is tried first, and its mean below 4 then calls one search
        after = bench.since(lost_at)
        first = next((record for record in after if record.state != LOCKED), None)
        bench.check("reacquires in its band first", first is not None and first.state == RESTART
                    and first.coarse == coarse, f"{first}")
        searches = bench.searches_since(lost_at)
        figures["searches"] = searches
        bench.check("one new search", searches == 1, f"{searches} searches")
    await run_case(dut, "frequency_ramp", body)


# Reset while the search runs and while locked

@cocotb.test()
async def reset_mid_run(dut):
    async def body(bench, figures):
        await bench.reset()
        await bench.enable()
        for label, moment in (("during search", lambda r: r.state == SEARCH and bench.loop.time > 2e-6),
                              ("while locked", lambda r: r.state == LOCKED)):
            await bench.run_for(LOCK_TIMEOUT, until=moment)
            await bench.run_for(3.3e-9)
            dut.rst_n.value = 0
            await bench.run_for(40e-9)
            outputs = {name: int(getattr(dut, name).value)
                       for name in ("bias_en", "dco_en", "arm", "lock", "coarse", "f_sel", "bus_rdata")}
            expected = {"bias_en": 0, "dco_en": 0, "arm": 0, "lock": 0, "coarse": 256,
                        "f_sel": 0x00FF, "bus_rdata": 0}
            bench.check(f"{label}: outputs at reset values", outputs == expected, f"{outputs}")
            dut.rst_n.value = 1
            await bench.run_for(3 * REFERENCE_PERIOD)
            control = await bench.read(CONTROL)
            bench.check(f"{label}: enable cleared", control == 0, f"control {control}")
            await bench.enable()
            locked = await bench.wait_for_lock(LOCK_TIMEOUT)
            bench.check(f"{label}: locks again", locked)
    await run_case(dut, "reset_mid_run", body)


# Register access and the preset mode

@cocotb.test()
async def register_access(dut):
    async def body(bench, figures):
        await bench.reset()
        await bench.run_for(20 * REFERENCE_PERIOD)
        expected = {CONTROL: 0, COARSE_PRESET: 256, INTEG_PRESET: 960, STATUS: 0x4,
                    COARSE_CODE: 256, MEAN_CODE: 960, SUMMED_COUNT: 0, SEARCH_TIME: 0}
        values = {address: await bench.read(address) for address in expected}
        bench.check("reset values", values == expected, f"{values}")

        for address, written, read in ((COARSE_PRESET, 0x1A5, 0x1A5), (COARSE_PRESET, 0xFFFF, 0x1FF),
                                       (INTEG_PRESET, 0x2AA, 0x2AA), (INTEG_PRESET, 0xFFFF, 0x7FF),
                                       (CONTROL, 0xFFFC, 0)):
            await bench.write(address, written)
            value = await bench.read(address)
            bench.check(f"write {written:#x} to {address} reads {read:#x}", value == read, f"{value:#x}")

        status_registers = (STATUS, COARSE_CODE, MEAN_CODE, SUMMED_COUNT, SEARCH_TIME)
        for address in status_registers:
            await bench.write(address, 0x5A5A)
        values = [await bench.read(address) for address in status_registers]
        bench.check("status registers ignore writes", 0x5A5A not in values, f"{values}")

        band, needed = await preset_lock(bench, figures)
        bench.check("preset mode skips the search", not any(record.state == SEARCH for record in bench.records))
        coarse = await bench.read(COARSE_CODE)
        bench.check("preset mode uses the coarse preset", coarse == band, f"{coarse}")
        await bench.run_for(1e-6)
        await check_mean_code(bench, needed)
    await run_case(dut, "register_access", body)





