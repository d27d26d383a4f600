"""Analog side of the PLL around the logic: DCO, divider, snapshot and phase detector."""

import heapq
import math

import numpy as np

from txpll.tank import FINE_UNITS, tank_frequency

REFERENCE_PERIOD = 10e-9
DIVISION = 32

# Up-count state at which the divider parks. The chain counts down in silicon
# and parks at 28, which is 29 DCO cycles before q4 rises, so here it parks
# three counts past a q4 rise.
PARK_STATE = 3

# The snapshot lets the park go on the third DCO edge after REF
RELEASE_EDGE = 3


class ModelError(RuntimeError):
    pass


class AnalogLoop:
    """Event model of the loop's analog blocks, driven by the logic's outputs.

    Times are in seconds. The DCO phase and the divider count are in DCO cycles
    and advance at the tank frequency of the codes that reach the banks. The
    divider counts up here, its state modulo 32 is the snapshot word, and q4
    (ckv32) rises at every multiple of 32 after a ripple delay."""

    def __init__(self, tank, pd_offset=0.0, ripple=0.3e-9, retime_delay=0.6e-9,
                 output_delay=0.3e-9, word_delay=1.5e-9, ref_start=5e-9):
        self.tank = tank
        self.pd_offset = pd_offset
        self.ripple = ripple
        self.retime_delay = retime_delay
        self.output_delay = output_delay
        self.word_delay = word_delay

        self.fixed_shift = 0.0
        self.word_jitter = False
        self.divider_stopped = False

        self.time = 0.0
        self.phase = 0.0
        self.count = float(PARK_STATE)
        self.coarse = 256
        self.units = np.zeros(FINE_UNITS, dtype=int)
        self.dco_on = False
        self.arm = False
        self.parked = False
        self.window = (-1.0, -1.0)
        self.next_rise = DIVISION
        self.next_fall = DIVISION // 2

        self.ref_running = True
        self.ref_level = 0
        self.ref_origin = ref_start
        self.ref_index = 0
        self.next_ref_rise = ref_start
        self.period = REFERENCE_PERIOD
        self.earlier_edges = None

        self._queue = []
        self._serial = 0
        self._frequencies = {}

    # Tank

    def frequency(self):
        if not self.dco_on:
            return 0.0
        key = (self.coarse, tuple(self.units), self.fixed_shift)
        if key not in self._frequencies:
            capacitance = self.tank.capacitance(self.coarse, self.units) + self.fixed_shift
            self._frequencies[key] = float(tank_frequency(self.tank.inductance, 0.0, capacitance))
        return self._frequencies[key]

    def advance(self, moment):
        if moment < self.time - 1e-18:
            raise ModelError(f"time runs backwards from {self.time} to {moment}")
        cycles = self.frequency() * (moment - self.time)
        self.phase += cycles
        if not (self.parked or self.divider_stopped):
            self.count += cycles
        self.time = moment

    def _time_to_phase(self, target):
        frequency = self.frequency()
        if frequency <= 0:
            return math.inf
        return self.time + max(target - self.phase, 0.0) / frequency

    def _time_to_count(self, target):
        frequency = self.frequency()
        if frequency <= 0 or self.parked or self.divider_stopped:
            return math.inf
        return self.time + max(target - self.count, 0.0) / frequency

    # Event queue

    def schedule(self, moment, kind, value=None):
        heapq.heappush(self._queue, (moment, self._serial, kind, value))
        self._serial += 1

    def _next_park(self):
        if not self.arm or self.parked:
            return math.inf
        target = math.floor(self.count - PARK_STATE) // DIVISION * DIVISION + DIVISION + PARK_STATE
        return self._time_to_count(target)

    def next_event(self):
        """(time, source, kind, value) of the next event, without taking it."""
        candidates = []
        if self._queue:
            moment, _, kind, value = self._queue[0]
            candidates.append((moment, 0, kind, value))
        if self.ref_running:
            candidates.append((self.next_ref_rise, 1, "ref_rise", None))
        candidates.append((self._time_to_count(self.next_rise), 2, "count_rise", None))
        candidates.append((self._time_to_count(self.next_fall), 2, "count_fall", None))
        candidates.append((self._next_park(), 3, "park", None))
        return min(candidates, key=lambda item: (item[0], item[1]))

    def take(self):
        """Advance to the next event and carry out its analog part.

        Returns (time, kind, value). Pin events (ref_rise, ref_fall, outputs,
        word, ckv_rise, ckv_fall) are left for the caller, which drives the logic
        and reads its outputs."""
        moment, source, kind, value = self.next_event()
        if math.isinf(moment):
            raise ModelError("no event left: the reference and the DCO are both stopped")
        if source == 0:
            heapq.heappop(self._queue)
        self.advance(moment)

        if kind == "ref_rise":
            self._reference_edge()
        elif kind == "count_rise":
            self.count = float(self.next_rise)
            self.next_rise += DIVISION
            self.schedule(moment + self.ripple, "ckv_rise")
        elif kind == "count_fall":
            self.count = float(self.next_fall)
            self.next_fall += DIVISION
            self.schedule(moment + self.ripple, "ckv_fall")
        elif kind == "park":
            self._park()
        elif kind == "release":
            self._release()
        elif kind == "bank":
            self.units = value
        elif kind == "ref_fall":
            self.ref_level = 0
        return moment, kind, value

    # Reference, snapshot and restart

    def _reference_edge(self):
        self.ref_level = 1
        word = math.floor(self.count + 1e-9) % DIVISION
        if self.word_jitter:
            word = (word + self.ref_index % 2) % DIVISION
        self.schedule(self.time + self.output_delay, "outputs")
        self.schedule(self.time + self.word_delay, "word", word)
        self.schedule(self.time + self.period / 2, "ref_fall")
        self.ref_index += 1
        self.next_ref_rise = self.ref_origin + self.ref_index * self.period

        if self.arm and self.dco_on:
            edge = math.floor(self.phase) + RELEASE_EDGE
            self.window = (edge, edge + 1)
            if self.parked:
                self.schedule(self._time_to_phase(edge), "release")

    def _park(self):
        if self.window[0] <= self.phase < self.window[1]:
            self.count += 1e-9
            return
        self.count = float(round(self.count))
        self.parked = True

        # Parked after REF but before its window opens
        if self.phase < self.window[0]:
            self.schedule(self._time_to_phase(self.window[0]), "release")

    def _release(self):
        if self.parked:
            self.parked = False

    def set_arm(self, level):
        """The logic's arm output. A falling arm lets a parked divider go on the next DCO edge."""
        level = bool(level)
        if self.arm and not level and self.parked:
            self.schedule(self._time_to_phase(math.floor(self.phase) + 1), "release")
        self.arm = level

    def set_dco(self, enabled):
        enabled = bool(enabled)
        if enabled and not self.dco_on:
            self.phase = math.floor(self.phase)
        self.dco_on = enabled

    def set_coarse(self, code):
        if not 0 <= code < 512:
            raise ModelError(f"coarse code {code} out of range")
        self.coarse = int(code)

    def stop_reference(self):
        self.ref_running = False

    def start_reference(self, moment):
        self.ref_running = True
        self.ref_origin = moment
        self.ref_index = 0
        self.next_ref_rise = moment
        self.earlier_edges = None

    def step_reference(self, delay=0.0, period=None):
        """REF from its next edge on comes delay later and then every period: a phase or frequency step."""
        moment = self.next_ref_rise + delay
        if moment <= self.time:
            raise ModelError(f"REF step of {delay} s puts its next edge in the past")
        self.earlier_edges = (self.ref_origin, self.period, self.next_ref_rise)
        self.ref_origin = moment
        self.ref_index = 0
        self.next_ref_rise = moment
        self.period = self.period if period is None else period

    def early(self, moment):
        """Phase detector: REF sampled by the ckv32 edge at moment, less the offset."""
        if not self.ref_running:
            return self.ref_level
        sampled = moment - self.pd_offset
        origin, period = self.ref_origin, self.period
        if sampled < origin and self.earlier_edges is not None:
            # Before a step the old edges hold, up to the edge that the step moved
            origin, period, moved = self.earlier_edges
            if sampled >= moved:
                return 0
        elapsed = (sampled - origin) % period
        return int(elapsed < period / 2 and sampled >= origin)


def bits(value, width):
    return np.array([(int(value) >> bit) & 1 for bit in range(width)], dtype=int)


def fine_code_for(tank, coarse, frequency, fixed_shift=0.0):
    """Mean fine code that puts the tank at frequency in band coarse, from the mean unit."""
    unit = float(np.mean(tank.fine))
    needed = 1.0 / ((2 * math.pi * frequency) ** 2 * tank.inductance)
    base = tank.capacitance(coarse, np.zeros(FINE_UNITS, dtype=int)) + fixed_shift
    return (needed - base) / unit


def best_band(tank, frequency, fixed_shift=0.0, middle=7.5):
    """Coarse code whose mean fine code for frequency lies nearest the middle."""
    codes = range(512)
    return min(codes, key=lambda code: abs(fine_code_for(tank, code, frequency, fixed_shift) - middle))
