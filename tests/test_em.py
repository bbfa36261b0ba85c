"""Known answers and refusals of layout/em.py, the electromigration table of the drawn core."""

import math
import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "layout"))
import em  # noqa: E402

# limits

def test_limits_known_answers():
    # 2 mA/um on Metal2 over 0.3 um, 0.6 mA below; 1 mA/um on Metal1 over 0.36 um
    assert em.metal_limit("Metal2", 2.0) == pytest.approx(4.0)
    assert em.metal_limit("Metal2", 0.2) == pytest.approx(0.6)
    assert em.metal_limit("Metal1", 3.0) == pytest.approx(3.0)
    assert em.metal_limit("Metal1", 0.3) == pytest.approx(0.36)
    assert em.metal_limit("TopMetal2", 9.0) == pytest.approx(144.0)
    assert em.via_limit("Via3", 3) == pytest.approx(1.2)
    assert em.via_limit("TopVia2", 2) == pytest.approx(20.0)


def test_limits_refuse_nonsense():
    for layer, size in (("Metal2", 0.0), ("Metal2", -1.0), ("Poly", 1.0)):
        with pytest.raises(em.EmError):
            em.metal_limit(layer, size)
    for layer, cuts in (("Via1", 0), ("Via1", 2.5), ("Cont", 1)):
        with pytest.raises(em.EmError):
            em.via_limit(layer, cuts)


def test_conductance_share_known_answer():
    # equal widths: Metal1 (110 mohm/sq) against Metal2 (88): 88 / 198
    assert em.conductance_share("Metal1", {"Metal1": 3.0, "Metal2": 3.0}) == pytest.approx(88 / 198)
    shares = [em.conductance_share(m, {"Metal1": 3, "Metal2": 3, "Metal3": 3})
              for m in ("Metal1", "Metal2", "Metal3")]
    assert sum(shares) == pytest.approx(1.0)
    with pytest.raises(em.EmError):
        em.conductance_share("Metal4", {"Metal1": 3.0})


# waveforms

def sine_run(dc, amplitude, frequency=2.5e9, stop=30e-9, step=5e-12):
    time = np.arange(0, stop + step / 2, step)
    return time, dc + amplitude * np.sin(2 * math.pi * frequency * time)


def test_stats_known_answer_tells_dc_rms_and_peak_apart():
    time, current = sine_run(3e-3, 2e-3)
    window = (2e-9, 2e-9 + 40 / 2.5e9)
    result = em.stats(time, current, window)
    assert result.dc == pytest.approx(3.0, rel=1e-3)
    assert result.rms == pytest.approx(math.sqrt(9 + 4 / 2), rel=1e-3)
    assert result.peak == pytest.approx(5.0, rel=1e-3)


def test_period_window_needs_a_running_tank():
    time, tank = sine_run(0.0, 1.0)
    first, last = em.period_window(time, tank)
    assert last - first == pytest.approx(round((last - first) * 2.5e9) / 2.5e9, rel=1e-6)
    with pytest.raises(em.EmError, match="did not run"):
        em.period_window(time, np.full_like(time, 0.3))


# layout: a wire 2 um wide on Metal2 and a via array of 3 x 2 cuts, in a leaf placed twice

def case_gds(path):
    import klayout.db as kdb
    layout = kdb.Layout()
    layout.dbu = 0.001
    leaf = layout.create_cell("leaf")
    top = layout.create_cell("em_case")
    m2 = layout.layer(10, 0)
    via3 = layout.layer(49, 0)
    leaf.shapes(m2).insert(kdb.DBox(0, 0, 20, 2))
    # a narrow stub on the same shape does not change the width at the probe
    leaf.shapes(m2).insert(kdb.DBox(10, 2, 10.2, 5))
    for i in range(3):
        for j in range(2):
            x, y = 30 + 0.41 * i, 0.41 * j
            leaf.shapes(via3).insert(kdb.DBox(x, y, x + 0.19, y + 0.19))
    # a lone cut further away is another array
    leaf.shapes(via3).insert(kdb.DBox(33, 0, 33.19, 0.19))
    top.insert(kdb.DCellInstArray(leaf.cell_index(), kdb.DTrans(kdb.DVector(0, 0))))
    top.insert(kdb.DCellInstArray(leaf.cell_index(), kdb.DTrans(kdb.DVector(0, 50))))
    layout.write(str(path))
    return path


@pytest.fixture
def geometry(tmp_path):
    layout, top = em.load_gds(str(case_gds(tmp_path / "case.gds")), "em_case")
    return em.Geometry(layout, top)


def test_width_and_cuts_known_answers(geometry):
    assert geometry.width("Metal2", "leaf", (5.0, 1.0), "y") == pytest.approx(2.0)
    assert geometry.width("Metal2", "leaf", (10.1, 4.0), "x") == pytest.approx(0.2)
    assert geometry.cuts("Via3", "leaf", (30.4, 0.2)) == 6
    assert geometry.cuts("Via3", "leaf", (33.1, 0.1)) == 1


