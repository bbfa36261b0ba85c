"""LU.b and wide-line spacing of layout/rules.py on small GDS cases built here."""

import functools
import math
import os
import pathlib
import struct
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "layout" / "rules.py"
CASES = ROOT / "tests" / "cases"

ACTIV, CONT, PSD, NWELL = (1, 0), (6, 0), (14, 0), (31, 0)
METALS = {"Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0), "Metal4": (50, 0),
          "Metal5": (67, 0), "TopMetal2": (134, 0)}
IND = (27, 0)
TOP = "rules_case"


@functools.cache
def klayout_python():
    for python in (sys.executable, os.environ.get("PYTHON_EXE"), "/opt/eda/bin/python"):
        try:
            if python and subprocess.run([python, "-c", "import klayout.db"],
                                         capture_output=True).returncode == 0:
                return python
        except OSError:
            continue
    pytest.fail("no Python with the klayout module: neither python3 nor $PYTHON_EXE")


# GDS written by hand, so the cases need no klayout here

def record(kind, data=b""):
    return struct.pack(">HH", 4 + len(data), kind) + data


def real8(value):
    exponent, mantissa = 64, value
    while mantissa < 1 / 16:
        exponent, mantissa = exponent - 1, mantissa * 16
    return struct.pack(">Q", (exponent << 56) | round(mantissa * 2 ** 56))


def name(text):
    data = text.encode()
    return data + b"\0" * (len(data) % 2)


def write_gds(path, cells):
    """cells: {name: [(layer, x1, y1, x2, y2) in um]}, on a 1 nm grid."""
    date = struct.pack(">12H", 2025, 1, 1, 0, 0, 0, 2025, 1, 1, 0, 0, 0)
    data = record(0x0002, struct.pack(">H", 600)) + record(0x0102, date)
    data += record(0x0206, name("rules")) + record(0x0305, real8(1e-3) + real8(1e-9))
    for cell, boxes in cells.items():
        data += record(0x0502, date) + record(0x0606, name(cell))
        for (layer, datatype), *box in boxes:
            x1, y1, x2, y2 = (round(value * 1000) for value in box)
            points = [x1, y1, x2, y1, x2, y2, x1, y2, x1, y1]
            data += record(0x0800) + record(0x0D02, struct.pack(">h", layer))
            data += record(0x0E02, struct.pack(">h", datatype))
            data += record(0x1003, struct.pack(">10i", *points)) + record(0x1100)
        data += record(0x0700)
    path.write_bytes(data + record(0x0400))
    return path


def run(path, *options):
    result = subprocess.run([klayout_python(), str(SCRIPT), str(path), *options],
                            capture_output=True, text=True)
    figures, violations = {}, []
    for line in result.stdout.splitlines():
        if " = " in line:
            key, value = line.split(" = ")
            figures[key] = float(value)
        else:
            violations.append(line)
    return result.returncode, figures, violations


def check(tmp_path, boxes):
    return run(write_gds(tmp_path / "case.gds", {TOP: boxes}))


# LU.b cases

def tie(x, y):
    """Substrate tie of 1 um Activ with one contact, lower left at (x, y)."""
    return [(ACTIV, x, y, x + 1, y + 1), (PSD, x - 0.2, y - 0.2, x + 1.2, y + 1.2),
            (CONT, x + 0.42, y + 0.42, x + 0.58, y + 0.58)]


def island(x, y, width=1.0):
    return [(ACTIV, x, y, x + width, y + 1)]


@pytest.mark.parametrize("far, fails", [(19.9, False), (20.2, True)])
def test_lu_b_island_beside_tie(tmp_path, far, fails):
    # island's far edge at far um from the tie's edge
    status, figures, violations = check(tmp_path, tie(0, 0) + island(far, 0))
    assert status == (1 if fails else 0)
    assert figures["lu_b_violations"] == (1 if fails else 0)
    assert figures["lu_b_worst_um"] == pytest.approx(far, abs=0.005)
    assert len(violations) == (1 if fails else 0)


