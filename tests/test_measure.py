"""Known answers for the bench reducers in benches/measure.py."""

import math
import os
import shutil
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import measure  # noqa: E402
from wrdata import write_table  # noqa: E402


CASES = os.path.join(os.path.dirname(__file__), "cases")
STEP = 5e-12


def sine(frequency, amplitude, stop=37e-9, phase=0.0):
    time = np.arange(0, stop, STEP)
    return time, amplitude * np.sin(2 * math.pi * frequency * time + phase)


def tank_file(path, frequency, amplitude=0.6, **extra):
    time, vtank = sine(frequency, amplitude)
    columns = {"time": time, "vtank": vtank}
    for name, value in extra.items():
        columns[name] = value(time) if callable(value) else np.full_like(time, value)
    write_table(path, columns)


# waveforms

def test_oscillation_known_sine():
    time, signal = sine(2.5e9, 0.6)
    frequency, amplitude = measure.oscillation(time, signal, 5e-9)
    assert frequency == pytest.approx(2.5e9, rel=1e-4)
    assert amplitude == pytest.approx(0.6, rel=5e-3)


def test_oscillation_rejects_few_crossings():
    time, signal = sine(2.5e9, 0.6, stop=12e-9)
    with pytest.raises(measure.BenchError, match="crossings"):
        measure.oscillation(time, signal, 5e-9)


def test_oscillation_rejects_small_amplitude():
    time, signal = sine(2.5e9, 0.3)
    with pytest.raises(measure.BenchError, match="amplitude"):
        measure.oscillation(time, signal, 5e-9)


def test_dead_oscillator_fails():
    time = np.arange(0, 30e-9, STEP)
    with pytest.raises(measure.BenchError):
        measure.oscillation(time, 1e-6 * np.ones_like(time), 5e-9)


def test_crossing_direction():
    time, signal = sine(1e9, 1.0, stop=3e-9, phase=0.3)
    rising = measure.crossings(time, signal, rising=True)
    falling = measure.crossings(time, signal, rising=False)
    expected_rising = (2 * math.pi - 0.3) / (2 * math.pi * 1e9)
    assert rising[0] == pytest.approx(expected_rising, abs=1e-13)
    assert falling[0] == pytest.approx(expected_rising - 0.5e-9, abs=1e-13)


def test_t90_logistic_envelope():
    enable, tau, final, start = 2e-9, 0.8e-9, 0.7, 1e-3
    time = np.arange(0, 40e-9, STEP)
    grow = np.where(time > enable, time - enable, 0)
    envelope = final / (1 + (final / start - 1) * np.exp(-grow / tau))
    signal = envelope * np.sin(2 * math.pi * 2.5e9 * time)
    expected = tau * math.log(9 * (final / start - 1))
    rise, measured_final = measure.t90(time, signal, enable)
    assert measured_final == pytest.approx(final, rel=1e-2)
    assert rise == pytest.approx(expected, abs=0.25e-9)


def test_t90_needs_500_mv():
    time, signal = sine(2.5e9, 0.45, stop=40e-9)
    with pytest.raises(measure.BenchError, match="final amplitude"):
        measure.t90(time, signal, 1e-9)


def test_settle_time_first_order():
    time = np.arange(0, 40e-9, STEP)
    tau, start = 1.5e-9, 3e-9
    current = 2.2e-3 * (1 - np.exp(-np.clip(time - start, 0, None) / tau))
    assert measure.settle_time(time, current, start) == pytest.approx(tau * math.log(10), abs=2e-11)


def test_whole_period_mean():
    time = np.arange(0, 20e-9, STEP)
    current = 3e-3 + 1e-3 * np.sin(2 * math.pi * 5e9 * time)
    edges = measure.crossings(time, np.sin(2 * math.pi * 2.5e9 * time - 0.1))
    assert measure.whole_period_mean(time, current, edges) == pytest.approx(3e-3, rel=1e-3)


# tables

def test_missing_table_fails(tmp_path):
    with pytest.raises(measure.BenchError, match="missing"):
        measure.read_table(str(tmp_path / "none.txt"))


@pytest.mark.parametrize("name", ["garbled_table.txt", "ragged_table.txt", "backwards_time.txt"])
def test_garbled_table_fails(name):
    with pytest.raises(measure.BenchError):
        measure.read_table(os.path.join(CASES, name))


def test_main_missing_output_exits_nonzero(tmp_path, capsys):
    assert measure.main(["measure.py", "kvco", str(tmp_path)]) == 1
    assert "peak_mhz_per_v = 9999" in capsys.readouterr().out


def test_main_dead_oscillator_prints_failing_value(tmp_path, capsys):
    time = np.arange(0, 37e-9, STEP)
    for vtune in np.arange(0.2, 1.01, 0.1):
        write_table(os.path.join(tmp_path, f"kvco_{vtune:.1f}.txt"),
                    {"time": time, "vtank": 1e-4 * np.sin(2 * math.pi * 2.5e9 * time),
                     **{node: np.full_like(time, 0.3) for node in measure.BIAS_NODES}})
    assert measure.main(["measure.py", "kvco", str(tmp_path)]) == 0
    captured = capsys.readouterr()
    assert "peak_mhz_per_v = 9999" in captured.out
    assert "amplitude" in captured.err


# benches

def band_folder(folder, amplitude_low_code=3, gap=False):
    for code in range(8):
        for vtune in (0.2, 1.0):
            top = 2.83e9 - code * 0.075e9
            frequency = top if vtune == 0.2 else top - (0.05e9 if gap and code == 4 else 0.13e9)
            amplitude = 0.55 if (code, vtune) == (amplitude_low_code, 1.0) else 0.7
            margin = 0.08 if code == 7 else 0.15
            ripple = lambda t: 0.01 * (1 + np.sin(2 * math.pi * 5e9 * t))
            tank_file(os.path.join(folder, f"bands_{code:03b}_{vtune:.1f}.txt"), frequency, amplitude,
                      vds_tail=lambda t, m=margin: m + 0.2 + ripple(t))


