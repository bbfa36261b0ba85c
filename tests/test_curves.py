"""Known answers for the datasheet curves' reducers in runs/curves.py."""

import math
import os
import shutil
import subprocess
import sys

import numpy as np
import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "runs"))
import curves  # noqa: E402
from wrdata import write_table  # noqa: E402

CASES = os.path.join(HERE, "cases")
STEP = 5e-12


def chirp(frequency_of_time, stop, amplitude=0.8):
    """A sine whose instantaneous frequency is frequency_of_time(t)."""
    time = np.arange(0, stop, STEP)
    phase = 2 * math.pi * np.concatenate(([0], np.cumsum(frequency_of_time(time[:-1]) * STEP)))
    return time, amplitude * np.sin(phase)


def tuning_folder(folder, code=0b110, f0=2.6e9, slope=-300e6, amplitude=0.8, skip=None):
    """Nine tables of one band; frequency falls linearly with Vtune, bits as the code."""
    for vtune in curves.VTUNES:
        if vtune == skip:
            continue
        frequency = f0 + slope * (vtune - 0.2)
        time, vtank = chirp(lambda t: np.full_like(t, frequency), 27e-9, amplitude)
        bits = {f"bit{bit}": np.full_like(time, 1.2 * ((code >> bit) & 1)) for bit in range(3)}
        write_table(os.path.join(folder, f"tuning_{vtune}.txt"), {"time": time, "vtank": vtank, **bits})


# tuning family and Kvco

def test_tuning_known_band_and_line(tmp_path):
    tuning_folder(tmp_path, code=0b110)
    code, rows = curves.tuning(tmp_path)
    assert code == 0b110                       # 011 if the bits were read in the wrong order
    assert rows[:, 0] == pytest.approx(curves.VTUNES)
    assert rows[0, 1] == pytest.approx(2.6e9, rel=1e-4)
    assert rows[-1, 1] == pytest.approx(2.6e9 - 0.8 * 300e6, rel=1e-4)
    assert rows[:, 2] == pytest.approx(0.8, rel=1e-2)


def test_tuning_missing_point_fails(tmp_path):
    tuning_folder(tmp_path, skip=0.5)
    with pytest.raises(curves.BenchError, match="8 files"):
        curves.tuning(tmp_path)


def test_tuning_bit_between_levels_fails(tmp_path):
    tuning_folder(tmp_path)
    path = os.path.join(tmp_path, "tuning_0.6.txt")
    table = curves.read_table(path)
    table["bit1"] = np.full_like(table["time"], 0.6)
    write_table(path, table)
    with pytest.raises(curves.BenchError, match="bit1"):
        curves.tuning(tmp_path)


def test_tuning_two_bands_in_one_run_fails(tmp_path):
    tuning_folder(tmp_path, code=0b000)
    other = tmp_path / "other"
    other.mkdir()
    tuning_folder(other, code=0b001)
    shutil.copy(other / "tuning_0.9.txt", tmp_path / "tuning_0.9.txt")
    with pytest.raises(curves.BenchError, match="bands"):
        curves.tuning(tmp_path)


def test_kvco_slope_sign_and_midpoints():
    rows = np.array([(0.2, 2.60e9, 0.8), (0.3, 2.57e9, 0.8), (0.4, 2.55e9, 0.8)])
    middle, slope = curves.kvco(rows)
    assert middle == pytest.approx([0.25, 0.35])
    assert slope == pytest.approx([-300e6, -200e6])
    # the same points in the other order give the same curve
    middle, slope = curves.kvco(rows[::-1])
    assert middle == pytest.approx([0.25, 0.35])
    assert slope == pytest.approx([-300e6, -200e6])


def test_kvco_repeated_point_fails():
    with pytest.raises(curves.BenchError):
        curves.kvco(np.array([(0.2, 2.6e9, 0.8), (0.2, 2.5e9, 0.8)]))


def test_overlap_takes_the_least_in_either_order():
    def band(top, bottom):
        return np.array([(0.2, top, 0.8), (1.0, bottom, 0.8)])
    # 0 to 1 overlaps by 30 MHz, 1 to 2 by 10 MHz
    family = {0: band(2.70e9, 2.60e9), 1: band(2.63e9, 2.53e9), 2: band(2.54e9, 2.44e9)}
    assert curves.overlap(family) == pytest.approx(10e6)
    family = {0: band(2.70e9, 2.60e9), 1: band(2.61e9, 2.51e9), 2: band(2.54e9, 2.44e9)}
    assert curves.overlap(family) == pytest.approx(10e6)
    family = {0: band(2.70e9, 2.60e9), 1: band(2.58e9, 2.48e9)}
    assert curves.overlap(family) == pytest.approx(-20e6)


