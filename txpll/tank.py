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
    state included. Each coarse bit and each fine unit adds its own step when
    it is on."""

    inductance: float
    fixed: float
    coarse: tuple
    fine: tuple

    def __post_init__(self):
        if len(self.coarse) != COARSE_BITS or len(self.fine) != FINE_UNITS:
            raise ValueError(f"need {COARSE_BITS} coarse bits and {FINE_UNITS} fine units")
        values = [self.inductance, self.fixed, *self.coarse, *self.fine]
        if not all(np.isfinite(value) and value > 0 for value in values):
            raise ValueError("tank parameters must be finite and positive")

    def capacitance(self, coarse_code, units):
        if not 0 <= coarse_code < 2 ** COARSE_BITS:
            raise ValueError(f"coarse code {coarse_code} out of range")
        units = np.asarray(units)
        if units.shape != (FINE_UNITS,) or not np.all((units == 0) | (units == 1)):
            raise ValueError(f"units must be {FINE_UNITS} values of 0 or 1")
        bits = (coarse_code >> np.arange(COARSE_BITS)) & 1
        return self.fixed + float(bits @ np.asarray(self.coarse)) + float(units @ np.asarray(self.fine))

    def frequency(self, coarse_code, units):
        return float(tank_frequency(self.inductance, 0.0, self.capacitance(coarse_code, units)))

    def period(self, coarse_code, units):
        return 1.0 / self.frequency(coarse_code, units)

    def to_json(self):
        return json.dumps({"inductance": self.inductance, "fixed": self.fixed,
                           "coarse": list(self.coarse), "fine": list(self.fine)}, indent=1)

    @classmethod
    def load(cls, path):
        try:
            data = json.loads(Path(path).read_text())
            return cls(float(data["inductance"]), float(data["fixed"]),
                       tuple(float(value) for value in data["coarse"]),
                       tuple(float(value) for value in data["fine"]))
        except (KeyError, TypeError, json.JSONDecodeError) as error:
            raise ValueError(f"{path}: not a tank parameter file ({error})") from None
