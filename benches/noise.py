#!/usr/bin/env python3
"""Random noise sources of the PLL at one corner."""

import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from txpll import noise
from txpll.measure import MeasurementError
from txpll.spice import Corner, SimulationError


def main():
    corner = Corner.from_environment()
    began = time.monotonic()
    try:
        sources, details = noise.measure_with_details(corner)
    except (SimulationError, MeasurementError) as error:
        print(f"noise bench failed: {error}", file=sys.stderr)
        return 1

    print("These are estimates from simulated sensitivities and device noise, since ngspice has no periodic "
          "noise analysis and its devices are silent in transient.")
    figures = {
        "dco_pn_dbc_1mhz": sources.dco_dbc_at_1mhz,
        "dco_flicker_corner_khz": sources.dco_flicker_corner_hz / 1e3,
        "reference_jitter_fs": sources.reference_jitter_s * 1e15,
        "divider_jitter_fs": sources.divider_jitter_s * 1e15,
        "pd_jitter_fs": sources.pd_jitter_s * 1e15,
        "buffer_jitter_fs": sources.buffer_jitter_s * 1e15,
        **details,
        "minutes": (time.monotonic() - began) / 60,
    }
    for name, value in figures.items():
        print(f"{name} = {value:.5g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
