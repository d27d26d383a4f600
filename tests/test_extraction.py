import itertools
from pathlib import Path

import pytest

from txpll import extraction
from txpll.extraction import NetlistError, merge_counted, merge_parallel

CASES = Path(__file__).parent / "cases"
NFET = "sky130_fd_pr__nfet_01v8"
MIM = "sky130_fd_pr__cap_mim_m3_1"


def cell(*lines):
    return "\n".join([".subckt cell a b g vss"] + list(lines) + [".ends cell"]) + "\n"


def parameters(line):
    return dict(token.split("=") for token in line.split() if "=" in token)


def devices(text):
    return [line for line in text.splitlines() if line[:1] in "Xx"]


# fingers

def test_alternating_fingers_merge_with_oriented_means():
    text = cell(f"X1 a g b vss {NFET} ad=0.8 pd=5 as=0.3 ps=2 w=2 l=0.15",
                f"X2 b g a vss {NFET} ad=0.3 pd=2 as=0.4 ps=3 w=2 l=0.15",
                f"X3 a g b vss {NFET} ad=0.4 pd=3 as=0.3 ps=2 w=2 l=0.15",
                f"X4 b g a vss {NFET} ad=0.6 pd=4 as=0.4 ps=3 w=2 l=0.15")
    [line] = devices(merge_parallel(text))
    assert line.split()[:6] == ["X1", "a", "g", "b", "vss", NFET]
    values = parameters(line)
    assert values["m"] == "4"
    assert float(values["ad"]) == pytest.approx(0.5, abs=1e-12)
    assert float(values["as"]) == pytest.approx(0.375, abs=1e-12)
    assert float(values["pd"]) == pytest.approx(3.5, abs=1e-12)
    assert float(values["ps"]) == pytest.approx(2.5, abs=1e-12)
    assert (values["w"], values["l"]) == ("2", "0.15")


def test_existing_multipliers_weight_the_means():
    text = cell(f"X1 a g b vss {NFET} ad=1 pd=4 as=2 ps=6 w=2 l=0.15 m=3",
                f"X2 b g a vss {NFET} ad=1 pd=4 as=3 ps=8 w=2 l=0.15")
    [line] = devices(merge_parallel(text))
    values = parameters(line)
    assert values["m"] == "4"
    assert float(values["ad"]) == pytest.approx((3 * 1 + 3) / 4)
    assert float(values["as"]) == pytest.approx((3 * 2 + 1) / 4)
    assert float(values["pd"]) == pytest.approx((3 * 4 + 8) / 4)
    assert float(values["ps"]) == pytest.approx((3 * 6 + 4) / 4)


def test_fingers_split_over_continuation_lines_merge():
    text = cell(f"X1 a g b vss {NFET} ad=0.5 pd=3 as=0.5 ps=3", "+ w=2 l=0.15",
                f"X2 b g a vss {NFET} ad=0.5 pd=3 as=0.5 ps=3 w=2 l=0.15")
    [line] = devices(merge_parallel(text))
    assert parameters(line)["m"] == "2"


DIFFERENT = [
    (f"X1 a g b vss {NFET} ad=1 pd=4 as=1 ps=4 w=2 l=0.15", f"X2 a g b vss {NFET} ad=1 pd=4 as=1 ps=4 w=1 l=0.15"),
    (f"X1 a g b vss {NFET} ad=1 pd=4 as=1 ps=4 w=2 l=0.15", f"X2 b g a vss {NFET} ad=1 pd=4 as=1 ps=4 w=2 l=0.5"),
    (f"X1 a g b vss {NFET} ad=1 pd=4 as=1 ps=4 w=2 l=0.15", f"X2 a b g vss {NFET} ad=1 pd=4 as=1 ps=4 w=2 l=0.15"),
    (f"X1 a g b vss {NFET} ad=1 pd=4 as=1 ps=4 w=2 l=0.15", f"X2 a g b b {NFET} ad=1 pd=4 as=1 ps=4 w=2 l=0.15"),
    (f"X1 a g b vss {NFET} ad=1 pd=4 as=1 ps=4 w=2 l=0.15", f"X2 a g vss vss {NFET} ad=1 pd=4 as=1 ps=4 w=2 l=0.15"),
    (f"X1 a g b vss {NFET} ad=1 pd=4 as=1 ps=4 w=2 l=0.15",
     f"X2 b g a vss sky130_fd_pr__nfet_01v8_lvt ad=1 pd=4 as=1 ps=4 w=2 l=0.15"),
    (f"X1 a g b vss {NFET} ad=1 pd=4 as=1 ps=4 w=2 l=0.15", f"X2 a g b vss {NFET} ad=1 pd=4 as=1 ps=4 w=2 l=0.15 nf=2"),
]


