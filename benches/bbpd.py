"""Bang-bang phase detector bench: flip point both ways, resolution and clock-to-output."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from txpll import detector
from txpll.measure import MeasurementError
from txpll.spice import Corner, SimulationError


def main():
    figures = detector.measure(Corner.from_environment())
    print(f"offset_ps = {figures['offset'] * 1e12:.3f}")
    print(f"hysteresis_ps = {figures['hysteresis'] * 1e12:.3f}")
    print(f"resolve_ps = {figures['resolve'] * 1e12:.3f}")
    print(f"tcq_ps = {figures['tcq_rise'] * 1e12:.1f}")
    print(f"tcq_fall_ps = {figures['tcq_fall'] * 1e12:.1f}")
    print(f"supply_ua = {figures['supply'] * 1e6:.2f}")
    print(f"wrong_decisions = {figures['wrong']}")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, MeasurementError) as error:
        print(f"bbpd bench failed: {error}", file=sys.stderr)
        sys.exit(1)
