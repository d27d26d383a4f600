"""Cycle-exact Python reference of the ckv32-domain loop logic."""

from dataclasses import dataclass

from txpll.dsm import FRACTION_BITS, Lfsr31, Modulator

FINE_UNITS = 16
EXTRA_BITS = 6
UNIT_LSBS = 1 << (FRACTION_BITS + EXTRA_BITS)
LOW_LIMIT = 2 * UNIT_LSBS
HIGH_LIMIT = 14 * UNIT_LSBS - 1
WORD_MASK = (1 << 11) - 1


@dataclass(frozen=True)
class Gains:
    """Filter gains in integrator LSBs, 8192 to a fine unit, as loop_filter's parameters."""

    kp_acquire: int = 32768
    ki_acquire: int = 256
    kp_middle: int = 2048
    ki_middle: int = 128
    kp_fine: int = 864
    ki_fine: int = 8
    gear_run: int = 3
    middle_cycles: int = 24
    balance_window: int = 16
    balance_changes: int = 5
    fallback_run: int = 64

    def at(self, gear):
        """(KP, KI) of gear 0 (acquisition), 1 (middle) or 2 (fine)."""
        return ((self.kp_acquire, self.ki_acquire), (self.kp_middle, self.ki_middle), (self.kp_fine, self.ki_fine))[gear]


class SwingGear:
    """The filter's gear. It steps from acquisition to the middle gear on a swing,
    run decisions of one sign followed by run of the other, and from the middle
    gear to the fine one on the first sign change after middle_cycles cycles
    there with the last window decisions balanced to within one of half and
    changing sign at least changes times. A run of fallback equal decisions
    returns the fine gear to the middle one, which then counts a run of its own,
    and the middle gear to acquisition. With start_fine it starts in the fine
    gear."""

    def __init__(self, run, middle_cycles, fallback, window=16, changes=5, start_fine=False):
        self.start_fine = start_fine
        self.run = run
        self.middle_cycles = middle_cycles
        self.fallback = fallback
        self.window = window
        self.changes = changes
        self.reset()

    def reset(self):
        self.level = 2 if self.start_fine else 0
        self.history = []
        self.recent = []
        self.same = 0
        self.dwell = 0

    @property
    def fine(self):
        return self.level == 2

    def shifts_on(self, early):
        """Whether this decision completes a swing, before clock() takes it."""
        history = (self.history + [int(early)])[-2 * self.run:]
        older, newer = history[:self.run], history[self.run:]
        return (len(history) == 2 * self.run and len(set(older)) == 1 and len(set(newer)) == 1
                and older[0] != newer[0])

    def clock(self, early, enabled=True):
        swing = self.shifts_on(early)
        crossing = bool(self.history) and self.history[-1] != int(early)
        self.same = min(self.same + 1, self.fallback) if self.history and self.history[-1] == int(early) else 1
        self.history = (self.history + [int(early)])[-2 * self.run:]
        self.recent = (self.recent + [int(early)])[-self.window:]
        changes = sum(older != newer for older, newer in zip(self.recent, self.recent[1:]))
        balanced = (len(self.recent) == self.window and abs(2 * sum(self.recent) - self.window) <= 2
                    and changes >= self.changes)
        if self.level == 2 and self.same == self.fallback:
            self.level, self.dwell, self.same = 1, 0, 0
        elif self.level == 1 and self.same == self.fallback:
            self.level, self.dwell = 0, 0
        elif self.level == 0 and swing and enabled:
            self.level, self.dwell = 1, 0
        elif self.level == 1 and crossing and balanced and self.dwell >= self.middle_cycles - 1:
            self.level = 2
        elif self.level == 1:
            self.dwell += 1


def clamp(value):
    return min(max(value, LOW_LIMIT), HIGH_LIMIT)


