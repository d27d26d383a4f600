import struct

import numpy as np
import pytest

from txpll import noise
from txpll.measure import MeasurementError
from txpll.spice import Corner, SimulationError

BOLTZMANN_300K = 1.380649e-23 * 300.0


# ISF extraction

def kicked_sine(isf, frequency=3.2e9, kicks=24, charge=20e-15, swing=1e-12, tail=-0.3, tau=0.8e-9):
    """Reference and kicked sines; each kick's phase jumps by (1 + tail) of its lasting shift and settles."""
    period = 1 / frequency
    starts = noise.kick_starts(kicks, 6e-9, period, 10, 7, noise.KICK_WIDTH)
    centres = starts + noise.KICK_WIDTH / 2
    time = np.arange(0.0, 6e-9 + (kicks * 10 + 10) * period, 1e-12)
    theta = 2 * np.pi * ((centres * frequency) % 1.0)
    lasting = isf(theta) * charge / swing
    phase = np.zeros_like(time)
    for centre, shift in zip(centres, lasting):
        after = time > centre
        phase[after] += shift * (1 + tail * np.exp(-(time[after] - centre) / tau))
    reference = (time, np.sin(2 * np.pi * frequency * time))
    kicked = (time, np.sin(2 * np.pi * frequency * time + phase))
    return reference, kicked, starts, theta


def shaped(theta):
    return 0.5 * np.cos(theta) + 0.1 * np.sin(2 * theta) + 0.02


def test_isf_recovers_known_shifts_with_sign_and_scale():
    reference, kicked, starts, theta = kicked_sine(shaped)
    found_theta, gamma, tau = noise.impulse_sensitivity(reference, kicked, starts, noise.KICK_WIDTH, 20e-15, 1e-12)
    assert np.allclose(np.cos(found_theta), np.cos(theta), atol=1e-3)
    assert np.allclose(gamma, shaped(theta), atol=0.01)
    assert 0.6e-9 < tau < 1.1e-9
    # a kick at the rising zero crossing advances the phase
    near_zero = np.argmin(np.abs(np.sin(found_theta)) + (np.cos(found_theta) < 0))
    assert gamma[near_zero] > 0.4


def test_isf_scales_with_swing_and_charge():
    reference, kicked, starts, theta = kicked_sine(shaped)
    _, once, _ = noise.impulse_sensitivity(reference, kicked, starts, noise.KICK_WIDTH, 20e-15, 1e-12)
    _, twice, _ = noise.impulse_sensitivity(reference, kicked, starts, noise.KICK_WIDTH, 40e-15, 1e-12)
    assert np.allclose(twice, once / 2, rtol=1e-9)


def test_charge_swing_uses_the_node_peak():
    # 2.5 pF per side and 0.76 V differential peak: 0.38 V on each node
    assert noise.charge_swing(2.5e-12, 0.76) == pytest.approx(0.95e-12, rel=1e-12, abs=0)
    with pytest.raises(MeasurementError):
        noise.charge_swing(2.5e-12, 0.0)


def test_isf_rejects_a_slipped_or_short_run():
    reference, kicked, starts, _ = kicked_sine(shaped)
    time, signal = kicked
    with pytest.raises(MeasurementError):
        noise.impulse_sensitivity(reference, (time, -signal), starts, noise.KICK_WIDTH, 20e-15, 1e-12)
    with pytest.raises(MeasurementError):
        noise.impulse_sensitivity(reference, kicked, starts + 200e-9, noise.KICK_WIDTH, 20e-15, 1e-12)
    short = time < 20e-9
    with pytest.raises(MeasurementError):
        noise.impulse_sensitivity((reference[0][short], reference[1][short]), (time[short], signal[short]),
                                  starts, noise.KICK_WIDTH, 20e-15, 1e-12)


def test_lasting_shifts_rejects_crowded_kicks():
    moments = np.linspace(0, 10e-9, 200)
    with pytest.raises(MeasurementError):
        noise.lasting_shifts(moments, np.zeros(200), np.array([1e-9, 1.01e-9]), 10e-12)
    with pytest.raises(MeasurementError):
        noise.lasting_shifts(moments, np.full(200, np.nan), np.array([1e-9, 5e-9]), 10e-12)


