"""cocotb driver that closes the loop between txpll_top and the analog model."""

import json
import os
from collections import deque
from dataclasses import dataclass
from pathlib import Path

from cocotb.triggers import Timer
from cocotb.utils import get_sim_time

from analog import FINE_UNITS, REFERENCE_PERIOD, AnalogLoop, bits
from txpll.registers import (COARSE_CODE, COARSE_PRESET, CONTROL, INTEG_PRESET, MEAN_CODE,  # noqa: F401
                             SEARCH_TIME, STATUS, SUMMED_COUNT)

# Sequencer states as the STATUS register shows them
IDLE, BIAS, START, SEARCH, FAILED, RESTART, CONFIRM, ACQUIRE, LOCKED = range(9)

TARGET = 3.2e9


@dataclass
class Record:
    """What the logic drives, read just after a REF edge."""

    time: float
    lock: int
    coarse: int
    state: int
    arm: int
    loop_run: int
    phase: float
    units: int
    fine: int
    acquiring: int


@dataclass
class BusOperation:
    address: int
    value: int
    write: bool
    done: bool = False
    result: int = 0


class Bench:
    def __init__(self, dut, name, tank, **options):
        self.dut = dut
        self.name = name
        self.loop = AnalogLoop(tank, **options)
        self.records = []
        self.ckv_edges = []
        self.checks = []
        self.bus_queue = deque()
        self.bus_active = None
        self.words = []
        self.lock_at_ckv = []
        self.pending_early = 0
        self.reference_phase = 0.0
        self.enabled_at = None
        self.drift = None
        self.origin = 0

    # Pins

    async def start(self):
        dut = self.dut
        dut.ref_clk.value = 0
        dut.ckv32.value = 0
        dut.rst_n.value = 0
        dut.early.value = 0
        dut.snap.value = 0
        dut.bus_addr.value = 0
        dut.bus_write.value = 0
        dut.bus_wdata.value = 0
        self.origin = round(get_sim_time("ps"))
        await Timer(1, "ps")
        self.loop.advance(1e-12)

    async def _wait_until(self, moment):
        target = self.origin + round(moment * 1e12)
        now = round(get_sim_time("ps"))
        if target > now:
            await Timer(target - now, "ps")

    async def run_for(self, duration, until=None):
        """Run the loop for duration seconds, or until until(record) holds."""
        end = self.loop.time + duration
        while True:
            moment = self.loop.next_event()[0]
            if moment > end:
                await self._wait_until(end)
                self.loop.advance(end)
                return False
            await self._wait_until(moment)
            moment, kind, value = self.loop.take()
            self._pin_event(kind, value, moment)
            if until is not None and kind == "outputs" and until(self.records[-1]):
                return True

    def _pin_event(self, kind, value, moment):
        dut = self.dut
        if kind == "ref_rise":
            dut.ref_clk.value = 1
            self.reference_phase = self.loop.phase
            if self.drift is not None:
                self.loop.fixed_shift = self.drift(moment)
        elif kind == "ref_fall":
            dut.ref_clk.value = 0
            self._bus_step()
        elif kind == "outputs":
            self._read_outputs(moment)
        elif kind == "word":
            dut.snap.value = value
            self.words.append(value)
        elif kind == "ckv_rise":
            # The retime flops take the word that the logic set on the edge before
            f_sel = dut.f_sel.value.to_unsigned()
            self.loop.schedule(moment + self.loop.retime_delay, "bank", bits(f_sel, FINE_UNITS))
            dut.ckv32.value = 1
            self.pending_early = self.loop.early(moment)
            self.ckv_edges.append((moment, self.loop.phase))
            self.lock_at_ckv.append((moment, int(dut.lock.value)))
        elif kind == "ckv_fall":
            dut.ckv32.value = 0
            dut.early.value = self.pending_early

    def _read_outputs(self, moment):
        dut = self.dut
        arm = int(dut.arm.value)
        coarse = dut.coarse.value.to_unsigned()
        self.loop.set_dco(int(dut.dco_en.value) and int(dut.bias_en.value))
        self.loop.set_arm(arm)
        self.loop.set_coarse(coarse)
        self.records.append(Record(
            time=moment, lock=int(dut.lock.value), coarse=coarse,
            state=dut.control.state.value.to_unsigned(), arm=arm,
            loop_run=int(dut.loop_run.value), phase=self.reference_phase,
            units=int(sum(self.loop.units)), fine=int(dut.fine_gear.value),
            acquiring=int(dut.acquiring.value)))

    # Register bus

    def _bus_step(self):
        dut = self.dut
        if self.bus_active is not None:
            if not self.bus_active.write:
                self.bus_active.result = dut.bus_rdata.value.to_unsigned()
            self.bus_active.done = True
            self.bus_active = None
            dut.bus_write.value = 0
        if self.bus_queue:
            operation = self.bus_queue.popleft()
            dut.bus_addr.value = operation.address
            dut.bus_wdata.value = operation.value
            dut.bus_write.value = int(operation.write)
            self.bus_active = operation

    async def _bus(self, operation):
        self.bus_queue.append(operation)
        for _ in range(10):
            await self.run_for(REFERENCE_PERIOD)
            if operation.done:
                return operation.result
        raise RuntimeError(f"bus operation at address {operation.address} never completed")

    async def write(self, address, value):
        await self._bus(BusOperation(address, value, True))

    async def read(self, address):
        return await self._bus(BusOperation(address, 0, False))

    async def reset(self, cycles=4):
        self.dut.rst_n.value = 0
        await self.run_for(cycles * REFERENCE_PERIOD)
        self.dut.rst_n.value = 1
        await self.run_for(2 * REFERENCE_PERIOD)

    async def enable(self, control=1):
        await self.write(CONTROL, control)
        self.enabled_at = self.loop.time

    async def wait_for_lock(self, timeout):
        return await self.run_for(timeout, until=lambda record: record.lock == 1)

    # Observations

    def since(self, moment):
        return [record for record in self.records if record.time >= moment]

    def searches_since(self, moment):
        """Band searches begun after moment."""
        states = [record.state for record in self.records if record.time < moment][-1:]
        states += [record.state for record in self.since(moment)]
        return sum(1 for before, after in zip(states, states[1:]) if after == SEARCH and before != SEARCH)

    def mean_frequency(self, start, stop):
        """Average DCO frequency between the first and last ckv32 edges of an interval."""
        inside = [edge for edge in self.ckv_edges if start <= edge[0] <= stop]
        if len(inside) < 2:
            raise RuntimeError("fewer than two ckv32 edges in the interval")
        (first_time, first_phase), (last_time, last_phase) = inside[0], inside[-1]
        return (last_phase - first_phase) / (last_time - first_time)

    def mean_units(self, start, stop):
        inside = [record.units for record in self.records if start <= record.time <= stop]
        if not inside:
            raise RuntimeError("no REF edge in the interval")
        return sum(inside) / len(inside)

    # Checks

    def check(self, name, passed, detail=""):
        self.checks.append({"check": name, "passed": bool(passed), "detail": detail})
        self.dut._log.info("%s %s: %s %s", self.name, name, "pass" if passed else "FAIL", detail)

    def save(self, completed, figures=None):
        folder = Path(os.environ.get("LOGIC_RESULTS", "."))
        folder.mkdir(parents=True, exist_ok=True)
        result = {"case": self.name, "completed": completed, "checks": self.checks,
                  "figures": figures or {}, "simulated_us": self.loop.time * 1e6}
        (folder / f"{self.name}.json").write_text(json.dumps(result, indent=1))
        return result