def test_probe_on_nothing_fails(geometry):
    with pytest.raises(em.EmError, match="no Metal2"):
        geometry.width("Metal2", "leaf", (5.0, 3.0), "y")
    with pytest.raises(em.EmError, match="no Via3 array"):
        geometry.cuts("Via3", "leaf", (5.0, 1.0))
    with pytest.raises(em.EmError, match="no instance"):
        geometry.width("Metal2", "other", (5.0, 1.0), "y")


def test_gds_missing_or_garbled_fails(tmp_path):
    with pytest.raises(em.EmError, match="missing"):
        em.load_gds(str(tmp_path / "none.gds"), "em_case")
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"not a layout at all")
    with pytest.raises(em.EmError, match="not a GDS"):
        em.load_gds(str(garbled), "em_case")


WIRE = em.Wire("test wire", "Metal2", "leaf", (5.0, 1.0), "x", "y")


def test_row_known_answer_2um_metal2_3ma(geometry):
    # 3 mA DC on 2 um of Metal2: 1.5 mA/um, 75% of 2 mA/um
    (row,) = em.rows(geometry, {"run": {"x": em.Stats(3.0, 3.0, 3.0)}}, [WIRE])
    assert row.size == pytest.approx(2.0)
    assert row.limit == pytest.approx(4.0)
    assert row.used == pytest.approx(0.75)
    lines, misses = em.table([row], "")
    assert not misses
    assert "| test wire | Metal2 | 2.00 um | 1 | 3.000 | 3.000 | 3.000 | 4.00 | 75% | run |" in lines


def test_rms_is_held_to_the_limit_too_and_dc_is_not_rms(geometry):
    # DC 1 mA but RMS 5 mA: the RMS decides, 125%, a miss
    (row,) = em.rows(geometry, {"run": {"x": em.Stats(1.0, 5.0, 7.0)}}, [WIRE])
    assert row.used == pytest.approx(1.25)
    lines, misses = em.table([row], "")
    assert misses == [row]
    assert "| 1.000 | 5.000 | 7.000 |" in lines[2]
    assert "1 of 1 wires miss" in lines[-1]


def test_share_and_worst_run(geometry):
    runs = {"a": {"x": em.Stats(2.0, 2.0, 2.0)}, "b": {"x": em.Stats(4.0, 4.0, 5.0)}}
    half = em.Wire("half", "Via3", "leaf", (30.4, 0.2), "x", share=0.5)
    (row,) = em.rows(geometry, runs, [half])
    # 6 cuts of 0.4 mA carry 2.4 mA; half of run b's 4 mA is 2 mA, 83%
    assert row.size == 6 and row.where == "b"
    assert row.current.dc == pytest.approx(2.0)
    assert row.used == pytest.approx(2.0 / 2.4)


def test_missing_current_fails(geometry):
    with pytest.raises(em.EmError, match="no current x"):
        em.rows(geometry, {"run": {"y": em.Stats(1, 1, 1)}}, [WIRE])
    with pytest.raises(em.EmError, match="no run"):
        em.rows(geometry, {}, [WIRE])


def test_via_with_width_direction_fails(geometry):
    wrong = em.Wire("wrong", "Via3", "leaf", (30.4, 0.2), "x", "y")
    with pytest.raises(em.EmError):
        em.rows(geometry, {"run": {"x": em.Stats(1, 1, 1)}}, [wrong])


# ammeters and runs

CORE = ["* extracted", ".subckt vco_core vdd vss tankp tankn tail",
        "X1 tankp g1 tail vss sg13_lv_nmos w=2u l=0.13u m=88",
        "X2 tail nbias x vss sg13_lv_nmos w=5u l=0.5u m=60",
        "X3 tankp xpairn_gaten cap_cmim w=23.8u l=23.8u",
        "C1 tankp vss 1f", ".ends vco_core"]
TOP = [".subckt vco vdd vss", "xbias vdd vss nbias vco_bias",
       "xcore vdd vss tankp tankn tail vco_core", "xcoil tankp tankn vss coil", ".ends vco"]