def test_kick_phases_cover_the_cycle():
    period = 1 / 3.2e9
    starts = noise.kick_starts(32, 10e-9, period, 10, noise.SEED, noise.KICK_WIDTH)
    cycles = (starts + noise.KICK_WIDTH / 2 - 10e-9) / period
    assert np.all(np.floor(cycles) == 10 * np.arange(32))
    assert np.array_equal(np.sort(np.floor((cycles % 1) * 32)), np.arange(32))
    assert np.array_equal(starts, noise.kick_starts(32, 10e-9, period, 10, noise.SEED, noise.KICK_WIDTH))


def test_fourier_fit_recovers_coefficients():
    theta = np.linspace(0, 2 * np.pi, 32, endpoint=False)
    coefficients = noise.fourier_fit(theta, shaped(theta), 3)
    assert coefficients[:5] == pytest.approx([0.02, 0.5, 0.0, 0.0, 0.1], abs=1e-12)
    assert noise.fourier_value(coefficients, 1.0)[0] == pytest.approx(shaped(1.0), abs=1e-12)
    with pytest.raises(MeasurementError):
        noise.fourier_fit(theta[:6], shaped(theta[:6]), 3)


# Combination

def test_constant_isf_white_noise_by_hand():
    # Gamma 0.5 everywhere, 1e-22 A^2/Hz, 1 pC swing, 1 MHz:
    # 0.25e-22 / (2 * 1e-24 * (2 pi 1e6)^2) = 3.166e-13, so -124.99 dBc/Hz
    weighted = np.full(32, 0.25 * 1e-22)
    assert noise.phase_noise_dbc(weighted, 1e6, 1e-12) == pytest.approx(-124.994, abs=0.002)
    assert noise.phase_noise_dbc(weighted, 10e6, 1e-12) == pytest.approx(-144.994, abs=0.002)


def test_lc_tank_matches_leeson():
    # Each side: R to ground, C, node peak V. The ISF of each node is half the
    # differential one, cos(theta)/2 and -cos(theta)/2, and the two resistors
    # are independent, so the weighted density is (cos^2/4 + cos^2/4) 4kT/R.
    resistance, capacitance, node_peak, f0, offset = 500.0, 2.47e-12, 0.38, 3.2e9, 1e6
    theta = np.linspace(0, 2 * np.pi, 64, endpoint=False)
    weighted = 2 * (np.cos(theta) / 2) ** 2 * 4 * BOLTZMANN_300K / resistance
    found = noise.phase_noise_dbc(weighted, offset, capacitance * node_peak)
    # differential tank: 2R, C/2, 2V; F = 1
    r_d, c_d, v_d = 2 * resistance, capacitance / 2, 2 * node_peak
    power = v_d ** 2 / (2 * r_d)
    quality = 2 * np.pi * f0 * r_d * c_d
    leeson = 10 * np.log10(2 * BOLTZMANN_300K / power * (f0 / (2 * quality * offset)) ** 2)
    assert found == pytest.approx(leeson, abs=0.01)


def test_phase_noise_rejects_bad_input():
    with pytest.raises(MeasurementError):
        noise.phase_noise_dbc([], 1e6, 1e-12)
    with pytest.raises(MeasurementError):
        noise.phase_noise_dbc([1e-22, np.nan], 1e6, 1e-12)
    with pytest.raises(MeasurementError):
        noise.phase_noise_dbc([1e-22, -1e-22], 1e6, 1e-12)
    with pytest.raises(MeasurementError):
        noise.phase_noise_dbc([0.0, 0.0], 1e6, 1e-12)
    with pytest.raises(MeasurementError):
        noise.phase_noise_dbc([1e-22], 0.0, 1e-12)


def test_flicker_corner_by_hand():
    white = np.full(8, 1e-22)
    theta = np.linspace(0, 2 * np.pi, 8, endpoint=False)
    steady = np.full((1, 8), 1e-9)
    assert noise.flicker_corner(steady, white) == pytest.approx(1e-18 / 1e-22, rel=1e-12, abs=0)
    # a transfer that changes sign over the cycle upconverts nothing
    assert noise.flicker_corner(1e-9 * np.cos(theta)[None, :], white) == pytest.approx(0.0, abs=1e-9)
    # devices add as powers of their cycle means
    both = np.vstack((np.full(8, 1e-9), np.full(8, -2e-9)))
    assert noise.flicker_corner(both, white) == pytest.approx(5e-18 / 1e-22, rel=1e-12, abs=0)
    with pytest.raises(MeasurementError):
        noise.flicker_corner(np.ones((1, 7)), white)
    with pytest.raises(MeasurementError):
        noise.flicker_corner(np.ones(8), white)