@pytest.mark.parametrize("low_code", [1, 6])
def test_bands_known_figures(tmp_path, low_code):
    band_folder(str(tmp_path), amplitude_low_code=low_code)
    figures = measure.bands(str(tmp_path))
    assert figures["f_max_ghz"] == pytest.approx(2.83, rel=1e-4)
    assert figures["f_min_ghz"] == pytest.approx(2.83 - 7 * 0.075 - 0.13, rel=1e-4)
    assert figures["overlap_mhz"] == pytest.approx(130 - 75, abs=1)
    assert figures["amp_min_mv"] == pytest.approx(550, rel=1e-2)
    assert figures["tail_vds_min_mv"] == pytest.approx(280, abs=1)


def test_bands_gap_is_negative(tmp_path):
    band_folder(str(tmp_path), gap=True)
    # code 4 bottom 2.83-0.3-0.05 = 2.48 GHz; code 5 top 2.455 GHz: a 25 MHz gap
    assert measure.bands(str(tmp_path))["overlap_mhz"] == pytest.approx(-25, abs=1)


def test_bands_missing_point_fails(tmp_path):
    band_folder(str(tmp_path))
    os.remove(tmp_path / "bands_011_0.2.txt")
    with pytest.raises(measure.BenchError, match="15 files"):
        measure.bands(str(tmp_path))


@pytest.mark.parametrize("steep_first", [True, False])
def test_kvco_peak_both_orders(tmp_path, steep_first):
    slopes = [200e6] * 8
    slopes[0 if steep_first else 7] = 320e6
    frequency = 2.83e9
    for index, vtune in enumerate(np.arange(0.2, 1.01, 0.1)):
        tank_file(os.path.join(tmp_path, f"kvco_{vtune:.1f}.txt"), frequency, **SETTLED)
        if index < 8:
            frequency -= slopes[index] * 0.1
    assert measure.kvco(str(tmp_path))["peak_mhz_per_v"] == pytest.approx(320, rel=2e-3)


def tuning_files(folder, slopes, code=0b010, f_top=2.75e9):
    """Nine tables of one band from Vtune 0.2 V, each step of 0.1 V at its slope (Hz/V)."""
    frequency = f_top
    for index, vtune in enumerate(measure.TUNING_VTUNES):
        time, vtank = sine(frequency, 0.8, stop=27e-9)
        bits = {f"bit{bit}": np.full_like(time, 1.2 * ((code >> bit) & 1)) for bit in range(3)}
        write_table(os.path.join(folder, f"tuning_{vtune}.txt"), {"time": time, "vtank": vtank, **bits})
        if index < 8:
            frequency += slopes[index] * 0.1


def test_tuning_known_slope(tmp_path):
    tuning_files(str(tmp_path), [-150e6] * 8)
    figures = measure.tuning(str(tmp_path))
    assert figures["band"] == 0b010                   # 0b010 reads the same both ways
    assert figures["slope_max_mhz_per_v"] == pytest.approx(-150, rel=2e-3)
    assert figures["peak_mhz_per_v"] == pytest.approx(150, rel=2e-3)


@pytest.mark.parametrize("where", [0, 7])
def test_tuning_one_rising_step_shows(tmp_path, where):
    slopes = [-200e6] * 8
    slopes[where] = 30e6
    tuning_files(str(tmp_path), slopes)
    assert measure.tuning(str(tmp_path))["slope_max_mhz_per_v"] == pytest.approx(30, abs=0.5)


@pytest.mark.parametrize("where", [0, 7])
def test_tuning_flattest_step_both_orders(tmp_path, where):
    slopes = [-250e6] * 8
    slopes[where] = -40e6
    tuning_files(str(tmp_path), slopes, code=0b110)
    figures = measure.tuning(str(tmp_path))
    assert figures["band"] == 0b110                   # 011 if the bits were read backwards
    assert figures["slope_max_mhz_per_v"] == pytest.approx(-40, abs=0.5)
    assert figures["peak_mhz_per_v"] == pytest.approx(250, rel=2e-3)


def test_tuning_missing_point_fails(tmp_path):
    tuning_files(str(tmp_path), [-150e6] * 8)
    os.remove(tmp_path / "tuning_0.6.txt")
    with pytest.raises(measure.BenchError, match="8 files"):
        measure.tuning(str(tmp_path))


def test_tuning_garbled_point_fails(tmp_path):
    tuning_files(str(tmp_path), [-150e6] * 8)
    shutil.copy(os.path.join(CASES, "garbled_table.txt"), tmp_path / "tuning_0.4.txt")
    with pytest.raises(measure.BenchError):
        measure.tuning(str(tmp_path))


def test_tuning_two_bands_fail(tmp_path):
    tuning_files(str(tmp_path), [-150e6] * 8, code=0b000)
    other = tmp_path / "other"
    other.mkdir()
    tuning_files(str(other), [-150e6] * 8, code=0b001)
    shutil.copy(other / "tuning_0.9.txt", tmp_path / "tuning_0.9.txt")
    with pytest.raises(measure.BenchError, match="bands"):
        measure.tuning(str(tmp_path))