@pytest.mark.parametrize("dx, dy, fails", [
    (14.0, 14.0, False),    # 19.80 um at 45 degrees
    (14.3, 14.3, True),     # 20.22 um
    (15.92, 11.94, False),  # 19.90 um at 37 degrees, between the corners of a coarse circle
    (16.16, 12.12, True),   # 20.20 um
])
def test_lu_b_is_euclidean(tmp_path, dx, dy, fails):
    # island's far corner dx, dy from the tie's corner
    status, figures, _ = check(tmp_path, tie(0, 0) + island(dx, dy))
    assert status == (1 if fails else 0)
    assert figures["lu_b_worst_um"] == pytest.approx((dx ** 2 + dy ** 2) ** 0.5, abs=0.01)


def test_lu_b_every_part_of_a_long_region(tmp_path):
    # near end 2 um from the tie, far end 25 um
    status, figures, violations = check(tmp_path, tie(0, 0) + island(3, 0, width=23))
    assert status == 1
    assert figures["lu_b_worst_um"] == pytest.approx(25.0, abs=0.005)
    assert "LU.b" in violations[0] and "25.000" in violations[0]


def test_lu_b_tie_needs_contact(tmp_path):
    bare = [box for box in tie(0, 0) if box[0] != CONT]
    status, figures, _ = check(tmp_path, bare + island(5, 0))
    assert status == 1
    assert figures["lu_b_ties"] == 0
    assert figures["lu_b_worst_um"] == math.inf


def test_lu_b_tie_in_nwell_is_no_tie(tmp_path):
    status, figures, _ = check(tmp_path, tie(0, 0) + [(NWELL, -1, -1, 2, 2)] + island(5, 0))
    assert status == 1
    assert figures["lu_b_ties"] == 0


def test_lu_b_pplus_and_nwell_regions_not_checked(tmp_path):
    pplus = island(40, 0) + [(PSD, 39.8, -0.2, 41.2, 1.2)]
    in_well = island(0, 40) + [(NWELL, -1, 39, 2, 42)]
    status, figures, _ = check(tmp_path, tie(0, 0) + pplus + in_well + island(10, 0))
    assert status == 0
    assert figures["lu_b_nplus_regions"] == 1


def test_lu_b_ring_tie_does_not_cover_its_inside(tmp_path):
    # 1 um ring, inner edges at 30 um from the centre; pSD on the ring alone
    ring = [(-31, -31, 31, -30), (-31, 30, 31, 31), (-31, -30, -30, 30), (30, -30, 31, 30)]
    boxes = [(ACTIV, *box) for box in ring] + [(PSD, *box) for box in ring]
    boxes += [(CONT, -0.08, 30.42, 0.08, 30.58)] + island(-0.5, -0.5)
    status, figures, _ = check(tmp_path, boxes)
    assert status == 1
    assert figures["lu_b_worst_um"] == pytest.approx(30.0, abs=0.005)


@pytest.mark.parametrize("order", ["near first", "far first"])
def test_lu_b_worst_in_either_order(tmp_path, order):
    near, far = island(20.5, 0), island(-22.5, 0)
    boxes = tie(0, 0) + (near + far if order == "near first" else far + near)
    status, figures, violations = check(tmp_path, boxes)
    assert status == 1
    assert figures["lu_b_violations"] == 2
    assert figures["lu_b_worst_um"] == pytest.approx(22.5, abs=0.005)
    assert "22.500" in violations[0] and "20.500" in violations[1]


# wide-line spacing cases

def pair(layer, width, space, run, length=None):
    """Two lines of width, space apart, overlapping over run (um)."""
    length = length or max(run, width) + 2
    offset = length - run
    return [(METALS[layer], 0, 0, length, width),
            (METALS[layer], offset, width + space, offset + length, 2 * width + space)]


def shifted(boxes, dx):
    return [(layer, x1 + dx, y1, x2 + dx, y2) for layer, x1, y1, x2, y2 in boxes]


