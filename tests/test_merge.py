"""Known answers for layout/merge.py, the reduction of the extracted core."""

import os
import subprocess
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "layout"))
import merge  # noqa: E402

SCRIPT = os.path.join(os.path.dirname(__file__), "..", "layout", "merge.py")
CASES = os.path.join(os.path.dirname(__file__), "cases")


def netlist(*cards):
    return [".subckt core a b g s vss", *cards, ".ends core"]


def devices(lines):
    return [line for line in lines if merge.MOS.match(line)]


def fields(line):
    return dict(field.split("=", 1) for field in line.split()[6:])


def test_fingers_with_swapped_ends_merge():
    lines = merge.merge(netlist(
        "X1 a g s vss sg13_lv_nmos ad=0.38p pd=2.38u as=0.5p ps=3u w=2u l=0.13u",
        "X2 s g a vss sg13_lv_nmos ad=0.4p pd=2.4u as=0.38p ps=2.38u w=2u l=0.13u",
        "X3 a g s vss sg13_lv_nmos ad=0.38p pd=2.38u as=0.4p ps=2.4u w=2u l=0.13u"))
    (line,) = devices(lines)
    values = fields(line)
    assert line.split()[1:5] == ["a", "g", "s", "vss"]
    # copies of one finger, never one device of ng fingers (the kit divides cfrw by ng)
    assert values["m"] == "3" and values["w"] == "2u" and values["l"] == "0.13u"
    assert "ng" not in values
    # per finger, drain side a: (0.38 + 0.38 (X2's source) + 0.38) / 3; source side s:
    # (0.5 + 0.4 + 0.4) / 3
    assert float(values["ad"][:-1]) == pytest.approx(0.38)
    assert float(values["as"][:-1]) == pytest.approx(1.3 / 3)
    assert float(values["ps"][:-1]) == pytest.approx(7.8 / 3)


def test_finger_without_junctions_stays_apart():
    # the kit computes junctions for a finger given none, so it is no copy of the others
    lines = merge.merge(netlist(
        "X1 a g s vss sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.13u",
        "X2 a g s vss sg13_lv_nmos ad=0.38p pd=2.38u as=0 ps=0 w=2u l=0.13u"))
    assert len(devices(lines)) == 2


def test_different_gate_or_length_stays_apart():
    lines = merge.merge(netlist(
        "X1 a g s vss sg13_lv_nmos w=2u l=0.13u",
        "X2 a b s vss sg13_lv_nmos w=2u l=0.13u",
        "X3 a g s vss sg13_lv_nmos w=2u l=0.5u",
        "X4 a g s vss sg13_lv_pmos w=2u l=0.13u"))
    assert len(devices(lines)) == 4


def test_shorted_dummy_dropped():
    lines = merge.merge(netlist("X1 vss vss vss vss sg13_lv_nmos w=2u l=0.13u",
                                "X2 a g s vss sg13_lv_nmos w=2u l=0.13u"))
    assert len(devices(lines)) == 1


def test_garbled_size_fails():
    with pytest.raises(merge.NetlistError, match="not a number"):
        merge.merge(netlist("X1 a g s vss sg13_lv_nmos w=2x l=0.13u"))


def test_two_subcircuits_fail():
    with pytest.raises(merge.NetlistError, match="2 subcircuits"):
        merge.merge(netlist() + netlist())


def capacitance(lines, a, b):
    key = tuple(sorted((a, b)))
    return sum(merge.number(line.split()[3]) for line in lines
               if merge.CAP.match(line) and tuple(sorted(line.split()[1:3])) == key)


def test_island_becomes_its_mesh():
    lines, count = merge.eliminate_islands(netlist(
        "Cw0 a island 1e-15", "Cw1 island b 3e-15", "Cw2 a b 1e-15",
        "Rfloat0 island 0 1e15"))
    assert count == 1
    assert capacitance(lines, "a", "b") == pytest.approx(1e-15 + 0.75e-15)
    assert not any("island" in line for line in lines)