def test_tuning_dead_point_prints_failing_value(tmp_path, capsys):
    tuning_files(str(tmp_path), [-150e6] * 8)
    time = np.arange(0, 27e-9, STEP)
    flat = np.full_like(time, 0.0)
    write_table(tmp_path / "tuning_0.5.txt",
                {"time": time, "vtank": 1e-4 * np.sin(2 * math.pi * 2.5e9 * time),
                 "bit0": flat, "bit1": flat + 1.2, "bit2": flat})
    assert measure.main(["measure.py", "tuning", str(tmp_path)]) == 0
    assert "slope_max_mhz_per_v = 9999" in capsys.readouterr().out


SETTLED = {"vgb": 0.25, "vgh": 0.55, "vbn": 0.6, "nbias": 0.55, "ntail": 0.55, "vtune_node": 0.6}


def kvco_bias_files(folder, node, drift):
    frequency = 2.83e9
    for vtune in np.arange(0.2, 1.01, 0.1):
        bias = dict(SETTLED)
        if abs(vtune - 0.6) < 1e-6:
            bias[node] = drift
        tank_file(os.path.join(folder, f"kvco_{vtune:.1f}.txt"), frequency, **bias)
        frequency -= 20e6


@pytest.mark.parametrize("node", ["vgb", "vgh", "vbn", "ntail"])
def test_kvco_bias_shift_inside_window(tmp_path, node):
    # 40 mV above the operating point, relaxing with 100 ns: about 36 mV left at 10 ns
    start = SETTLED[node]
    kvco_bias_files(str(tmp_path), node,
                    lambda time: start + np.where(time > 0, 0.040 * np.exp(-time / 100e-9), 0))
    shift = measure.kvco(str(tmp_path))["bias_shift_mv"]
    # read over the first whole period in the window, up to two periods after its start
    assert shift == pytest.approx(40 * math.exp(-measure.FREQUENCY_NS / 100), rel=1e-2)


def test_kvco_bias_ripple_is_not_a_shift(tmp_path):
    # 10 mV of 2f ripple around the operating point, no shift of its mean
    kvco_bias_files(str(tmp_path), "nbias",
                    lambda time: 0.55 + 0.010 * np.sin(2 * math.pi * 5.66e9 * time))
    assert measure.kvco(str(tmp_path))["bias_shift_mv"] < 0.5


def test_kvco_bias_shift_before_window_ignored(tmp_path):
    # a 50 mV dip that has gone 2 ns after the start
    kvco_bias_files(str(tmp_path), "vgb",
                    lambda time: 0.25 - np.where((time > 0) & (time < 2e-9), 0.05, 0))
    assert measure.kvco(str(tmp_path))["bias_shift_mv"] == pytest.approx(0, abs=1e-9)


def test_kvco_missing_bias_column_fails(tmp_path):
    kvco_bias_files(str(tmp_path), "vgb", 0.25)
    tank_file(os.path.join(tmp_path, "kvco_0.3.txt"), 2.8e9, vgb=0.25, vgh=0.55, vbn=0.6)
    with pytest.raises(measure.BenchError, match="no column nbias"):
        measure.kvco(str(tmp_path))


def kick_files(folder, sizes=(0.8e-3, 1.0e-3), f0=2.5e9):
    """The start-up kick's ring on the tank alone, decaying over 5 ns, bands 111 and 000."""
    time = np.arange(0, 4.2e-9, STEP)
    for code, size in zip(("111", "000"), sizes):
        ring = size * np.exp(-time / 5e-9) * np.sin(2 * math.pi * f0 * time)
        write_table(os.path.join(folder, f"kick_{code}.txt"), {"time": time, "vtank": ring})


def factor_files(folder, code, g_tank, g_pairs, f0=2.4e9, c=1.4e-12):
    kick_files(folder)
    freq = np.linspace(1.8e9, 3.2e9, 301)
    inductance = 1 / ((2 * math.pi * f0) ** 2 * c)
    b = 2 * math.pi * freq * c - 1 / (2 * math.pi * freq * inductance)
    for state, g in (("off", g_tank), ("on", g_tank + g_pairs)):
        z = 1 / (g + 1j * b)
        write_table(os.path.join(folder, f"factor_{code}_{state}.txt"),
                    {"frequency": freq, "zre": z.real, "zim": z.imag})


@pytest.mark.parametrize("order", [(3.5, 5.0), (5.0, 3.5)])
def test_factor_least_both_orders(tmp_path, order):
    factor_files(str(tmp_path), "111_1.0", 1 / 250, -order[0] / 250)
    factor_files(str(tmp_path), "000_0.2", 1 / 470, -order[1] / 470)
    assert measure.factor(str(tmp_path))["startup_factor"] == pytest.approx(3.5, rel=1e-3)


def test_factor_taken_at_running_resonance(tmp_path):
    # Rp = Q w L grows with frequency and the pairs add 0.15 pF, so the two resonances lie
    # 5% apart and the factor read at the tank-alone resonance would be 5% high
    freq = np.linspace(1.8e9, 3.2e9, 1401)
    c_tank, c_pairs, inductance, quality = 1.4e-12, 0.15e-12, 3e-9, 10
    omega = 2 * math.pi * freq
    g_tank = 1 / (quality * omega * inductance)
    g_pairs = -3.5 / (quality * 2 * math.pi * 2.3e9 * inductance)
    b_tank = omega * c_tank - 1 / (omega * inductance)
    for state, y in (("off", g_tank + 1j * b_tank),
                     ("on", g_tank + g_pairs + 1j * (b_tank + omega * c_pairs))):
        z = 1 / y
        write_table(os.path.join(tmp_path, f"factor_111_1.0_{state}.txt"),
                    {"frequency": freq, "zre": z.real, "zim": z.imag})
    factor_files(str(tmp_path), "000_0.2", 1 / 470, -9 / 470)
    f_on = 1 / (2 * math.pi * math.sqrt(inductance * (c_tank + c_pairs)))
    expected = -g_pairs * quality * 2 * math.pi * f_on * inductance
    assert measure.factor(str(tmp_path))["startup_factor"] == pytest.approx(expected, rel=2e-3)