def test_probe_puts_ammeters_in_the_named_nets():
    lines = em.probe(CORE, TOP, ("tankp", "tail"))
    assert ".subckt vco_core_em vdd vss tankp tankn tail" in lines
    assert "vem_X1_d tankp em_X1_d 0" in lines
    assert "vem_X1_s tail em_X1_s 0" in lines
    assert "X1 em_X1_d g1 em_X1_s vss sg13_lv_nmos w=2u l=0.13u m=88" in lines
    assert "X3 em_X3_t xpairn_gaten cap_cmim w=23.8u l=23.8u" in lines
    # the gate and bulk get none, nor a net not named
    assert not any(line.startswith(("vem_X1_g", "vem_X1_b", "vem_X2_s")) for line in lines)
    assert "C1 tankp vss 1f" in lines
    assert "xcore em_core_vdd em_core_vss em_core_tankp em_core_tankn tail vco_core_em" in lines
    records = em.read_records(lines)
    assert records["vem_x1_d"] == {"kind": "sg13_lv_nmos", "m": "88", "terminal": "d",
                                   "d": "tankp", "g": "g1", "s": "tail", "b": "vss"}
    assert records["vem_core_tankp"]["kind"] == "port"
    save = [line for line in lines if line.startswith(".save")]
    assert save and "v.xdut.xcore.vem_x1_d#branch" in save[0]


def test_probe_refuses_what_it_cannot_read():
    with pytest.raises(em.EmError, match="no xcore"):
        em.probe(CORE, [".subckt vco vdd", ".ends vco"], ("tankp",))
    with pytest.raises(em.EmError, match="no device terminal"):
        em.probe(CORE, TOP, ("nothing",))
    with pytest.raises(em.EmError, match="nets"):
        em.probe([".subckt c a b", "X1 a b sg13_lv_nmos w=1u l=1u", ".ends c"], TOP, ("a",))
    with pytest.raises(em.EmError, match="no subcircuit"):
        em.core_devices(["X1 a b c d sg13_lv_nmos w=1u"])


def test_raw_known_answer():
    vectors = em.read_raw(str(CASES / "em_run_raw.txt"))
    assert set(vectors) == {"time", "xdut.tankp", "v.xdut.vem_core_tankp"}
    assert vectors["v.xdut.vem_core_tankp"][1] == pytest.approx(2.5e-3)


def test_raw_missing_or_garbled_fails(tmp_path):
    with pytest.raises(em.EmError, match="missing"):
        em.read_raw(str(tmp_path / "none.raw"))
    text = (CASES / "em_run_raw.txt").read_text()
    for bad in (text.replace("2.5e-03", "2.5e-0x"),            # not a number
                text.replace("No. Points: 4", "No. Points: 5"),  # short
                text.split("Values:")[0],                         # no values
                text.replace("2.0e-12", "8.0e-12")):             # time goes back
        case = tmp_path / "bad.raw"
        case.write_text(bad)
        with pytest.raises(em.EmError):
            em.read_raw(str(case))


def test_records_missing_or_garbled_fail():
    with pytest.raises(em.EmError, match="no ammeter records"):
        em.read_records(CORE)
    with pytest.raises(em.EmError, match="garbled"):
        em.read_records(["*em vem_x1_d sg13_lv_nmos m88"])


def test_run_without_an_ammeter_fails():
    time, tank = sine_run(0.0, 0.5)
    records = {"vem_x1_d": {"kind": "sg13_lv_nmos", "m": "88", "terminal": "d", "d": "tankp"}}
    vectors = {"time": time, "xdut.tankp": tank, "xdut.tankn": -tank}
    with pytest.raises(em.EmError, match="no current of vem_x1_d"):
        em.Run("run", vectors, records)
    vectors["v.xdut.xcore.vem_x1_d"] = tank * 1e-3
    run = em.Run("run", vectors, records)
    # a role with no ammeter is refused, never read as zero
    with pytest.raises(em.EmError):
        run.currents()


def test_run_label_and_section(tmp_path):
    assert em.run_label("build/em/ff_cold/spec/em/ff_cold/em_b000_v0.2.raw") == "ff_cold, 000, 0.2 V"
    with pytest.raises(em.EmError):
        em.run_label("build/em/ff_cold/other.raw")
    text = "# Sheet\n\n## A\n\na\n\n## Electromigration\n\nold\n\n## Model\n\nm\n"
    new = em.replace_section(text, ["## Electromigration", "", "new"])
    assert new == "# Sheet\n\n## A\n\na\n\n## Electromigration\n\nnew\n## Model\n\nm\n"
    with pytest.raises(em.EmError):
        em.replace_section("# Sheet\n\n## Model\n", ["x"])


def test_bench_names_agree_with_the_ammeters():
    # probe() saves v.xdut.xcore.*: the fixture's device must be xdut and the top level's
    # core xcore; the em deck reads the file that `make em` writes
    fixture = (ROOT / "benches" / "fixture.spice").read_text().splitlines()
    assert any(line.split()[:1] == ["xdut"] and line.split()[-1] == "vco" for line in fixture)
    top = (ROOT / "spice" / "vco.spice").read_text().splitlines()
    assert any(line.split()[:1] == ["xcore"] for line in top)
    deck = (ROOT / "benches" / "em.sp").read_text()
    assert ".include build/em/vco_em.spice" in deck
    assert "build/em/vco_em.spice" in (ROOT / "Makefile").read_text()