def test_chain_of_islands_in_series():
    lines, _ = merge.eliminate_islands(netlist(
        "Cw0 a first 2e-15", "Cw1 first second 2e-15", "Cw2 second b 2e-15",
        "Rfloat0 first 0 1e15", "Rfloat1 second 0 1e15"))
    assert capacitance(lines, "a", "b") == pytest.approx(2e-15 / 3)


def test_island_on_a_device_fails():
    with pytest.raises(merge.NetlistError, match="floating node island"):
        merge.eliminate_islands(netlist("X1 island g s vss sg13_lv_nmos w=2u l=0.13u",
                                        "Rfloat0 island 0 1e15"))


def test_missing_input_exits_nonzero(tmp_path):
    result = subprocess.run([sys.executable, SCRIPT, str(tmp_path / "none.spice"),
                             str(tmp_path / "out.spice")], capture_output=True, text=True)
    assert result.returncode == 1 and "No such file" in result.stderr


def test_small_capacitors_summed_then_dropped():
    lines, (count, dropped, total) = merge.drop_small(netlist(
        "Cw0 a b 6e-18", "Cw1 b a 6e-18", "Cw2 a g 4e-18", "Cw3 g s 1e-15"))
    assert capacitance(lines, "a", "b") == pytest.approx(12e-18)
    assert capacitance(lines, "a", "g") == 0
    assert count == 1 and dropped == pytest.approx(4e-18) and total == pytest.approx(1.016e-15)


@pytest.mark.parametrize("model", ["rppd", "rhigh"])
def test_chain_of_resistor_segments_is_kept(model):
    # a plate resistor drawn as three segments: every segment, joint and joint capacitor stays
    lines, islands, _ = merge.reduce(netlist(
        f"X1 a mid1 vss {model} l=10u w=0.5u", f"X2 mid1 mid2 vss {model} l=10u w=0.5u",
        f"X3 mid2 b vss {model} l=10u w=0.5u", "Cw0 mid1 vss 2e-15", "Cw1 mid2 g 4e-15",
        "Cw2 mid1 body 1e-15", "Cw3 body vss 1e-15", "Rfloat0 body 0 1e15"))
    resistors = [line.split()[1:3] for line in lines if merge.RESISTOR.match(line)]
    assert resistors == [["a", "mid1"], ["mid1", "mid2"], ["mid2", "b"]]
    assert all(f" {model} l=10u" in line for line in lines if merge.RESISTOR.match(line))
    assert islands == 1
    assert capacitance(lines, "mid1", "vss") == pytest.approx(2e-15 + 0.5e-15)
    assert capacitance(lines, "mid2", "g") == pytest.approx(4e-15)


def test_plate_chain_case(tmp_path):
    out = tmp_path / "reduced.spice"
    result = subprocess.run([sys.executable, SCRIPT, os.path.join(CASES, "plate_chain.spice"),
                             str(out)], capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert ("3 transistors into 1, 3 floating nodes eliminated, 3 resistors kept, "
            "1 capacitors under 10 aF") in result.stdout
    lines = out.read_text().splitlines()
    (switch,) = devices(lines)
    assert fields(switch)["m"] == "2" and fields(switch)["w"] == "2u"
    resistors = [line.split()[1:3] for line in lines if merge.RESISTOR.match(line)]
    assert resistors == [["platep", "mid1"], ["mid1", "mid2"], ["mid2", "platebias"]]
    assert all(" rhigh l=10u" in line for line in lines if merge.RESISTOR.match(line))
    # each body's 1 fF to vss in series with its 0.2 fF to each end: 1 * 0.2 / 1.4 fF
    series = 1e-15 * 2e-16 / 1.4e-15
    assert capacitance(lines, "platep", "vss") == pytest.approx(series)
    assert capacitance(lines, "mid1", "vss") == pytest.approx(3e-16 + 2 * series)
    assert capacitance(lines, "mid1", "mid2") == pytest.approx(2e-16 * 2e-16 / 1.4e-15)
    assert capacitance(lines, "platep", "platen") == 0
    assert not any("body" in line for line in lines)