@pytest.mark.parametrize("sizes", [(0.6e-3, 1.2e-3), (1.2e-3, 0.6e-3)])
def test_factor_kick_largest_ring_both_orders(tmp_path, sizes):
    factor_files(str(tmp_path), "111_1.0", 1 / 250, -4 / 250)
    factor_files(str(tmp_path), "000_0.2", 1 / 470, -4 / 470)
    kick_files(str(tmp_path), sizes)
    # the peak of the first half cycle, 0.1 ns in, decayed by exp(-0.1/5)
    assert measure.factor(str(tmp_path))["kick_mv"] == pytest.approx(1.2 * math.exp(-0.02),
                                                                      rel=1e-2)


def test_core_reads_the_factor_without_a_kick(tmp_path):
    factor_files(str(tmp_path), "111_1.0", 1 / 250, -3.5 / 250)
    factor_files(str(tmp_path), "000_0.2", 1 / 470, -5 / 470)
    for code in ("111", "000"):
        os.remove(os.path.join(tmp_path, f"kick_{code}.txt"))
    assert measure.core(str(tmp_path)) == {"startup_factor": pytest.approx(3.5, rel=1e-3)}
    with pytest.raises(measure.BenchError, match="kick_"):
        measure.factor(str(tmp_path))


def test_factor_kick_that_does_not_ring_fails(tmp_path):
    factor_files(str(tmp_path), "111_1.0", 1 / 250, -4 / 250)
    factor_files(str(tmp_path), "000_0.2", 1 / 470, -4 / 470)
    # 0.25 GHz: under one period in 4.2 ns
    kick_files(str(tmp_path), f0=0.25e9)
    with pytest.raises(measure.DesignMiss, match="does not ring"):
        measure.factor(str(tmp_path))


def test_factor_kick_missing_fails(tmp_path):
    factor_files(str(tmp_path), "111_1.0", 1 / 250, -4 / 250)
    factor_files(str(tmp_path), "000_0.2", 1 / 470, -4 / 470)
    os.remove(os.path.join(tmp_path, "kick_000.txt"))
    with pytest.raises(measure.BenchError, match="kick_"):
        measure.factor(str(tmp_path))


def test_factor_without_negative_conductance_fails(tmp_path):
    factor_files(str(tmp_path), "111_1.0", 1 / 250, 1 / 1000)
    factor_files(str(tmp_path), "000_0.2", 1 / 470, -3 / 470)
    with pytest.raises(measure.BenchError, match="no negative"):
        measure.factor(str(tmp_path))


def whole_file(path, f_tank, divide):
    time, vtank = sine(f_tank, 0.6, stop=45e-9)
    _, vdiv = sine(f_tank / divide, 0.3, stop=45e-9)
    write_table(path, {"time": time, "vtank": vtank, "vdiv": vdiv})


@pytest.mark.parametrize("bad", ["000_0.2", "111_1.0"])
def test_whole_ratio_furthest_from_two(tmp_path, bad):
    for name, f in (("100_0.6", 2.5e9), ("000_0.2", 2.8e9), ("111_1.0", 2.2e9)):
        whole_file(os.path.join(tmp_path, f"whole_{name}.txt"), f, 2.4 if name == bad else 2.0)
    figures = measure.whole(str(tmp_path))
    assert figures["f_ghz"] == pytest.approx(2.5, rel=1e-3)
    assert figures["div_ratio"] == pytest.approx(2.4, rel=2e-2)


BIAS_LEVELS = dict(nbias=0.46, ntail=0.47, vbn=0.91, vgb=0.32, vgh=0.65)


def test_supply_whole_periods(tmp_path):
    tank_file(os.path.join(tmp_path, "supply.txt"), 2.5e9,
              idd=lambda t: 3.4e-3 + 0.5e-3 * np.sin(2 * math.pi * 5e9 * t), **BIAS_LEVELS)
    assert measure.supply(str(tmp_path))["idd_ma"] == pytest.approx(3.4, rel=1e-3)


def test_supply_bias_levels_at_the_operating_point(tmp_path):
    # each level is read at the first sample, not averaged over a drift that follows
    levels = dict(BIAS_LEVELS, vgb=lambda t: 0.32 - 2 * t / 17e-9 * 0.1)
    tank_file(os.path.join(tmp_path, "supply.txt"), 2.5e9, idd=3.4e-3, **levels)
    figures = measure.supply(str(tmp_path))
    assert figures["vgb_mv"] == pytest.approx(320, abs=0.5)
    assert figures["vgh_mv"] == pytest.approx(650, abs=0.5)
    assert figures["vbn_mv"] == pytest.approx(910, abs=0.5)


@pytest.mark.parametrize("damage", ["missing", "negative"])
def test_supply_bias_level_missing_or_wrong_fails(tmp_path, damage):
    levels = dict(BIAS_LEVELS)
    if damage == "missing":
        del levels["vgh"]
    else:
        levels["vgb"] = -0.1
    tank_file(os.path.join(tmp_path, "supply.txt"), 2.5e9, idd=3.4e-3, **levels)
    with pytest.raises(measure.BenchError):
        measure.supply(str(tmp_path))


def test_pushing_slope(tmp_path):
    tank_file(os.path.join(tmp_path, "pushing_-0.06.txt"), 2.500e9)
    tank_file(os.path.join(tmp_path, "pushing_0.06.txt"), 2.506e9)
    assert measure.pushing(str(tmp_path))["mhz_per_v"] == pytest.approx(50, rel=2e-2)


