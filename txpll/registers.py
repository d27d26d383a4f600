"""The register block's bus as the transistor bench drives and reads it.

The bench writes registers with the levels of bus_addr, bus_write and
bus_wdata set a quarter of a reference cycle before a REF edge and held until
the next entry, away from both edges of the REF source, and reads bus_rdata,
which the block registers on REF, half a cycle after each edge. Addresses and
fields are those of rtl/txpll_regs.sv."""

from dataclasses import dataclass

import numpy as np

from txpll.measure import MeasurementError

CONTROL = 0
COARSE_PRESET = 1
INTEG_PRESET = 2
STATUS = 3
COARSE_CODE = 4
MEAN_CODE = 5
SUMMED_COUNT = 6
SEARCH_TIME = 7

ENABLE = 1
PRESET_MODE = 2

# Sequencer states (rtl/sequencer.sv)
STATES = ("idle", "bias", "start", "search", "failed", "restart", "confirm", "acquire", "locked")

ADDRESS_BITS = 3
DATA_BITS = 16


@dataclass(frozen=True)
class Status:
    lock: bool
    cal_fail: bool
    clock_dead: bool
    holdover: bool
    state: int
    moves: int
    searches: int

    @classmethod
    def from_word(cls, word):
        if not 0 <= word < 1 << DATA_BITS or word >> 13:
            raise MeasurementError(f"status word {word:#06x} has bits outside its fields")
        state = (word >> 4) & 15
        if state >= len(STATES):
            raise MeasurementError(f"status word {word:#06x} holds no sequencer state")
        return cls(bool(word & 1), bool(word & 2), bool(word & 4), bool(word & 8), state, (word >> 8) & 3,
                   (word >> 10) & 7)

    @property
    def state_name(self):
        return STATES[self.state]


def bus_levels(plan, first_edge, period, cycles):
    """Bus lines for a plan of (REF edge index, address, write, data) over the run.

    Each entry holds its levels from a quarter period before its REF edge until
    the next entry takes over; before the first entry every line is low.
    Returns {line name: [(time, level 0 or 1), ...]} with lines addr0..2,
    write and data0..15, each list starting at time 0."""
    lines = [f"addr{bit}" for bit in range(ADDRESS_BITS)] + ["write"] + [f"data{bit}" for bit in range(DATA_BITS)]
    steps = {name: [(0.0, 0)] for name in lines}
    last = -1
    for edge, address, write, data in sorted(plan):
        if edge <= last or not 0 <= edge < cycles:
            raise ValueError(f"bus plan edge {edge} repeats or lies outside 0 to {cycles - 1}")
        if not 0 <= address < 1 << ADDRESS_BITS or not 0 <= data < 1 << DATA_BITS:
            raise ValueError(f"bus plan entry at edge {edge} does not fit the bus")
        last = edge
        at = first_edge + (edge - 0.25) * period
        if at <= 0:
            raise ValueError(f"bus plan edge {edge} comes before the run starts")
        levels = {f"addr{bit}": (address >> bit) & 1 for bit in range(ADDRESS_BITS)}
        levels["write"] = int(bool(write))
        levels.update({f"data{bit}": (data >> bit) & 1 for bit in range(DATA_BITS)})
        for name, level in levels.items():
            steps[name].append((at, level))
    return steps


def pwl(points, high, edge=50e-12):
    """ngspice pwl() text for level steps, each change taking edge seconds."""
    text = [f"0 {points[0][1] * high:.4g}"]
    level = points[0][1]
    for time, new in points[1:]:
        if new != level:
            text.append(f"{time:.6g} {level * high:.4g} {time + edge:.6g} {new * high:.4g}")
            level = new
    return "pwl(" + " ".join(text) + ")"


def read_words(time, bits, vdd, ref_edges, settle=5e-9):
    """bus_rdata as an integer at settle after each REF edge, bits[0] the LSB.

    Every line must sit within 20 % of vdd of a rail at that instant."""
    if len(bits) != DATA_BITS:
        raise MeasurementError(f"{len(bits)} data lines, not {DATA_BITS}")
    times = np.asarray(ref_edges, dtype=float) + settle
    if times.size == 0 or times[-1] > time[-1]:
        raise MeasurementError("no REF edge with a settled bus after it")
    words = np.zeros(times.size, dtype=int)
    for bit, wave in enumerate(bits):
        level = np.interp(times, time, wave) / vdd
        if np.any((level > 0.2) & (level < 0.8)):
            raise MeasurementError(f"data line {bit} is between the rails at a read")
        words |= (level >= 0.5).astype(int) << bit
    return words