def space_case(tmp_path, boxes):
    status, figures, violations = check(tmp_path, boxes)
    assert figures["wide_space_violations"] == len(violations)
    return status, figures, violations


@pytest.mark.parametrize("layer", ["Metal2", "Metal3", "Metal4", "Metal5"])
@pytest.mark.parametrize("space, fails", [(0.23, True), (0.25, False)])
def test_metal_n_wide_line(tmp_path, layer, space, fails):
    status, figures, violations = space_case(tmp_path, pair(layer, 0.5, space, 2))
    assert status == (1 if fails else 0)
    assert figures[f"wide_space_{layer.lower()}"] == (1 if fails else 0)
    assert figures["wide_space_violations"] == (1 if fails else 0)
    if fails:
        assert violations[0].startswith(f"{layer} M{layer[-1]}.e") and "0.230" in violations[0]


@pytest.mark.parametrize("width, space, fails", [
    (0.32, 0.21, True),    # wider than 0.3: the Metal1 width, not Metal2's 0.39
    (0.32, 0.23, False),   # 0.22 on Metal1, not 0.24
    (0.3, 0.21, False),    # exactly 0.3 is not wider
])
def test_metal1_wide_line(tmp_path, width, space, fails):
    status, figures, _ = space_case(tmp_path, pair("Metal1", width, space, 2))
    assert status == (1 if fails else 0)
    assert figures["wide_space_metal1"] == (1 if fails else 0)


@pytest.mark.parametrize("width, run, fails", [
    (0.3, 2, False),     # narrow line
    (0.39, 2, False),    # exactly 0.39 is not wider
    (0.4, 2, True),
    (0.5, 0.9, False),   # short run
    (0.5, 1.0, False),   # run must be above 1 um
    (0.5, 1.1, True),
])
def test_metal2_width_and_run(tmp_path, width, run, fails):
    status, figures, _ = space_case(tmp_path, pair("Metal2", width, 0.23, run))
    assert status == (1 if fails else 0)
    assert figures["wide_space_metal2"] == (1 if fails else 0)


def test_one_wide_line_is_enough(tmp_path):
    wide = (METALS["Metal2"], 0, 0, 3, 0.5)
    narrow = (METALS["Metal2"], 0, 0.73, 3, 0.93)
    status, figures, _ = space_case(tmp_path, [wide, narrow])
    assert status == 1
    assert figures["wide_space_metal2"] == 1


@pytest.mark.parametrize("layer", list(METALS)[:5])
@pytest.mark.parametrize("width, space, run, fails", [
    (11, 0.55, 12, True),
    (11, 0.65, 12, False),
    (9.5, 0.55, 12, False),   # not wider than 10 um
    (11, 0.55, 9.5, False),   # run not above 10 um
])
def test_ten_micron_rule(tmp_path, layer, width, space, run, fails):
    status, figures, violations = space_case(tmp_path, pair(layer, width, space, run))
    assert status == (1 if fails else 0)
    assert figures[f"wide_space_{layer.lower()}"] == (1 if fails else 0)
    if fails:
        assert ".f at" in violations[0] and "0.550" in violations[0]


@pytest.mark.parametrize("width, space, run, fails", [
    (6, 4.9, 60, True),
    (6, 5.1, 60, False),
    (6, 4.9, 40, False),
    (4.5, 4.9, 60, False),
])
def test_topmetal2_wide_line(tmp_path, width, space, run, fails):
    status, figures, _ = space_case(tmp_path, pair("TopMetal2", width, space, run))
    assert status == (1 if fails else 0)
    assert figures["wide_space_topmetal2"] == (1 if fails else 0)


def test_topmetal2_under_inductor_marker_still_checked(tmp_path):
    # the kit's deck skips IND; the coil is the line the project must check
    boxes = pair("TopMetal2", 6, 4.9, 60) + [(IND, -5, -5, 70, 25)]
    status, figures, _ = space_case(tmp_path, boxes)
    assert status == 1
    assert figures["wide_space_topmetal2"] == 1