def test_startup_folder(tmp_path):
    enable = 2e-9
    time = np.arange(0, 40e-9, STEP)
    grow = np.clip(time - enable, 0, None)
    with open(tmp_path / "enable.txt", "w") as handle:
        handle.write(f"t_enable = {enable}\n")
    for code, tau in (("111", 1.0e-9), ("000", 0.6e-9)):
        envelope = 0.7 / (1 + (0.7 / 1e-3 - 1) * np.exp(-grow / tau))
        write_table(os.path.join(tmp_path, f"startup_{code}.txt"), {
            "time": time, "vtank": envelope * np.sin(2 * math.pi * 2.5e9 * time),
            "idd": 0.3e-3 + 4e-3 * (1 - np.exp(-grow / 0.5e-9))})
    figures = measure.startup(str(tmp_path))
    assert figures["t90_ns"] == pytest.approx(1.0 * math.log(9 * (700 - 1)), abs=0.25)
    # 90% of the final 4.3 mA from 0.3 mA of bias current
    assert figures["tail_settle_ns"] == pytest.approx(0.5 * math.log(4 / 0.43), abs=0.02)


def test_noise_leeson_known_answer(tmp_path, monkeypatch):
    rp, c, f0, excess, temp_c = 470.0, 1.35e-12, 2.5e9, 4.0, 27.0
    kelvin = temp_c + 273.15
    inductance = 1 / ((2 * math.pi * f0) ** 2 * c)
    freq = np.linspace(2.0e9, 3.0e9, 2001)
    z = 1 / (1 / rp + 1j * (2 * math.pi * freq * c - 1 / (2 * math.pi * freq * inductance)))
    inoise = np.full_like(freq, math.sqrt(excess * 4 * measure.BOLTZMANN * kelvin / rp))
    write_table(os.path.join(tmp_path, "noise_tank.txt"),
                {"frequency": freq, "zre": z.real, "zim": z.imag})
    write_table(os.path.join(tmp_path, "noise_in.txt"), {"frequency": freq, "inoise": inoise})
    bias_files(str(tmp_path), {"nbias": 1e6, "vbn": 1e6, "vgb": 1e6, "vgh": 1e6, "ibias": 1e9},
               {"nbias": 1e-9, "vbn": 1e-9, "vgb": 1e-9, "vgh": 1e-9})
    monkeypatch.setenv("SIGNOFF_TEMP", str(temp_c))
    quality = rp * math.sqrt(c / inductance)
    power = 0.6 ** 2 / (2 * rp)
    expected = 10 * math.log10(2 * excess * measure.BOLTZMANN * kelvin / power
                               * (1 + (f0 / (2 * quality * 1e6)) ** 2))
    figures = measure.noise(str(tmp_path))
    assert figures["tank_q"] == pytest.approx(quality, rel=2e-2)
    assert figures["pn_1mhz_dbc"] == pytest.approx(expected, abs=0.2)