# Edge jitter

def test_edge_jitter_from_flat_voltage_noise():
    # 1e-16 V^2/Hz over 10 GHz is 1 mV rms; at 20 V/ns that is 50 fs
    frequency = np.geomspace(1e6, 1e10, 41)
    density = np.full(41, 1e-16 * 1e10 / (1e10 - 1e6))
    assert noise.edge_jitter(frequency, density, 20e9) == pytest.approx(50e-15, rel=1e-6, abs=0)
    assert noise.edge_jitter(frequency, density, -20e9) == pytest.approx(50e-15, rel=1e-6, abs=0)
    assert noise.edge_jitter(frequency, 4 * density, 20e9) == pytest.approx(100e-15, rel=1e-6, abs=0)


def test_edge_jitter_of_a_capacitive_node_over_its_transition():
    # 1e-23 A^2/Hz into 10 fF for 20 ps: sqrt(1e-23 * 20e-12 / 2) / 10 fF = 1 mV, 50 fs at 20 V/ns
    frequency = np.geomspace(1e3, 1e16, 261)
    density = 1e-23 / (2 * np.pi * frequency * 10e-15) ** 2
    assert noise.edge_jitter(frequency, density, 20e9, 20e-12) == pytest.approx(50e-15, rel=0.01, abs=0)
    assert noise.edge_jitter(frequency, density, 20e9, 80e-12) == pytest.approx(100e-15, rel=0.01, abs=0)


def test_edge_jitter_keeps_the_variance_of_a_wide_node():
    # a resistive node whose pole lies far above 1/(4 pi T) keeps nearly all of its variance, S R / (4 C)
    resistance, capacitance = 1e3, 10e-15
    frequency = np.geomspace(1e3, 1e16, 261)
    density = 1e-23 * resistance ** 2 / (1 + (2 * np.pi * frequency * resistance * capacitance) ** 2)
    whole = np.sqrt(1e-23 * resistance / (4 * capacitance))
    assert noise.edge_jitter(frequency, density, 1.0, 200e-12) == pytest.approx(whole, rel=0.03, abs=0)


def test_edge_jitter_rejects_bad_input():
    frequency = np.geomspace(1e6, 1e10, 5)
    with pytest.raises(MeasurementError):
        noise.edge_jitter(frequency, [1e-18] * 4, 1e10)
    with pytest.raises(MeasurementError):
        noise.edge_jitter(frequency[::-1], [1e-18] * 5, 1e10)
    with pytest.raises(MeasurementError):
        noise.edge_jitter(frequency, [1e-18, -1e-18, 0, 0, 0], 1e10)
    with pytest.raises(MeasurementError):
        noise.edge_jitter(frequency, [1e-18] * 5, 0.0)
    with pytest.raises(MeasurementError):
        noise.edge_jitter(frequency, [1e-18] * 5, 1e10, transition=0.0)
    with pytest.raises(MeasurementError):
        noise.edge_jitter(frequency, [1e-18, np.nan, 0, 0, 0], 1e10)


def test_crystal_floor_as_edge_jitter():
    # -150 dBc/Hz at 100 MHz: sqrt(1e-15 * 1e8) / (2 pi 1e8) = 0.503 ps
    assert noise.crystal_jitter(-150.0, 100e6) == pytest.approx(0.50329e-12, rel=1e-4, abs=0)
    assert noise.crystal_jitter(-140.0, 100e6) == pytest.approx(0.50329e-12 * np.sqrt(10), rel=1e-4, abs=0)
    with pytest.raises(MeasurementError):
        noise.crystal_jitter(-150.0, 0.0)


def test_worse_edge_in_both_orders():
    assert noise.worse_edge(40e-15, 60e-15) == 60e-15
    assert noise.worse_edge(60e-15, 40e-15) == 60e-15
    with pytest.raises(MeasurementError):
        noise.worse_edge(np.nan, 40e-15)
    with pytest.raises(MeasurementError):
        noise.worse_edge(40e-15, -1e-15)


def test_combined_adds_powers():
    assert noise.combined(30e-15, 40e-15) == pytest.approx(50e-15, rel=1e-12, abs=0)
    with pytest.raises(MeasurementError):
        noise.combined(30e-15, -1e-15)
    with pytest.raises(MeasurementError):
        noise.combined(30e-15, np.nan)