@pytest.mark.parametrize("pair", DIFFERENT, ids=["w", "l", "gate", "bulk", "nets", "model", "nf"])
@pytest.mark.parametrize("order", [0, 1])
def test_different_fingers_stay_apart(pair, order):
    lines = pair if order == 0 else pair[::-1]
    text = cell(*lines)
    assert merge_parallel(text) == text


def test_shorted_dummies_stay():
    text = cell(f"X1 vss vss vss vss {NFET} ad=1.16 pd=8.58 as=12.5 ps=90.2 w=4 l=1",
                f"X2 vss vss vss vss {NFET} ad=0.58 pd=4.29 as=0 ps=0 w=4 l=1",
                f"X3 a g a vss {NFET} ad=0.58 pd=4.29 as=0 ps=0 w=4 l=1",
                f"X4 a g a vss {NFET} ad=0.58 pd=4.29 as=0 ps=0 w=4 l=1")
    assert merge_parallel(text) == text


# capacitors and resistors

def test_mims_merge_with_m_and_mult():
    text = cell(f"X1 a vss {MIM} l=1.42 w=1.42",
                f"X2 b vss {MIM} l=1.42 w=1.42",
                f"X3 a vss {MIM} l=1.42 w=1.42 m=2",
                f"X4 vss a {MIM} l=1.42 w=1.42",
                f"X5 a vss {MIM} l=1.45 w=1.45",
                f"X6 a vss {MIM} l=1.42 w=1.42")
    assert devices(merge_parallel(text)) == [f"X1 a vss {MIM} l=1.42 w=1.42 m=4 mult=4",
                                             f"X2 b vss {MIM} l=1.42 w=1.42",
                                             f"X4 vss a {MIM} l=1.42 w=1.42",
                                             f"X5 a vss {MIM} l=1.45 w=1.45"]


def test_resistors_and_parasitics_untouched():
    text = cell("X1 a b vss sky130_fd_pr__res_high_po_0p35 l=12.5",
                "X2 a b vss sky130_fd_pr__res_high_po_0p35 l=12.5",
                "Cw0 a b 2.9626e-16",
                "Cw1 a b 2.9626e-16",
                "R0 a b 12.5")
    assert merge_parallel(text) == text


# refused input

BROKEN = [
    f"X1 a g b {NFET} ad=1 pd=4 as=1 ps=4 w=2 l=0.15",
    f"X1 a {MIM} l=1.42 w=1.42",
    "X1 a b sky130_fd_pr__res_high_po_0p35 l=12.5",
    f"X1 a g b vss {NFET} ad=1 pd=4 as=1 ps=4 w= l=0.15",
    f"X1 a g b vss {NFET} ad=1 pd=4 as=1 ps=4 =2 l=0.15",
    f"X1 a g b vss {NFET} ad=1 pd=4 as=1 ps=4 w=2x l=0.15",
    f"X1 a g b vss {NFET} ad=1 pd=4 as=1 ps=4 w=2 l=0.15 vss",
    f"X1 a g b vss {NFET} ad=1 pd=4 w=2 l=0.15",
    f"X1 a g b vss {NFET} w=2 l=0.15 m=1.5",
    f"X1 a g b vss {NFET} w=2 l=0.15 w=3",
    "X1 a g b vss nfet w=2 l=0.15",
    "X1 a b c d sky130_fd_pr__npn_05v5_w1p00l1p00",
    "X1 a b",
    "M1 a g b vss nfet w=2 l=0.15",
    "Q1 a b c npn",
    "L1 a b 1n",
    "Cw0 a b",
    "Cw0 a b 1f 2f",
    "Cw0 a b fF",
    ".param units=4",
]


@pytest.mark.parametrize("line", BROKEN)
def test_unknown_or_garbled_lines_fail(line):
    with pytest.raises(NetlistError, match="line 2"):
        merge_parallel(cell(line))