def test_overlap_at_the_vtune_ends():
    # band 1 peaks 8 MHz above its 0.2 V point at 0.3 V, and band 0 dips below its 1.0 V point
    # at 0.9 V: the overlap is read at the ends, where the specification measures the bands
    family = {0: np.array([(0.2, 2.70e9, 0.8), (0.9, 2.595e9, 0.8), (1.0, 2.60e9, 0.8)]),
              1: np.array([(1.0, 2.53e9, 0.8), (0.3, 2.638e9, 0.8), (0.2, 2.63e9, 0.8)])}
    assert curves.overlap(family) == pytest.approx(30e6)
    assert curves.band_ends(family[1]) == pytest.approx((2.63e9, 2.53e9))


# tail headroom

F_TANK = 2.5e9


def headroom_columns(stop=37e-9):
    time, vtank = chirp(lambda t: np.full_like(t, F_TANK), stop)
    # the tail node moves at twice the tank frequency; its lowest point is 20 mV
    vds = 0.15 + 0.13 * np.cos(4 * math.pi * F_TANK * time)
    idd = 4e-3 + 1e-3 * np.sin(4 * math.pi * F_TANK * time)
    idd[0] = 4.6e-3                            # the DC point before the kick
    vds[0] = 0.268
    return {"time": time, "vtank": vtank, "vds_tail": vds, "idd": idd}


