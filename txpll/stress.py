"""Terminal voltages of MOSFETs over a transient."""

import numpy as np

from txpll.measure import MeasurementError

# The kit rates its 1.8 V devices on these. Drain-bulk is left out because a
# drain above vdd against the grounded p-well stresses a 5.5 V junction.
STRESS_PAIRS = (("g", "s"), ("g", "d"), ("d", "s"), ("b", "s"))
JUNCTION_PAIRS = (("d", "b"),)

MOSFET_TERMINALS = ("d", "g", "s", "b")


def largest_voltage(devices, pairs=STRESS_PAIRS):
    """Largest |v(a) - v(b)| over the terminal pairs of every device.

    devices maps a name to its terminals, each a waveform or a fixed level.
    Returns the voltage with the device and the pair that set it."""
    if not devices:
        raise MeasurementError("no device given")
    worst = None
    for name, terminals in devices.items():
        levels = {}
        for terminal in {terminal for pair in pairs for terminal in pair}:
            if terminal not in terminals:
                raise MeasurementError(f"{name} has no terminal {terminal}")
            level = np.atleast_1d(np.asarray(terminals[terminal], dtype=float))
            if level.ndim != 1 or level.size == 0 or not np.all(np.isfinite(level)):
                raise MeasurementError(f"{name}: terminal {terminal} is empty or not finite")
            levels[terminal] = level
        lengths = {level.size for level in levels.values() if level.size > 1}
        if len(lengths) > 1:
            raise MeasurementError(f"{name}: terminal waveforms differ in length")

        for first, second in pairs:
            across = float(np.max(np.abs(levels[first] - levels[second])))
            if worst is None or across > worst[0]:
                worst = (across, name, f"{first}{second}")
    return worst


def touching(devices, nets):
    """Devices with a drain, gate or source on one of the nets."""
    nets = set(nets)
    return {name: terminals for name, terminals in devices.items()
            if {terminals["d"], terminals["g"], terminals["s"]} & nets}


def channel_key(terminals):
    """Gate and channel nets of a device, drain and source unordered, because
    an extracted finger may have them either way round."""
    return terminals["g"], frozenset((terminals["d"], terminals["s"]))


def terminal_sets(devices):
    """Distinct gate and channel nets, so that the fingers of one device count once."""
    return {channel_key(terminals) for terminals in devices.values()}


def oriented(devices, drains):
    """Devices with drain and source the way round that the schematic has them.

    Magic writes a finger either way round, and one read backwards puts its
    drain junction into the bulk-source stress. So the source is taken as the
    channel terminal on the bulk's net, or else the drain as the one on a net
    of drains (the tank); a device that neither settles keeps its order."""
    drains = set(drains)
    turned = {}
    for name, terminals in devices.items():
        backwards = terminals["d"] == terminals["b"] != terminals["s"]
        if terminals["s"] != terminals["b"] != terminals["d"]:
            backwards = terminals["s"] in drains and terminals["d"] not in drains
        turned[name] = {**terminals, "d": terminals["s"], "s": terminals["d"]} if backwards else dict(terminals)
    return turned