def test_noise_without_temperature_fails(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_TEMP", raising=False)
    tank_file(os.path.join(tmp_path, "noise_base.txt"), 2.5e9, 0.6)
    freq = np.linspace(2.0e9, 3.0e9, 201)
    z = 1 / (1 / 470 + 1j * (2 * math.pi * freq * 1.35e-12 - 1 / (2 * math.pi * freq * 3.0e-9)))
    write_table(os.path.join(tmp_path, "noise_tank.txt"), {"frequency": freq, "zre": z.real, "zim": z.imag})
    write_table(os.path.join(tmp_path, "noise_in.txt"), {"frequency": freq, "inoise": np.full_like(freq, 1e-11)})
    with pytest.raises(measure.BenchError, match="SIGNOFF_TEMP"):
        measure.noise(str(tmp_path))


def test_noise_leeson_window_known_answer(tmp_path):
    # 2.4 GHz at 0.5 V until 17 ns, then 2.6 GHz at 0.7 V: f0 and amplitude from the first part only
    time = np.linspace(0, 37e-9, 18501)
    early = time <= 17e-9
    phase = np.where(early, 2 * math.pi * 2.4e9 * time,
                     2 * math.pi * 2.4e9 * 17e-9 + 2 * math.pi * 2.6e9 * (time - 17e-9))
    vtank = np.where(early, 0.5, 0.7) * np.sin(phase)
    path = os.path.join(tmp_path, "noise_base.txt")
    write_table(path, {"time": time, "vtank": vtank})
    frequency, amplitude = measure.window_point(path, *measure.LEESON_NS)
    assert frequency == pytest.approx(2.4e9, rel=1e-3)
    assert amplitude == pytest.approx(0.5, rel=1e-2)
    late, _ = measure.window_point(path, 20e-9, 37e-9)
    assert late == pytest.approx(2.6e9, rel=1e-3)


def test_noise_leeson_window_short_run_fails(tmp_path):
    time, vtank = sine(2.5e9, 0.6, stop=15e-9)
    path = os.path.join(tmp_path, "noise_base.txt")
    write_table(path, {"time": time, "vtank": vtank})
    with pytest.raises(measure.BenchError, match="before 17"):
        measure.window_point(path, *measure.LEESON_NS)


# baseband FM of the bias inputs

def test_baseband_fm_known_answer():
    # 100 MHz/V with 10 nV/rtHz at 1 MHz: 1/2 (1 Hz / 1 MHz)^2
    assert 10 * math.log10(measure.baseband_fm(100e6, 10e-9)) == pytest.approx(-123.01, abs=0.01)
    assert 10 * math.log10(measure.baseband_fm(-100e6, 10e-9)) == pytest.approx(-123.01, abs=0.01)
    two = 2 * measure.baseband_fm(100e6, 10e-9)
    assert 10 * math.log10(two) == pytest.approx(-123.01 + 3.01, abs=0.01)


def noise_folder(folder, slopes, densities, f_base=2.5e9):
    """Leeson inputs as in test_noise_leeson_known_answer, plus a base run, one step run
    and one baseband spectrum for each bias input."""
    rp, c, excess = 470.0, 1.35e-12, 4.0
    inductance = 1 / ((2 * math.pi * 2.5e9) ** 2 * c)
    freq = np.linspace(2.0e9, 3.0e9, 2001)
    z = 1 / (1 / rp + 1j * (2 * math.pi * freq * c - 1 / (2 * math.pi * freq * inductance)))
    inoise = np.full_like(freq, math.sqrt(excess * 4 * measure.BOLTZMANN * 300.15 / rp))
    write_table(os.path.join(folder, "noise_tank.txt"), {"frequency": freq, "zre": z.real, "zim": z.imag})
    write_table(os.path.join(folder, "noise_in.txt"), {"frequency": freq, "inoise": inoise})
    bias_files(folder, slopes, densities, f_base)


def bias_files(folder, slopes, densities, f_base=2.5e9):
    tank_file(os.path.join(folder, "noise_base.txt"), f_base, 0.6)
    baseband = np.logspace(5, 7, 21)
    for node, step in (("nbias", 5e-3), ("vbn", 10e-3), ("vgb", 10e-3), ("vgh", 10e-3), ("ibias", 1e-6)):
        tank_file(os.path.join(folder, f"noise_step_{node}.txt"), f_base + slopes[node] * step, 0.6,
                  step=step)
        if node != "ibias":
            # 1/f above a white floor, so that the reading must interpolate at 1 MHz
            density = densities[node] * np.sqrt(0.5 + 0.5e6 / baseband)
            write_table(os.path.join(folder, f"noise_{node}.txt"),
                        {"frequency": baseband, "vnoise": density})


def test_noise_total_known_answer(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    # vgh moves the frequency twice as much as nbias and vbn with the same noise: 6 dB more
    slopes = {"nbias": -100e6, "vbn": 100e6, "vgb": 300e6, "vgh": -200e6, "ibias": -4.5e12}
    densities = {"nbias": 10e-9, "vbn": 10e-9, "vgb": 1e-12, "vgh": 10e-9}
    noise_folder(str(tmp_path), slopes, densities)
    figures = measure.noise(str(tmp_path))
    assert figures["k_nbias_mhz_per_v"] == pytest.approx(-100, rel=1e-2)
    assert figures["k_vbn_mhz_per_v"] == pytest.approx(100, rel=1e-2)
    assert figures["k_vgb_mhz_per_v"] == pytest.approx(300, rel=1e-2)
    assert figures["vn_nbias_nv"] == pytest.approx(10, rel=1e-3)
    assert figures["pn_nbias_dbc"] == pytest.approx(-123.01, abs=0.1)
    assert figures["pn_vbn_dbc"] == pytest.approx(-123.01, abs=0.1)
    assert figures["k_vgh_mhz_per_v"] == pytest.approx(-200, rel=1e-2)
    assert figures["vn_vgh_nv"] == pytest.approx(10, rel=1e-3)
    assert figures["pn_vgh_dbc"] == pytest.approx(-123.01 + 6.02, abs=0.1)
    assert figures["df_dibias_mhz_per_ua"] == pytest.approx(-4.5, rel=1e-2)
    leeson = 10 ** (figures["pn_1mhz_dbc"] / 10)
    expected = 10 * math.log10(leeson + (2 + 4) * 0.5 * (100e6 * 10e-9 / 1e6) ** 2)
    assert figures["pn_total_dbc"] == pytest.approx(expected, abs=0.1)
    assert figures["pn_total_dbc"] > figures["pn_1mhz_dbc"] + 0.1


@pytest.mark.parametrize("damage", ["missing", "garbled", "silent", "no_step", "short_sweep", "no_vgh"])
def test_noise_total_bad_input_fails(tmp_path, monkeypatch, damage):
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    slopes = {"nbias": -900e6, "vbn": -80e6, "vgb": 90e6, "vgh": 90e6, "ibias": -2e12}
    noise_folder(str(tmp_path), slopes, {"nbias": 10e-9, "vbn": 50e-9, "vgb": 50e-9, "vgh": 50e-9})
    target = os.path.join(tmp_path, "noise_vgb.txt")
    if damage == "missing":
        os.remove(target)
    elif damage in ("garbled", "silent"):
        shutil.copy(os.path.join(CASES, f"noise_{damage}.txt"), target)
    elif damage == "no_step":
        tank_file(os.path.join(tmp_path, "noise_step_vbn.txt"), 2.5e9, 0.6, step=0.0)
    elif damage == "no_vgh":
        os.remove(os.path.join(tmp_path, "noise_vgh.txt"))
    else:
        write_table(target, {"frequency": np.logspace(6.1, 7, 5), "vnoise": np.full(5, 1e-8)})
    with pytest.raises(measure.BenchError):
        measure.noise(str(tmp_path))


def stress_columns(name, gate, drain, source, bulk):
    return {f"{name}_g": gate, f"{name}_d": drain, f"{name}_s": source, f"{name}_b": bulk}


STRESS_CASES = [(rail, code) for rail in ("vtune0", "vtunevdd") for code in ("000", "111")]


def stress_file(folder, rail, code, devices, vdd=1.32, vtune=None):
    """One stress table; devices maps a name to its (gate, drain, source, bulk) arrays."""
    time = np.arange(0, 10e-9, STEP)
    if vtune is None:
        vtune = 0.0 if rail == "vtune0" else vdd
    columns = {"time": time, "vtune": np.full_like(time, vtune), "vdd": np.full_like(time, vdd)}
    for name, (gate, drain, source, bulk) in devices.items():
        columns.update(stress_columns(name, gate, drain, source, bulk))
    write_table(os.path.join(folder, f"stress_{rail}_{code}.txt"), columns)


def mild(time):
    """A device well inside the limit: 0.8 V at most between any two terminals."""
    source = np.full_like(time, 0.1)
    return (source + 0.5 + 0.2 * np.sin(2 * math.pi * 2.5e9 * time), source + 0.3, source,
            np.zeros_like(time))


@pytest.mark.parametrize("hot", ["var0p", "pairnn"])
@pytest.mark.parametrize("case", STRESS_CASES)
def test_stress_worst_device_case_and_pair(tmp_path, capsys, hot, case):
    # one device in one file has its source 0.9 V below its bulk (drain 0.6 V below);
    # every other pair, file and device stays at 0.8 V or less
    time = np.arange(0, 10e-9, STEP)
    for rail, code in STRESS_CASES:
        devices = {name: mild(time) for name in ("var0p", "pairnn")}
        if (rail, code) == case:
            gate, _, _, bulk = devices[hot]
            source = np.full_like(time, -0.9)
            devices[hot] = (source + 0.5 + 0.2 * np.sin(2 * math.pi * 2.5e9 * time),
                            source + 0.3, source, bulk)
        stress_file(str(tmp_path), rail, code, devices)
    assert measure.stress(str(tmp_path))["max_terminal_v"] == pytest.approx(0.9, abs=2e-3)
    worst = [line for line in capsys.readouterr().err.splitlines() if "worst at" in line]
    assert worst == [f"stress: worst at stress_{case[0]}_{case[1]}.txt {hot} sb"]


def test_stress_gate_to_drain(tmp_path, capsys):
    # a varactor-like gate swinging -1.3 to 0.5 V against a drain at 0.6 V: 1.9 V gate to drain
    time = np.arange(0, 10e-9, STEP)
    zero = np.zeros_like(time)
    gate = -0.4 + 0.9 * np.sin(2 * math.pi * 2.5e9 * time)
    for rail, code in STRESS_CASES:
        stress_file(str(tmp_path), rail, code, {"dev": (gate, zero + 0.6, zero, zero)})
    assert measure.stress(str(tmp_path))["max_terminal_v"] == pytest.approx(1.9, abs=2e-3)
    assert "dev gd" in capsys.readouterr().err


def test_stress_vtune_high_gate_low(tmp_path, capsys):
    # gate at 0.3 V swinging 0.5 V under a channel at Vtune = VDD = 1.32 V: 1.52 V, only at
    # the high rail; at Vtune 0 the same gate reaches 0.8 V
    time = np.arange(0, 10e-9, STEP)
    gate = 0.3 + 0.5 * np.sin(2 * math.pi * 2.5e9 * time)
    for rail, code in STRESS_CASES:
        channel = np.full_like(time, 0.0 if rail == "vtune0" else 1.32)
        stress_file(str(tmp_path), rail, code, {"var0p": (gate, channel, channel, channel)})
    assert measure.stress(str(tmp_path))["max_terminal_v"] == pytest.approx(1.52, abs=2e-3)
    assert "worst at stress_vtunevdd_" in capsys.readouterr().err


def test_stress_missing_rail_fails(tmp_path):
    # the Vtune = VDD runs are missing: four files all the same, but two rails short
    time = np.arange(0, 10e-9, STEP)
    for code in ("000", "111", "001", "110"):
        stress_file(str(tmp_path), "vtune0", code, {"dev": mild(time)})
    with pytest.raises(measure.BenchError, match="expected"):
        measure.stress(str(tmp_path))


def test_stress_too_few_files_fails(tmp_path):
    time = np.arange(0, 10e-9, STEP)
    for code in ("000", "111"):
        stress_file(str(tmp_path), "vtune0", code, {"dev": mild(time)})
    with pytest.raises(measure.BenchError, match="files match"):
        measure.stress(str(tmp_path))


def test_stress_vtune_off_its_rail_fails(tmp_path):
    # Vtune left at 1.0 V in a file that claims VDD
    time = np.arange(0, 10e-9, STEP)
    for rail, code in STRESS_CASES:
        stress_file(str(tmp_path), rail, code, {"dev": mild(time)},
                    vtune=1.0 if rail == "vtunevdd" else None)
    with pytest.raises(measure.BenchError, match="averages"):
        measure.stress(str(tmp_path))


def test_constant_gate_column_fails(tmp_path):
    # a gate that never moves was not saved through the run
    time = np.arange(0, 10e-9, STEP)
    for rail, code in STRESS_CASES:
        stress_file(str(tmp_path), rail, code, {"dev": (
            np.full_like(time, 0.6), 0.6 + 0.1 * np.sin(2 * math.pi * 1e9 * time),
            np.zeros_like(time), np.zeros_like(time))})
    with pytest.raises(measure.BenchError, match="constant"):
        measure.stress(str(tmp_path))


def test_stress_garbled_table_fails(tmp_path):
    time = np.arange(0, 10e-9, STEP)
    for rail, code in STRESS_CASES:
        stress_file(str(tmp_path), rail, code, {"dev": mild(time)})
    path = os.path.join(tmp_path, "stress_vtunevdd_111.txt")
    with open(path, "a") as handle:
        handle.write("1e-8 0.1 nan\n")
    with pytest.raises(measure.BenchError):
        measure.stress(str(tmp_path))


# divider and settling

def divider_file(path, f_tank, divide, stop=25e-9):
    time, vtank = sine(f_tank, 0.8, stop=stop)
    _, vdiv = sine(f_tank / divide, 0.3, stop=stop)
    write_table(path, {"time": time, "vtank": vtank, "vdiv": vdiv})


@pytest.mark.parametrize("divide", [2.0, 1.9, 2.1])
def test_divider_ratio(tmp_path, divide):
    divider_file(os.path.join(tmp_path, "divider.txt"), 2.8e9, divide)
    assert measure.divider(str(tmp_path))["div_ratio"] == pytest.approx(divide, rel=2e-3)


def test_divider_output_swing(tmp_path):
    # 0.3 V peak of a 1.4 GHz output, not 0.6 V peak to peak nor the tank's 0.8 V
    divider_file(os.path.join(tmp_path, "divider.txt"), 2.8e9, 2.0)
    assert measure.divider(str(tmp_path))["out_mv"] == pytest.approx(300, rel=1e-2)


def test_divider_swallowed_edge_misses(tmp_path):
    # one divider period stretched to two tank periods more: one output edge missing
    time, vtank = sine(2.8e9, 0.8, stop=25e-9)
    phase = 2 * math.pi * 1.4e9 * time
    phase = phase - np.clip((time - 12e-9) / (1 / 1.4e9), 0, 1) * 2 * math.pi
    write_table(os.path.join(tmp_path, "divider.txt"),
                {"time": time, "vtank": vtank, "vdiv": 0.3 * np.sin(phase)})
    assert abs(measure.divider(str(tmp_path))["div_ratio"] - 2) > 0.01


def test_divider_silent_output_fails(tmp_path):
    divider_file(os.path.join(tmp_path, "divider.txt"), 2.8e9, 2.0)
    table = measure.read_table(os.path.join(tmp_path, "divider.txt"))
    write_table(os.path.join(tmp_path, "divider.txt"),
                {"time": table["time"], "vtank": table["vtank"], "vdiv": 0.01 * table["vdiv"]})
    with pytest.raises(measure.DesignMiss):
        measure.divider(str(tmp_path))


SETTLE_POINTS = ["bands_000", "bands_111", "kvco_000", "pushing_100", "whole_100",
                 "tuning_111_0.2", "tuning_111_0.3"]


def settle_files(folder, drifting, early, late, step=-30e6):
    """A tank at `late` Hz, except `drifting`, which starts early/late above its final value; the
    tuning step's second point settles `step` Hz from its first."""
    time = np.arange(0, 172.5e-9, STEP)
    for name in SETTLE_POINTS:
        final = late + step if name == "tuning_111_0.3" else late
        start = final * early / late if name == drifting else final
        frequency = final + (start - final) * np.exp(-time / 30e-9)
        phase = 2 * math.pi * np.cumsum(frequency) * STEP
        write_table(os.path.join(folder, f"settle_{name}.txt"),
                    {"time": time, "vtank": 0.8 * np.sin(phase)})


@pytest.mark.parametrize("drifting", ["bands_111", "whole_100"])
def test_settle_finds_drifting_point(tmp_path, drifting):
    # 1% high at the start, decaying with 30 ns: the bench's window reads well above 0.1%
    settle_files(str(tmp_path), drifting, 2.525e9, 2.5e9)
    error = measure.settle(str(tmp_path))["settle_error_pct"]
    window = measure.SETTLE_WINDOWS[drifting.split("_")[0]]
    low = 1.0 * math.exp(-window[1] / 30)
    high = 1.0 * math.exp(-window[0] / 30)
    assert low * 0.9 < error < high * 1.1


def test_settle_steady_tank_reads_zero(tmp_path):
    settle_files(str(tmp_path), "bands_000", 2.5e9, 2.5e9)
    figures = measure.settle(str(tmp_path))
    assert figures["settle_error_pct"] == pytest.approx(0, abs=1e-3)
    assert figures["settle_slope_error_mhz_per_v"] == pytest.approx(0, abs=0.5)


@pytest.mark.parametrize("drifting", ["tuning_111_0.2", "tuning_111_0.3"])
def test_settle_tuning_step_slope_error(tmp_path, drifting):
    # one point of the step starts 1% high (about 25 MHz, 250 MHz/V over the 0.1 V step) and
    # decays with 30 ns; the levels' figure does not count it
    settle_files(str(tmp_path), drifting, 2.525e9, 2.5e9)
    figures = measure.settle(str(tmp_path))
    window = measure.SETTLE_WINDOWS["tuning"]
    low = 250 * math.exp(-window[1] / 30)
    high = 250 * math.exp(-window[0] / 30)
    assert low * 0.9 < figures["settle_slope_error_mhz_per_v"] < high * 1.1
    assert figures["settle_error_pct"] == pytest.approx(0, abs=1e-3)


def test_settle_missing_tuning_point_fails(tmp_path):
    settle_files(str(tmp_path), "bands_000", 2.5e9, 2.5e9)
    os.remove(tmp_path / "settle_tuning_111_0.3.txt")
    with pytest.raises(measure.BenchError, match="files"):
        measure.settle(str(tmp_path))


def test_settle_short_run_fails(tmp_path):
    settle_files(str(tmp_path), "bands_000", 2.5e9, 2.5e9)
    path = os.path.join(tmp_path, "settle_kvco_000.txt")
    time, vtank = sine(2.5e9, 0.8, stop=100e-9)
    write_table(path, {"time": time, "vtank": vtank})
    with pytest.raises(measure.BenchError, match="ends at"):
        measure.settle(str(tmp_path))