def test_headroom_known_figures(tmp_path):
    write_table(tmp_path / "headroom.txt", headroom_columns())
    found = curves.headroom(tmp_path)
    assert found["vds_min"] == pytest.approx(0.020, abs=1e-3)
    assert found["vds_max"] == pytest.approx(0.280, abs=1e-3)
    assert found["vds_dc"] == pytest.approx(0.268)
    assert found["idd_dc"] == pytest.approx(4.6e-3)
    assert found["idd_running"] == pytest.approx(4.0e-3, rel=1e-3)
    # two whole cycles, starting at a rising crossing
    assert found["time"][-1] == pytest.approx(2 / F_TANK, rel=1e-2)
    assert found["vtank"][0] == pytest.approx(0, abs=0.02)
    assert found["vtank"][len(found["vtank"]) // 8] > 0


def test_vdsat_triode_fraction_and_currents(tmp_path):
    columns = headroom_columns()
    time = columns["time"]
    columns["vds_tail"] = 0.2 + 0.1 * np.sin(4 * math.pi * F_TANK * time)
    columns["vdsat_tail"] = 0.16 + 1e-4 * np.sin(2 * math.pi * F_TANK * time)
    columns["ids_tail"] = 2.3e-3 + 0.7e-3 * np.sin(4 * math.pi * F_TANK * time)
    columns["ids_tail"][0] = 3.0e-3
    write_table(tmp_path / "vdsat.txt", columns)
    found = curves.vdsat(tmp_path)
    # Vds below Vdsat where sin < -0.4
    assert found["triode_fraction"] == pytest.approx(0.5 - math.asin(0.4) / math.pi, abs=5e-3)
    assert found["ids_dc"] == pytest.approx(3.0e-3)
    assert found["ids_running"] == pytest.approx(2.3e-3, rel=1e-3)
    assert found["vdsat_dc"] == pytest.approx(0.16, abs=1e-4)


def test_vdsat_constant_column_fails(tmp_path):
    columns = headroom_columns()
    columns["vds_tail"] = columns["vds_tail"]
    columns["vdsat_tail"] = np.full_like(columns["time"], 0.16)
    columns["ids_tail"] = np.full_like(columns["time"], 3e-3)
    write_table(tmp_path / "vdsat.txt", columns)
    with pytest.raises(curves.BenchError, match="constant"):
        curves.vdsat(tmp_path)


def test_headroom_garbled_file_fails(tmp_path):
    shutil.copy(os.path.join(CASES, "curves_garbled.txt"), tmp_path / "headroom.txt")
    with pytest.raises(curves.BenchError, match="not a number"):
        curves.headroom(tmp_path)


def test_headroom_missing_file_fails(tmp_path):
    with pytest.raises(curves.BenchError, match="missing"):
        curves.headroom(tmp_path)


# varactor C-V

def linear_cv(vgate, vtune):
    """A C-V straight in the gate and in Vtune: 120 fF at gate 0.2 V below Vtune, 40 fF/V."""
    return 120e-15 + 40e-15 * (vtune - vgate - 0.2)


def accumulating_cv(vgate, vtune):
    """A MOS capacitor on a well at Vtune: inversion below -0.4 V, least near -0.1 V, and a
    branch that rises again above it."""
    x = vgate - vtune
    return 80e-15 + 90e-15 / (1 + np.exp((x + 0.4) / 0.05)) + 200e-15 * np.clip(x + 0.1, 0, None) ** 2


def cv_folder(folder, vgb=0.14, vgh=0.44, cvs=(linear_cv, linear_cv), swings=(0.3, 0.3),
              band_swing=None, f0=2.6e9):
    """The cv bench's tables: gates at vgb and vgh, C-V tables from `cvs`, and running gates
    at their bias with the given swings; band_swing = (section, band code, swing) overrides one."""
    (folder / "cv_gates.txt").write_text(f"vgb = {vgb}\nvgh = {vgh}\n")
    vgate = np.arange(-0.8, 1.4001, 0.025)
    for vtune in curves.VTUNES:
        columns = {"vgate": vgate}
        for index, shape in enumerate(cvs):
            columns[f"c{index}"] = shape(vgate, vtune)
        write_table(folder / f"cv_{vtune}.txt", columns)
        for code in (0, 1):
            time, vtank = chirp(lambda t: np.full_like(t, f0), 16e-9, 1.0)
            phase = 2 * math.pi * f0 * time
            columns = {"time": time, "vtank": vtank}
            for index, (bias, swing) in enumerate(zip((vgb, vgh), swings)):
                if band_swing is not None and band_swing[:2] == (index, code):
                    swing = band_swing[2]
                columns[f"g{index}"] = bias + swing * np.sin(phase)
            write_table(folder / f"cv_running_{code}_{vtune}.txt", columns)


def test_cv_linear_known_answer(tmp_path):
    # a straight C-V averages to its value at the mean, whatever the swing
    cv_folder(tmp_path)
    found = curves.cv(tmp_path)
    assert (found["vgb"], found["vgh"]) == pytest.approx((0.14, 0.44))
    zero, one = found["sections"]
    assert zero["small"][0] * 1e15 == pytest.approx(120 + 40 * (0.2 - 0.14 - 0.2), rel=1e-3)
    assert one["small"][-1] * 1e15 == pytest.approx(120 + 40 * (1.0 - 0.44 - 0.2), rel=1e-3)
    for section in (zero, one):
        for band in ("000", "111"):
            assert section["bands"][band]["swing"] == pytest.approx(0.3, rel=2e-2)
            assert section["bands"][band]["large"] * 1e15 == pytest.approx(section["small"] * 1e15, rel=2e-3)
        # in fF/V: pytest.approx would take any two values below 1e-12 as equal
        assert section["least_slope"] * 1e15 == pytest.approx(40, rel=2e-2)


def test_cv_accumulation_shows_as_a_falling_slope(tmp_path):
    # section 1's gate at 0.6 V swings into the rising branch at low Vtune
    cv_folder(tmp_path, vgh=0.6, cvs=(linear_cv, accumulating_cv), swings=(0.3, 0.4))
    found = curves.cv(tmp_path)
    zero, one = found["sections"]
    assert zero["least_slope"] > 0
    assert one["least_slope"] < 0
    assert one["least_at"] == pytest.approx(0.25)


@pytest.mark.parametrize("code, band", [(0, "000"), (1, "111")])
def test_cv_worst_band_either_way(tmp_path, code, band):
    # gates at 0.35 V sit on the rising branch at low Vtune, and the smaller swing reaches
    # less of the inversion step to outweigh it: whichever band has it is the worst
    cv_folder(tmp_path, vgh=0.35, cvs=(linear_cv, accumulating_cv), swings=(0.3, 0.5),
              band_swing=(1, code, 0.15))
    section = curves.cv(tmp_path)["sections"][1]
    assert section["least_band"] == band
    other = "111" if band == "000" else "000"
    assert section["least_slope"] < np.diff(section["bands"][other]["large"]).min() / 0.1


def test_cv_swing_beyond_the_sweep_fails(tmp_path):
    cv_folder(tmp_path, swings=(0.3, 1.2))
    with pytest.raises(curves.BenchError, match="beyond the sweep"):
        curves.cv(tmp_path)


def test_cv_missing_table_fails(tmp_path):
    cv_folder(tmp_path)
    os.remove(tmp_path / "cv_0.5.txt")
    with pytest.raises(curves.BenchError, match="8 files"):
        curves.cv(tmp_path)


def test_cv_missing_running_table_fails(tmp_path):
    cv_folder(tmp_path)
    os.remove(tmp_path / "cv_running_1_0.7.txt")
    with pytest.raises(curves.BenchError, match="17 files"):
        curves.cv(tmp_path)


def test_cv_missing_gate_biases_fail(tmp_path):
    cv_folder(tmp_path)
    os.remove(tmp_path / "cv_gates.txt")
    with pytest.raises(curves.BenchError, match="missing"):
        curves.cv(tmp_path)


def test_cv_swapped_gate_biases_fail(tmp_path):
    # section 1's gates sit above section 0's: the other order is a wiring slip
    cv_folder(tmp_path, vgb=0.44, vgh=0.14)
    with pytest.raises(curves.BenchError, match="not above"):
        curves.cv(tmp_path)


def test_cv_constant_gate_fails(tmp_path):
    cv_folder(tmp_path, swings=(0.0, 0.3))
    with pytest.raises(curves.BenchError, match="constant"):
        curves.cv(tmp_path)


def test_cv_falling_sweep_fails(tmp_path):
    cv_folder(tmp_path)
    table = curves.read_table(tmp_path / "cv_0.4.txt")
    write_table(tmp_path / "cv_0.4.txt", {name: values[::-1] for name, values in table.items()})
    with pytest.raises(curves.BenchError, match="do not rise"):
        curves.cv(tmp_path)


# amplitude and current against ibias

def test_ibias_rows_in_order(tmp_path):
    amplitudes = {25: 0.6, 35: 0.8, 50: 1.0, 70: 1.1, 100: 1.15}
    for current, amplitude in amplitudes.items():
        time, vtank = chirp(lambda t: np.full_like(t, 2.45e9), 37e-9, amplitude)
        idd = current * 80e-6 * (1 + 0.3 * np.sin(4 * math.pi * 2.45e9 * time))
        write_table(tmp_path / f"ibias_{current}.txt", {"time": time, "vtank": vtank, "idd": idd})
    rows = curves.ibias(tmp_path)
    assert rows[:, 0] == pytest.approx([25e-6, 35e-6, 50e-6, 70e-6, 100e-6])
    assert rows[:, 2] == pytest.approx([0.6, 0.8, 1.0, 1.1, 1.15], rel=1e-2)
    assert rows[:, 3] == pytest.approx([2e-3, 2.8e-3, 4e-3, 5.6e-3, 8e-3], rel=2e-3)
    assert rows[:, 1] == pytest.approx(2.45e9, rel=1e-4)


# settling

def settling_table(path, f_before, f_after, tau, event, stop=200e-9, bits=None, bump=None):
    """Frequency f_before until `event`, then approaching f_after with time constant tau."""
    def frequency(t):
        value = np.where(t < event, f_before,
                         f_after + (f_before - f_after) * np.exp(-(t - event) / tau))
        if bump is not None:
            start, width, size = bump
            value = value + np.where((t >= start) & (t < start + width), f_after * size, 0)
        return value
    time, vtank = chirp(frequency, stop)
    columns = {"time": time, "vtank": vtank, "ven": np.full_like(time, 1.2)}
    for bit in range(3):
        columns[f"bit{bit}"] = np.full_like(time, 0.0)
    if bits is None:
        columns["ven"] = np.where(time < event, 0.0, 1.2)
    else:
        for bit, (before, after, when) in bits.items():
            columns[f"bit{bit}"] = np.where(time < when, before, after)
    write_table(path, columns)


def window_answer(f_before, f_after, tau, window=10 / 2.5e9):
    """Start of the first 10-period window within 0.1%: the deviation averaged over it."""
    size = abs(f_before - f_after) / f_after * tau / window * (1 - math.exp(-window / tau))
    return tau * math.log(size / curves.SETTLE_TOLERANCE)


@pytest.mark.parametrize("f_before", [2.6e9, 2.4e9])
def test_settling_time_known_exponential(tmp_path, f_before):
    # a step either way: a sign error in the deviation would read the other way
    settling_table(tmp_path / "s.txt", f_before, 2.5e9, 10e-9, 40e-9, bits={1: (1.2, 0.0, 40e-9)})
    table = curves.read_table(tmp_path / "s.txt")
    event = curves.event_time(table, "s.txt")
    assert event == pytest.approx(40e-9, abs=10e-12)
    settle, final, _, _ = curves.settling_time(table["time"], table["vtank"], event)
    assert final == pytest.approx(2.5e9, rel=1e-5)
    assert settle == pytest.approx(window_answer(f_before, 2.5e9, 10e-9), abs=0.8e-9)


def test_settling_takes_the_last_excursion(tmp_path):
    # settled by about 35 ns, then a 0.3% bump at 80 ns for 5 ns: the answer is after the bump
    settling_table(tmp_path / "s.txt", 2.6e9, 2.5e9, 10e-9, 2e-9, bump=(80e-9, 5e-9, 3e-3))
    table = curves.read_table(tmp_path / "s.txt")
    event = curves.event_time(table, "s.txt")
    assert event == pytest.approx(2e-9, abs=10e-12)
    settle, _, _, _ = curves.settling_time(table["time"], table["vtank"], event)
    assert 83e-9 - event < settle < 86e-9 - event


def test_settling_event_is_the_earliest_bit(tmp_path):
    for first, second in ((40.0e-9, 40.3e-9), (40.3e-9, 40.0e-9)):
        settling_table(tmp_path / "s.txt", 2.6e9, 2.5e9, 10e-9, 40e-9,
                       bits={0: (1.2, 0.0, first), 2: (1.2, 0.0, second)})
        table = curves.read_table(tmp_path / "s.txt")
        assert curves.event_time(table, "s.txt") == pytest.approx(40.0e-9, abs=10e-12)


def test_settling_never_settled_is_a_miss(tmp_path):
    settling_table(tmp_path / "s.txt", 2.6e9, 2.5e9, 60e-9, 2e-9, stop=120e-9)
    table = curves.read_table(tmp_path / "s.txt")
    with pytest.raises(curves.DesignMiss):
        curves.settling_time(table["time"], table["vtank"], 2e-9)


def test_settling_without_an_edge_fails(tmp_path):
    settling_table(tmp_path / "s.txt", 2.5e9, 2.5e9, 10e-9, 40e-9, bits={})
    table = curves.read_table(tmp_path / "s.txt")
    with pytest.raises(curves.BenchError, match="changes"):
        curves.event_time(table, "s.txt")


def test_settling_missing_case_fails(tmp_path):
    settling_table(tmp_path / "settling_enable.txt", 2.6e9, 2.5e9, 10e-9, 2e-9)
    with pytest.raises(curves.BenchError, match="missing"):
        curves.settling(tmp_path)


# start-up envelope

def test_envelope_from_enable(tmp_path):
    enable = 2e-9
    for code in ("111", "000"):
        time = np.arange(0, 45e-9, STEP)
        growth = np.where(time < enable, 1e-3, np.minimum(1.0, 1e-3 * np.exp((time - enable) / 1e-9)))
        vtank = growth * np.sin(2 * math.pi * 2.5e9 * time)
        write_table(tmp_path / f"startup_{code}.txt", {"time": time, "vtank": vtank})
    (tmp_path / "enable.txt").write_text("t_enable = 2e-9\n")
    envelopes, rise = curves.envelope(tmp_path)
    assert set(envelopes) == {"111", "000"}
    when, peak = envelopes["111"]
    assert when[0] >= 0
    assert peak[-1] == pytest.approx(1.0, rel=1e-2)
    # 90% of 1 V from 1 mV growing e-fold a nanosecond: ln(900) ns after enable
    assert rise["000"] == pytest.approx(math.log(900) * 1e-9, abs=0.3e-9)


# the command line

def test_main_fails_on_a_missing_folder(tmp_path):
    script = os.path.join(HERE, "..", "runs", "curves.py")
    result = subprocess.run([sys.executable, script, "ibias", str(tmp_path / "none")],
                            capture_output=True, text=True)
    assert result.returncode == 1
    assert "0 files" in result.stderr


def test_main_unknown_curve_fails(tmp_path):
    script = os.path.join(HERE, "..", "runs", "curves.py")
    result = subprocess.run([sys.executable, script, "tuning", str(tmp_path)],
                            capture_output=True, text=True)
    assert result.returncode == 2


def test_main_prints_figures(tmp_path):
    for current in curves.IBIAS_UA:
        time, vtank = chirp(lambda t: np.full_like(t, 2.45e9), 37e-9, 0.9)
        idd = current * 80e-6 * (1 + 0.3 * np.sin(4 * math.pi * 2.45e9 * time))
        write_table(tmp_path / f"ibias_{current}.txt", {"time": time, "vtank": vtank, "idd": idd})
    script = os.path.join(HERE, "..", "runs", "curves.py")
    result = subprocess.run([sys.executable, script, "ibias", str(tmp_path)],
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert float(figures["idd_50ua_ma"]) == pytest.approx(4.0, rel=1e-3)
    assert float(figures["amp_25ua_mv"]) == pytest.approx(900, rel=1e-2)
