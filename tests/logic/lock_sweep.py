"""Cold starts of txpll_top around a corner's tank, for the model bench's lock-time sweep."""

import json
import os
from pathlib import Path

import cocotb

from analog import DIVISION, PARK_STATE
from driver import COARSE_CODE, SEARCH_TIME, STATUS, Bench
from txpll.tank import TankParameters


def load_sweep(path):
    data = json.loads(Path(path).read_text())
    return TankParameters.load(data["tank"]), data["timeout"], data["cases"]


@cocotb.test()
async def lock_sweep(dut):
    tank, timeout, cases = load_sweep(os.environ["LOCK_SWEEP"])
    for case in cases:
        bench = Bench(dut, case["name"], tank)
        bench.loop.fixed_shift = case["fixed_shift"]

        # The DCO starts on a REF edge in the analog model, so the divider's
        # state at that moment is what sets the REF phase seen by ckv32
        bench.loop.count = PARK_STATE + DIVISION * case["phase"]

        figures = {"phase": case["phase"], "needed_code": case["needed_code"]}
        try:
            await bench.start()
            await bench.reset()
            await bench.enable()
            locked = await bench.wait_for_lock(timeout)
            figures["lock_time_us"] = (bench.loop.time - bench.enabled_at) * 1e6
            bench.check("locks", locked, f"{figures['lock_time_us']:.3f} us")
            status = await bench.read(STATUS)
            figures["moves"] = (status >> 8) & 3
            figures["coarse"] = await bench.read(COARSE_CODE)
            figures["search_cycles"] = await bench.read(SEARCH_TIME)
        except Exception:
            bench.save(False, figures)
            raise
        bench.save(True, figures)