def test_rule_on_its_own_layer_only(tmp_path):
    # a Metal2 pair at Metal1's limit: a Metal1 reading would pass it
    boxes = pair("Metal2", 0.5, 0.23, 2) + pair("Metal1", 0.5, 0.23, 2)
    status, figures, _ = space_case(tmp_path, boxes)
    assert status == 1
    assert figures["wide_space_metal2"] == 1
    assert figures["wide_space_metal1"] == 0


@pytest.mark.parametrize("order", ["tight first", "tight last"])
def test_space_worst_first_in_either_order(tmp_path, order):
    tight = pair("Metal3", 0.5, 0.20, 2)
    loose = shifted(pair("Metal3", 0.5, 0.23, 2), 10)
    boxes = tight + loose if order == "tight first" else loose + tight
    status, figures, violations = space_case(tmp_path, boxes)
    assert status == 1
    assert figures["wide_space_metal3"] == 2
    assert "0.200" in violations[0] and "0.230" in violations[1]


def test_worst_first_across_rules(tmp_path):
    # 0.1 um short of 0.6 comes before 0.01 um short of 0.24
    small = pair("Metal2", 0.5, 0.23, 2)
    large = shifted(pair("Metal4", 11, 0.5, 12), 20)
    status, _, violations = space_case(tmp_path, small + large)
    assert status == 1
    assert violations[0].startswith("Metal4 M4.f") and violations[1].startswith("Metal2 M2.e")


def test_clean_case_prints_every_figure(tmp_path):
    boxes = tie(0, 0) + island(5, 0) + pair("Metal2", 0.5, 0.25, 2)
    status, figures, violations = check(tmp_path, boxes)
    assert status == 0 and violations == []
    assert set(figures) >= {"lu_b_violations", "lu_b_worst_um", "wide_space_violations",
                            "wide_space_metal1", "wide_space_topmetal2"}


# inputs it cannot measure

def refused(path, *options):
    """Exit status and message of a run that must not measure."""
    result = subprocess.run([klayout_python(), str(SCRIPT), str(path), *options],
                            capture_output=True, text=True)
    assert result.stdout == ""
    return result.returncode, result.stderr


def test_missing_file(tmp_path):
    status, message = refused(tmp_path / "absent.gds")
    assert status == 2 and "missing" in message


def test_text_file_is_not_gds():
    status, message = refused(CASES / "rules_garbled.txt")
    assert status == 2 and "not a GDS" in message


def test_truncated_gds(tmp_path):
    whole = write_gds(tmp_path / "whole.gds", {TOP: pair("Metal2", 0.5, 0.23, 2)}).read_bytes()
    cut = tmp_path / "cut.gds"
    cut.write_bytes(whole[:len(whole) // 2])
    status, message = refused(cut)
    assert status == 2 and "unreadable" in message


def test_no_such_top_cell(tmp_path):
    path = write_gds(tmp_path / "case.gds", {TOP: pair("Metal2", 0.5, 0.23, 2)})
    status, message = refused(path, "--cell", "vco_core")
    assert status == 2 and "no cell vco_core" in message
    assert run(path, "--cell", TOP)[0] == 1


def test_two_top_cells_need_a_name(tmp_path):
    cells = {"one": pair("Metal2", 0.5, 0.23, 2), "two": island(0, 0)}
    path = write_gds(tmp_path / "case.gds", cells)
    status, message = refused(path)
    assert status == 2 and "2 top cells" in message
    assert run(path, "--cell", "one")[0] == 1


def test_no_layer_it_reads(tmp_path):
    path = write_gds(tmp_path / "case.gds", {TOP: [((99, 0), 0, 0, 1, 1), (PSD, 0, 0, 1, 1)]})
    status, message = refused(path)
    assert status == 2 and "no Activ and no metal" in message