def ramp(time, start, stop, low, high):
    return np.interp(time, [start, stop], [low, high])


def test_trace_edge_finds_each_stage_and_its_slew():
    time = np.arange(0, 1e-9, 1e-12)
    waves = {
        "a": ramp(time, 100e-12, 140e-12, 1.8, 0.0),
        "b": ramp(time, 130e-12, 190e-12, 0.0, 1.8),
        "c": ramp(time, 185e-12, 215e-12, 1.8, 0.0),
    }
    # a second, later edge of a that belongs to no path
    waves["a"] = np.where(time > 600e-12, ramp(time, 600e-12, 640e-12, 0.0, 1.8), waves["a"])
    path = noise.trace_edge(time, waves, [noise.Step("a", "fall"), noise.Step("b", "rise"), noise.Step("c", "fall")])
    assert [crossing.moment for crossing in path] == pytest.approx([120e-12, 160e-12, 200e-12], abs=1e-15)
    assert [crossing.slew for crossing in path] == pytest.approx([-45e9, 30e9, -60e9], rel=1e-6, abs=0)
    assert path[1].transition == pytest.approx(30e-12, rel=1e-6, abs=0)


def test_trace_edge_takes_a_coupled_node_that_crosses_late():
    time = np.arange(0, 1e-9, 1e-12)
    waves = {"drive": ramp(time, 100e-12, 140e-12, 0.0, 1.8), "coupled": ramp(time, 101e-12, 141e-12, 1.2, 0.4),
             "out": ramp(time, 110e-12, 150e-12, 0.0, 1.8)}
    path = noise.trace_edge(time, waves, [noise.Step("drive", "rise"), noise.Step("coupled", "fall"),
                                          noise.Step("out", "rise")])
    assert path[0].moment == pytest.approx(120e-12, abs=1e-15)
    assert path[1].moment == pytest.approx(121e-12, abs=1e-15)


def test_trace_edge_differential_step():
    time = np.arange(0, 1e-9, 1e-12)
    waves = {"p": ramp(time, 100e-12, 140e-12, 1.0, 1.8), "n": ramp(time, 100e-12, 140e-12, 1.8, 1.0)}
    (crossing,) = noise.trace_edge(time, waves, [noise.Step("p", "rise", "n")])
    assert crossing.moment == pytest.approx(120e-12, abs=1e-15)
    assert crossing.slew == pytest.approx(40e9, rel=1e-6, abs=0)
    assert crossing.half_swing == pytest.approx(0.8, rel=1e-9, abs=0)


def test_trace_edge_fails_on_a_broken_path():
    time = np.arange(0, 3e-9, 1e-12)
    waves = {"a": ramp(time, 100e-12, 140e-12, 1.8, 0.0), "b": ramp(time, 2.5e-9, 2.54e-9, 0.0, 1.8)}
    with pytest.raises(MeasurementError):
        noise.trace_edge(time, waves, [noise.Step("a", "fall"), noise.Step("b", "rise")])
    with pytest.raises(MeasurementError):
        noise.trace_edge(time, waves, [noise.Step("missing", "fall"), noise.Step("b", "rise")])
    with pytest.raises(MeasurementError):
        noise.trace_edge(time, waves, [noise.Step("a", "rise")])


# Netlists and files

NFET = "sky130_fd_pr__nfet_01v8"

BIAS = f"""
.subckt bias en vdd vss ibias_dco ibias_buf
xmirror ibias_dco ibias_dco vss vss {NFET} w=8 l=1
xup ibias_dco en vdd
+ vdd sky130_fd_pr__pfet_01v8 w=2 l=1
.ends bias
"""

SCHEMATIC_CORE = f"""
.subckt dco_pair tp tn vdd vss ibias en
xtail tail tgate vss vss {NFET} w=8 l=1 m=30 $ comment
xrtg ibias tgate vss sky130_fd_pr__res_high_po_0p35 l=50
xpp tp tn tail vss {NFET} w=48 l=0.15 nf=24
xpn tn tp tail vss {NFET} w=48 l=0.15 nf=24
.ends dco_pair
.subckt coarse_bank tp tn vss c0
xcap tp ap sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xswitch ap c0 vss vss {NFET} w=2 l=0.15
.ends coarse_bank
.subckt dco_core tp tn vdd vss ibias en c0
xpair tp tn vdd vss ibias en dco_pair
xcoarse tp tn vss c0 coarse_bank
.ends dco_core
"""

