"""Fine proportional step scaled by each corner's DCO gain, rerun on model bench folders."""

import argparse
import json
import sys
from dataclasses import replace
from pathlib import Path

import numpy as np

from txpll.measure import MeasurementError
from txpll.model import figures
from txpll.model.loop import RETIME_DELAY, LoopParameters, RandomSources, centre_code, code_frequency
from txpll.tank import TankParameters

REFERENCE_KP = 864
TARGET = 3.2e9


def unit_gain(tank, coarse_code, target=TARGET):
    """Frequency step of one fine unit at the band's centre code, as the model bench prints it."""
    centre = centre_code(tank, coarse_code, target)
    if centre is None:
        raise MeasurementError(f"band {coarse_code} does not reach {target:g} Hz")
    low = np.floor(min(centre, 15.0))
    return float(code_frequency(tank, coarse_code, low) - code_frequency(tank, coarse_code, low + 1))


def scaled_kp(reference_gain, gain, reference_kp=REFERENCE_KP):
    """Fine proportional step that gives a corner of gain the slew that reference_kp gives at reference_gain."""
    if not all(np.isfinite(value) and value > 0 for value in (reference_gain, gain)):
        raise MeasurementError("both DCO gains must be finite and positive")
    return int(round(reference_kp * reference_gain / gain))


def load_corner(folder):
    """Loop parameters, random sources and worst landing from a model bench folder."""
    folder = Path(folder)
    try:
        tank = TankParameters.load(folder / "tank.json")
        data = json.loads((folder / "model.json").read_text())
        parameters = LoopParameters(tank, int(data["coarse_code"]), float(data["divider_delay"]),
                                    float(data["pd_offset"]), float(data.get("retime_delay", RETIME_DELAY)))
        sources = RandomSources(**data["sources"])
        landing = float(data["worst_landing"])
    except (OSError, json.JSONDecodeError, KeyError, TypeError, ValueError) as error:
        raise MeasurementError(f"{folder}: no model bench results ({error})") from None
    return parameters, sources, landing


def evaluate(parameters, sources, landing):
    """Bandwidth, peaking and lock_drops with its parts, as the model bench takes them."""
    transfers = [figures.jitter_transfer(parameters, amplitude, sources, cycles)
                 for amplitude, cycles in figures.TRANSFER_STIMULI]
    found = {f"transfer_left_fine_{transfer.amplitude * 1e12:g}ps": transfer.left_fine for transfer in transfers}
    for transfer in transfers:
        if transfer.complete:
            found[f"bandwidth_{transfer.amplitude * 1e12:g}ps_mhz"] = transfer.bandwidth / 1e6
            found[f"peaking_{transfer.amplitude * 1e12:g}ps_db"] = transfer.peaking
    try:
        bandwidth, peaking = figures.worst_transfer(transfers)
        found.update(bandwidth_mhz=bandwidth / 1e6, peaking_db=peaking)
    except MeasurementError as error:
        print(f"no bandwidth or peaking: {error}", file=sys.stderr)

    try:
        wander = figures.wander_frequency(transfers)
    except MeasurementError as error:
        print(f"no lock records and so no lock_drops: {error}", file=sys.stderr)
        return found
    tripled = replace(sources, flicker_corner=figures.FLICKER_FACTOR * sources.flicker_corner)
    records = {name: figures.wander_record(parameters, chosen, landing, wander)
               for name, chosen in (("measured", sources), ("tripled", tripled))}
    found.update(lock_wander_mhz=wander / 1e6, lock_landing_code=landing)
    for name, record in records.items():
        found[f"lock_exits_{name}"] = record.exits
        found[f"lock_drops_{name}"] = record.drops
    found["lock_drops"] = figures.lock_drops(records.values(), transfers)
    return found


def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("reference", help="model bench folder of the corner whose gain takes the reference step")
    parser.add_argument("folders", nargs="+", help="model bench folders to rerun")
    parser.add_argument("--reference-kp", type=int, default=REFERENCE_KP)
    parser.add_argument("--ki-fine", type=int, help="fine integral step at every corner, the logic's own by default")
    options = parser.parse_args(arguments)

    reference, _, _ = load_corner(options.reference)
    reference_gain = unit_gain(reference.tank, reference.coarse_code)
    for folder in options.folders:
        parameters, sources, landing = load_corner(folder)
        gain = unit_gain(parameters.tank, parameters.coarse_code)
        kp = scaled_kp(reference_gain, gain, options.reference_kp)
        ki = parameters.gains.ki_fine if options.ki_fine is None else options.ki_fine
        scaled = replace(parameters, gains=replace(parameters.gains, kp_fine=kp, ki_fine=ki))
        found = {"reference_gain_mhz": reference_gain / 1e6, "fine_mhz_per_unit": gain / 1e6, "kp_fine": kp,
                 "ki_fine": ki, **evaluate(scaled, sources, landing)}
        print(f"[{folder}]")
        for name, value in found.items():
            print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (MeasurementError, ValueError) as error:
        print(f"scaled gain failed: {error}", file=sys.stderr)
        sys.exit(1)