def test_broken_structure_fails():
    device = f"X1 a vss {MIM} l=1.42 w=1.42"
    for text, number in [(f".subckt cell a vss\n{device}\n", None),
                         (f"{device}\n.ends cell\n", 2),
                         (f".subckt cell a vss\n.subckt inner a\n.ends inner\n.ends cell\n", 2),
                         (f".subckt cell a vss\n{device}\n{device}\n.ends cell\n", 3),
                         ("* title\n\n+ w=2\n", 3)]:
        with pytest.raises(NetlistError, match=f"line {number}" if number else "not closed"):
            merge_parallel(text)


@pytest.mark.parametrize("text", ["", "* extracted by Magic\n.subckt cell a vss\nCw0 a vss 1e-15\n.ends cell\n"])
def test_netlist_without_devices_fails(text):
    with pytest.raises(NetlistError, match="no devices"):
        merge_parallel(text)


def test_command_without_input_fails(tmp_path):
    with pytest.raises(SystemExit, match="missing.spice"):
        extraction.main([str(tmp_path / "missing.spice"), str(tmp_path / "out.spice")])
    assert not (tmp_path / "out.spice").exists()


# small realistic cell

def test_extracted_pair():
    text = (CASES / "extracted_pair.spice").read_text()
    merged, count, groups = merge_counted(text)
    assert (count, groups) == (12, 5)
    assert (len(text.splitlines()), len(merged.splitlines())) == (26, 18)
    assert [line.split()[0] for line in devices(merged)] == ["X0", "X1", "X4", "X5", "X8", "X9", "X10", "X12", "X15"]

    lines = {line.split()[0]: line for line in devices(merged)}
    assert lines["X0"].split()[1:4] == ["tail", "bias", "vss"]
    assert parameters(lines["X0"]) == {"ad": "0.58", "pd": "4.29", "as": "1.16", "ps": "8.58",
                                       "w": "4", "l": "1", "m": "3"}
    pair = parameters(lines["X1"])
    assert pair["m"] == "3"
    assert float(pair["ad"]) == pytest.approx((0.62 + 0.33 + 0.33) / 3)
    assert float(pair["pd"]) == pytest.approx((4.62 + 2.33 + 2.33) / 3)
    assert parameters(lines["X5"])["as"] == "0.62"
    assert lines["X9"].endswith("m=2 mult=2")
    assert [line for line in merged.splitlines() if line.startswith("C")] == \
        [line for line in text.splitlines() if line.startswith("C")]


def test_junction_totals_kept():
    text = (CASES / "extracted_pair.spice").read_text()

    def totals(netlist):
        result = {}
        for line in devices(netlist.replace("\n+", "")):
            fields = line.split()
            if fields[5] != NFET or fields[1] == fields[3]:
                continue
            values = parameters(line)
            count = int(values.get("m", 1))
            drain, source = sorted((fields[1], fields[3]))
            flip = fields[1] != drain
            key = (fields[2], drain, source)
            area = result.setdefault(key, [0.0, 0.0])
            area[0] += count * float(values["as" if flip else "ad"])
            area[1] += count * float(values["ad" if flip else "as"])
        return result

    before, after = totals(text), totals(merge_parallel(text))
    assert before.keys() == after.keys()
    for key in before:
        assert after[key] == pytest.approx(before[key], rel=1e-11)


def test_output_is_repeatable():
    text = (CASES / "extracted_pair.spice").read_text()
    once = merge_parallel(text)
    assert merge_parallel(text) == once
    assert merge_parallel(once) == once


def test_command(tmp_path, capsys):
    target = tmp_path / "pair.spice"
    extraction.main([str(CASES / "extracted_pair.spice"), str(target)])
    assert target.read_text() == merge_parallel((CASES / "extracted_pair.spice").read_text())
    assert "12 devices merged into 5; 16 devices in, 9 out" in capsys.readouterr().out


def test_every_order_of_four_fingers_gives_the_same_totals():
    fingers = [f"X{index} {nets} vss {NFET} ad={ad} pd=4 as={source} ps=4 w=2 l=0.15"
               for index, (nets, ad, source) in enumerate([("a g b", 0.8, 0.3), ("b g a", 0.3, 0.4),
                                                            ("a g b", 0.4, 0.3), ("b g a", 0.6, 0.4)])]
    for order in itertools.permutations(fingers):
        [line] = devices(merge_parallel(cell(*order)))
        values = parameters(line)
        drain_is_a = line.split()[1] == "a"
        area_a = float(values["ad" if drain_is_a else "as"]) * 4
        area_b = float(values["as" if drain_is_a else "ad"]) * 4
        assert (area_a, area_b) == (pytest.approx(2.0), pytest.approx(1.5))