# Magic's flat core, with a pair finger written source first and merged fingers
DRAWN_CORE = f"""
.subckt dco_core tp tn vdd vss ibias en c0
X0 xcoarse_xbit0_ap c0 vss vss {NFET} w=2 l=0.15 m=3
X2 xpair_tail xpair_tgate vss vss {NFET} w=4 l=1 m=60
X3 tp xcoarse_xbit0_ap sky130_fd_pr__cap_mim_m3_1 w=1 l=1
X13 xpair_tail tn tp vss {NFET} w=2 l=0.15 m=24
X116 tn tp xpair_tail vss {NFET} w=2 l=0.15 m=24
C0 xpair_tail vss 121f
.ends dco_core
"""

DECK = "vanalog vdda 0 1.8\nxbias vdda vdda 0 ibias_dco ibias_buf bias\n" \
       "xcore tp tn vdda 0 ibias_dco vdda c0 dco_core\nxser ck 0 0 vdda vdda ser sky130_fd_sc_hd__clkinv_4\n"


def test_flicker_devices_of_the_schematic():
    pair, behind = noise.flicker_devices(BIAS + SCHEMATIC_CORE + DECK)
    assert pair == [(f"m.xcore.xpair.xpp.m{NFET}", {"d": "tp", "g": "tn", "s": "xcore.xpair.tail", "b": "0"}),
                    (f"m.xcore.xpair.xpn.m{NFET}", {"d": "tn", "g": "tp", "s": "xcore.xpair.tail", "b": "0"})]
    assert [name for name, _ in behind] == [f"m.xbias.xmirror.m{NFET}", "m.xbias.xup.msky130_fd_pr__pfet_01v8",
                                            f"m.xcore.xpair.xtail.m{NFET}", f"m.xcore.xcoarse.xswitch.m{NFET}"]
    assert behind[1][1] == {"d": "ibias_dco", "g": "vdda", "s": "vdda", "b": "vdda"}


def test_flicker_devices_of_a_flat_core_ahead_of_the_wrapper():
    pair, behind = noise.flicker_devices(BIAS + DRAWN_CORE + SCHEMATIC_CORE + DECK)
    assert pair == [(f"m.xcore.x13.m{NFET}", {"d": "xcore.xpair_tail", "g": "tn", "s": "tp", "b": "0"}),
                    (f"m.xcore.x116.m{NFET}", {"d": "tn", "g": "tp", "s": "xcore.xpair_tail", "b": "0"})]
    assert [name for name, _ in behind][2:] == [f"m.xcore.x0.m{NFET}", f"m.xcore.x2.m{NFET}"]
    sides, side_of = noise.parallel_groups(pair)
    assert sides == pair and side_of == [0, 1]
    with pytest.raises(MeasurementError):
        noise.flicker_devices(BIAS + DRAWN_CORE.replace("tn tp xpair_tail", "vss vss xpair_tail")
                              .replace("xpair_tail tn tp", "xpair_tail tn vss") + DECK)


def test_parallel_fingers_share_one_transfer():
    reversed_finger = f"X8 xpair_tail tp tn vss {NFET} w=2 l=0.15\n.ends dco_core"
    pair, _ = noise.flicker_devices(BIAS + DRAWN_CORE.replace(".ends dco_core", reversed_finger) + DECK)
    sides, side_of = noise.parallel_groups(pair)
    assert [name for name, _ in pair] == [f"m.xcore.x{n}.m{NFET}" for n in (13, 116, 8)]
    assert sides == pair[:2] and side_of == [0, 1, 1]
    schematic = [("m.xpp", {"d": "tp", "g": "tn", "s": "tail", "b": "0"}),
                 ("m.xpn", {"d": "tn", "g": "tp", "s": "tail", "b": "0"})]
    assert noise.parallel_groups(schematic) == (schematic, [0, 1])


def test_tail_node_of_either_core(tmp_path):
    for core, tail in ((SCHEMATIC_CORE, "xcore.xpair.tail"), (DRAWN_CORE + SCHEMATIC_CORE, "xcore.xpair_tail")):
        netlist = tmp_path / "cells.spice"
        netlist.write_text(BIAS + core)
        corner = Corner("tt", tmp_path / "header.spice", netlist, tmp_path, 1.8, 27.0, 11.0, "")
        assert noise.dco_decks.tail_node(noise.with_cells(corner, DECK)) == tail


