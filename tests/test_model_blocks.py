from pathlib import Path

import numpy as np
import pytest

from txpll import dco
from txpll.measure import MeasurementError
from txpll.spice import Corner

UNIT = 0.6e-15


def corner(tmp_path):
    return Corner("tt", Path("header.spice"), Path("netlist.spice"), tmp_path, 1.8, 27, 11, "")


def test_fine_bank_values_split_curve_and_mismatch():
    # A shrinking curve, with unit 5 large and unit 9 small in this instance
    curve = np.concatenate(([0.0], np.cumsum(UNIT * (1 - 0.003 * np.arange(16)))))
    deviation = np.zeros(16)
    deviation[5], deviation[9] = 0.02e-15, -0.01e-15
    base = 0.59e-12
    thermometer = base + curve + np.concatenate(([0.0], np.cumsum(deviation)))
    lone = base + curve[1] + deviation
    fine, found = dco.fine_bank_values(thermometer, lone)
    assert found == pytest.approx(deviation, abs=1e-21)
    assert fine == pytest.approx(np.diff(curve), abs=1e-21)


def test_fine_bank_values_reject_garbled_input():
    good = 0.59e-12 + UNIT * np.arange(17)
    with pytest.raises(MeasurementError):
        dco.fine_bank_values(good[:16], good[1:] - 0 * good[0])
    with pytest.raises(MeasurementError):
        dco.fine_bank_values(good, np.full(16, np.nan))
    with pytest.raises(MeasurementError):
        dco.fine_bank_values(good[::-1], good[:16])


def test_bank_deck_keeps_one_instance_of_each_bank(tmp_path):
    text = dco.bank_deck(corner(tmp_path))
    assert text.count(" fine_bank") == 1 and text.count(" coarse_bank") == 1
    assert text.count("ac lin 1") == 1 + 9 + 17 + 16
    assert "print c_fine_unit15 >>" in text and "print c_coarse_bit8 >>" in text


def circuits_text():
    root = Path(__file__).resolve().parent.parent / "circuits"
    return "\n".join(path.read_text() for path in sorted(root.glob("*.spice")))


def test_transient_deck_sets_the_temperature_after_the_header(tmp_path):
    text = dco.transient_deck(corner(tmp_path), 256, 8, "out.txt", circuits_text(), temperature=47)
    assert text.index(".temp 47") > text.index(".include netlist.spice")
    assert ".temp" not in dco.transient_deck(corner(tmp_path), 256, 8, "out.txt", circuits_text())


def test_transient_deck_writes_the_schematic_tail_and_switch_nodes(tmp_path):
    text = dco.transient_deck(corner(tmp_path), 256, 8, "out.txt", circuits_text())
    assert "save v(tp) v(tn) @m.xcore.xpair.xtail.msky130_fd_pr__nfet_01v8[id] v(xcore.xpair.tail) " in text
    assert "let tail_current = @m.xcore.xpair.xtail.msky130_fd_pr__nfet_01v8[id]\n" in text
    written = next(line for line in text.splitlines() if line.startswith("wrdata")).split()[2:]
    assert written[:4] == ["v(tp)", "v(tn)", "tail_current", "v(xcore.xpair.tail)"]
    assert written[4:6] == ["v(xcore.xcoarse.xbit0.ap)", "v(xcore.xcoarse.xbit0.an)"]
    assert written[-1] == "v(xcore.xfine.xunit15.an)"
    assert len(written) == 4 + len(dco.switch_paths())