class LoopFilter:
    """loop_filter: the integrator steps by KI against early, the word is the new integrator plus or minus KP."""

    def __init__(self, gains=Gains(), gear=None, start_fine=False):
        self.gains = gains
        self.gear = gear if gear is not None else SwingGear(gains.gear_run, gains.middle_cycles, gains.fallback_run,
                                                            gains.balance_window, gains.balance_changes, start_fine)
        self.reset()

    def reset(self):
        self.integrator = 0
        self.loaded = False
        self.gear.reset()

    @property
    def fine_gear(self):
        return self.gear.fine

    @property
    def acquiring(self):
        return self.gear.level == 0

    def clock(self, early, preset):
        """Tuning word of this cycle (4.7 format) for this cycle's early; the registers then update."""
        level = self.gear.level
        kp, ki = self.gains.at(level)
        start = self.integrator if self.loaded else (preset & WORD_MASK) << EXTRA_BITS
        integrator = clamp(start - ki if early else start + ki)
        word = clamp(integrator - kp if early else integrator + kp) >> EXTRA_BITS
        self.integrator = integrator
        self.loaded = True
        self.gear.clock(early)
        if level == 1 and self.gear.level == 2:
            self.integrator = clamp(integrator + self.window_excess() // self.gains.balance_window)
        return word

    def window_excess(self):
        """Sum of the balanced window's words less the window times the new integrator, in the middle gear.

        Going back m cycles the integrator was KI times the sum of the m
        newest decisions' signs away, and each word was its integrator plus
        or minus KP."""
        window = self.gains.balance_window
        newest_first = self.gear.recent[::-1]
        kp, ki = self.gains.at(1)
        excess = 0
        for age in range(window):
            signs = [-1 if early else 1 for early in newest_first[:age + 1]]
            excess += -ki * sum(signs[:age]) + kp * signs[age]
        return excess


class Dwa:
    """dwa: count units from the pointer on, registered; the pointer then moves by the count."""

    def __init__(self):
        self.reset()

    def reset(self):
        self.pointer = 0
        self.f_sel = 0

    def clock(self, count):
        selected = 0
        for unit in range(FINE_UNITS):
            if (unit - self.pointer) % FINE_UNITS < count:
                selected |= 1 << unit
        self.f_sel = selected
        self.pointer = (self.pointer + (count & 15)) % FINE_UNITS
        return selected


class LoopLogic:
    """txpll_loop: reset synchroniser, presets, filter, LFSR, dsm3 and DWA on ckv32.

    clock() is one rising edge of ckv32 with rst_n high, taking the early bit
    that the logic sees at that edge (the phase detector's decision from the
    edge before), and returns f_sel after the edge. start_fine is the input
    of that name, which starts the filter in the fine gear."""

    def __init__(self, coarse_preset, integ_preset, gains=Gains(), gear=None, dither=True, start_fine=False):
        self.coarse_preset = coarse_preset
        self.integ_preset = integ_preset
        self.filter = LoopFilter(gains, gear, start_fine)
        self.dither_source = Lfsr31()
        self.modulator = Modulator()
        self.shuffler = Dwa()
        self.dither = dither
        self.reset()

    def reset(self):
        self.sync = (0, 0)
        self.running = False
        self.coarse_code = 0
        self.filter.reset()
        self.dither_source.reset()
        self.modulator.reset()
        self.shuffler.reset()
        self.word = None
        self.count = None

    @property
    def active(self):
        return bool(self.sync[1])

    def clock(self, early):
        if self.sync[1]:
            if not self.running:
                self.coarse_code = self.coarse_preset
            self.running = True
            word = self.filter.clock(early, self.integ_preset)
            dither = self.dither_source.bit if self.dither else 0
            offset = self.modulator.clock(word & ((1 << FRACTION_BITS) - 1), dither)
            count = (word >> FRACTION_BITS) + offset
            self.shuffler.clock(count & 31)
            self.dither_source.clock()
            self.word, self.count = word, count
        self.sync = (1, self.sync[0])
        return self.f_sel

    @property
    def coarse(self):
        return self.coarse_code if self.running else self.coarse_preset

    @property
    def f_sel(self):
        if self.running:
            return self.shuffler.f_sel
        return (1 << (self.integ_preset >> FRACTION_BITS)) - 1