def test_spice_numbers_and_the_coil():
    assert noise.spice_number("1n") == pytest.approx(1e-9, rel=1e-6, abs=0)
    assert noise.spice_number("2.5meg") == pytest.approx(2.5e6, rel=1e-6, abs=0)
    assert noise.spice_number("30f") == pytest.approx(30e-15, rel=1e-6, abs=0)
    assert noise.spice_number("1e-9") == pytest.approx(1e-9, rel=1e-6, abs=0)
    assert noise.coil_half_inductance(".subckt coil tp tn ct vss\n.param half_inductance=1.2n\n") == \
        pytest.approx(1.2e-9, rel=1e-6, abs=0)
    with pytest.raises(MeasurementError):
        noise.spice_number("one")
    with pytest.raises(MeasurementError):
        noise.coil_half_inductance(".subckt coil tp tn ct vss\n")


def test_split_control_and_driven_nodes():
    deck = "title\nvdd vdd 0 1.8\nVclock clock 0 pulse(0 1.8 0)\n.subckt s a b\nvinner a b 0\n.ends\n" \
           "x1 clock out s\n.control\ntran 1p 1n\n.endc\n.end\n"
    circuit = noise.split_control(deck)
    assert ".control" not in circuit and "tran" not in circuit and ".end\n" not in circuit + "\n"
    assert noise.driven_nodes(circuit) == {"0", "vdd", "clock"}
    with pytest.raises(SimulationError):
        noise.split_control(deck.replace(".endc", ".endc\n.control\n.endc"))
    with pytest.raises(SimulationError):
        noise.split_control("title\nr1 a 0 1k\n.end\n")


def write_raw(path, names, rows, points=None):
    header = ["Title: test", "Plotname: Transient Analysis", "Flags: real",
              f"No. Variables: {len(names)}", f"No. Points: {len(rows) if points is None else points}",
              "Variables:"]
    header += [f"\t{index}\t{name}\t{kind}" for index, (name, kind) in enumerate(names)]
    body = b"".join(struct.pack(f"<{len(row)}d", *row) for row in rows)
    path.write_bytes(("\n".join(header) + "\nBinary:\n").encode() + body)


def test_read_raw_keeps_node_voltages(tmp_path):
    names = [("time", "time"), ("v(a)", "voltage"), ("xdut.b", "voltage"), ("i(vdd)", "current"),
             ("m.x1#dbody", "voltage")]
    rows = [(0.0, 0.1, 0.2, 0.3, 0.4), (1e-12, 1.1, 1.2, 1.3, 1.4), (2e-12, 2.1, 2.2, 2.3, 2.4)]
    write_raw(tmp_path / "run.raw", names, rows)
    time, waves = noise.read_raw(tmp_path / "run.raw")
    assert time == pytest.approx([0.0, 1e-12, 2e-12], rel=1e-6, abs=0)
    assert set(waves) == {"a", "xdut.b"}
    assert waves["xdut.b"] == pytest.approx([0.2, 1.2, 2.2], rel=1e-6, abs=0)


def test_read_raw_fails_on_missing_or_garbled_files(tmp_path):
    with pytest.raises(SimulationError):
        noise.read_raw(tmp_path / "none.raw")
    names = [("time", "time"), ("v(a)", "voltage")]
    write_raw(tmp_path / "short.raw", names, [(0.0, 0.1), (1e-12, 1.1)], points=3)
    with pytest.raises(SimulationError):
        noise.read_raw(tmp_path / "short.raw")
    (tmp_path / "text.raw").write_text("Title: test\nNo. Variables: 2\nValues:\n")
    with pytest.raises(SimulationError):
        noise.read_raw(tmp_path / "text.raw")


def test_printed_series_keeps_order_and_count():
    text = "white_0 = 1e-22\nonoise.m.x1.1overf = 2.0e-24\nnoise\nONOISE.M.X1.1OVERF = 3.5e-24\n"
    assert noise.printed_series(text, "onoise.m.x1.1overf", 2) == pytest.approx([2.0e-24, 3.5e-24], rel=1e-6, abs=0)
    with pytest.raises(MeasurementError):
        noise.printed_series(text, "onoise.m.x1.1overf", 3)
    with pytest.raises(MeasurementError):
        noise.printed_series("onoise.m.x1.1overf 2.0e-24\n", "onoise.m.x1.1overf", 1)
