"""LC tank of the DCO: frequency from the summed bank capacitance."""

import json
from dataclasses import dataclass
from pathlib import Path

import numpy as np

COARSE_BITS = 9
FINE_UNITS = 16


def fit_tank(capacitance, measured):
    """Least-squares inductance and fixed capacitance from f = 1/(2 pi sqrt(L (C0 + C)))."""
    capacitance = np.asarray(capacitance, dtype=float)
    measured = np.asarray(measured, dtype=float)
    if capacitance.shape != measured.shape or capacitance.ndim != 1 or capacitance.size < 2:
        raise ValueError("need two or more matching capacitance and frequency points")
    if not (np.all(np.isfinite(capacitance)) and np.all(np.isfinite(measured))) or np.any(measured <= 0):
        raise ValueError("capacitance and frequency must be finite, frequency positive")
    if np.ptp(capacitance) <= 0:
        raise ValueError("the points must differ in capacitance")
    period_squared = 1.0 / (2 * np.pi * measured) ** 2
    slope, intercept = np.polyfit(capacitance, period_squared, 1)
    if slope <= 0:
        raise ValueError("fitted inductance is not positive")
    return slope, intercept / slope


def tank_frequency(inductance, fixed, capacitance):
    total = fixed + np.asarray(capacitance, dtype=float)
    if np.any(total <= 0):
        raise ValueError("total tank capacitance is not positive")
    return 1.0 / (2 * np.pi * np.sqrt(inductance * total))


def coarse_capacitance(all_off, bit_steps):
    """Bank capacitance for every coarse code, the bits being independent cells."""
    steps = np.asarray(bit_steps, dtype=float)
    codes = np.arange(2 ** steps.size)
    bits = (codes[:, None] >> np.arange(steps.size)) & 1
    return all_off + bits @ steps


@dataclass(frozen=True)
class TankParameters:
    """Per-side inductance and capacitances of one corner's tank.

    The fixed part holds everything that no code switches, both banks' off
    state included. Each coarse bit adds its own step when it is on. The fine
    steps are given in thermometer order: the bank sits behind a MIM divider,
    so the n-th unit to turn on adds a little less than the one before it
    whichever unit it is. A unit's own mismatch goes in deviation, which is
    added for every unit that is on. We keep the two apart so that DWA's
    rotation does not read the count-dependent curve as a mismatch."""

    inductance: float
    fixed: float
    coarse: tuple
    fine: tuple
    deviation: tuple = (0.0,) * FINE_UNITS

    def __post_init__(self):
        if len(self.coarse) != COARSE_BITS or len(self.fine) != FINE_UNITS or len(self.deviation) != FINE_UNITS:
            raise ValueError(f"need {COARSE_BITS} coarse bits, {FINE_UNITS} fine steps and {FINE_UNITS} deviations")
        values = [self.inductance, self.fixed, *self.coarse, *self.fine]
        if not all(np.isfinite(value) and value > 0 for value in values):
            raise ValueError("tank parameters must be finite and positive")
        if not all(np.isfinite(value) and min(self.fine) + value > 0 for value in self.deviation):
            raise ValueError("each deviation must be finite and leave every unit a positive step")

    @property
    def fine_curve(self):
        """Fine bank capacitance with 0 to 16 units on, mismatch aside."""
        return np.concatenate(([0.0], np.cumsum(self.fine)))

    def coarse_capacitance(self, coarse_code):
        if not 0 <= coarse_code < 2 ** COARSE_BITS:
            raise ValueError(f"coarse code {coarse_code} out of range")
        bits = (coarse_code >> np.arange(COARSE_BITS)) & 1
        return float(bits @ np.asarray(self.coarse))

    def capacitance(self, coarse_code, units):
        units = np.asarray(units)
        if units.shape != (FINE_UNITS,) or not np.all((units == 0) | (units == 1)):
            raise ValueError(f"units must be {FINE_UNITS} values of 0 or 1")
        count = int(units.sum())
        return (self.fixed + self.coarse_capacitance(coarse_code) + float(self.fine_curve[count])
                + float(units @ np.asarray(self.deviation)))

    def frequency(self, coarse_code, units):
        return float(tank_frequency(self.inductance, 0.0, self.capacitance(coarse_code, units)))

    def period(self, coarse_code, units):
        return 1.0 / self.frequency(coarse_code, units)

    def with_deviation(self, deviation):
        return TankParameters(self.inductance, self.fixed, self.coarse, self.fine,
                              tuple(float(value) for value in deviation))

    def to_json(self):
        data = {"inductance": self.inductance, "fixed": self.fixed,
                "coarse": list(self.coarse), "fine": list(self.fine)}
        if any(self.deviation):
            data["deviation"] = list(self.deviation)
        return json.dumps(data, indent=1)

    @classmethod
    def load(cls, path):
        try:
            data = json.loads(Path(path).read_text())
            deviation = tuple(float(value) for value in data.get("deviation", [0.0] * FINE_UNITS))
            return cls(float(data["inductance"]), float(data["fixed"]),
                       tuple(float(value) for value in data["coarse"]),
                       tuple(float(value) for value in data["fine"]), deviation)
        except (KeyError, TypeError, AttributeError, json.JSONDecodeError) as error:
            raise ValueError(f"{path}: not a tank parameter file ({error})") from None
