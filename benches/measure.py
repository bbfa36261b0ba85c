#!/usr/bin/env python3
"""Figures of the VCO benches, from the tables that each deck writes with wrdata."""

import glob
import math
import os
import sys

import numpy as np

MIN_CROSSINGS = 20       # rising differential zero crossings a frequency point must show
MIN_AMPLITUDE = 0.400    # V peak differential, or the point did not oscillate
MIN_T90_FINAL = 0.500    # V peak differential, below which t90 means nothing
SETTLE_NS = 5.0          # amplitude and current windows start this long after the kick
FREQUENCY_NS = 25.0      # frequency windows start here: varactor gates settle with amplitude
TUNING_NS = 16.0         # the tuning bench reads slopes, whose neighbouring points settle alike
TUNING_VTUNES = (0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.9, 1.0)
BIT_LOW, BIT_HIGH = 0.3, 0.75    # V: a band bit pin held below or above these is a 0 or a 1
WHOLE_NS = 25.0          # the whole chain is measured over its last 25 ns
WHOLE_STOP_NS = 70.0     # of a run this long from enable
OUTPUT_LEAST = 0.050     # V peak differential: a CML output that toggles at all
FINAL_NS = 5.0           # the last stretch of a start-up run gives the final amplitude
BOLTZMANN = 1.380649e-23


class BenchError(Exception):
    """A run that gives no trustworthy figure: missing or garbled output."""


class DesignMiss(BenchError):
    """The circuit ran but did not oscillate or toggle as the figure needs.

    Its failing value is the figure, so the row fails rather than going unmeasured.
    """


# tables

def read_table(path):
    """Columns of a wrdata table written with wr_vecnames and wr_singlescale."""
    if not os.path.isfile(path):
        raise BenchError(f"{path}: missing")
    with open(path) as handle:
        lines = [line for line in handle.read().splitlines() if line.strip()]
    if len(lines) < 3:
        raise BenchError(f"{path}: too few lines")
    names = lines[0].split()
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(names):
            raise BenchError(f"{path}:{number}: {len(fields)} fields, header has {len(names)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise BenchError(f"{path}:{number}: not a number: {line.strip()}") from None
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise BenchError(f"{path}: non-finite values")
    table = {name: data[:, index] for index, name in enumerate(names)}
    time = data[:, 0]
    if names[0] in ("time", "frequency") and np.any(np.diff(time) <= 0):
        raise BenchError(f"{path}: {names[0]} does not increase")
    return table


def column(table, name, path="table"):
    if name not in table:
        raise BenchError(f"{path}: no column {name} (has {' '.join(table)})")
    return table[name]


def varying(table, name, path="table"):
    """A column that must move during a transient; a constant one was never saved as a vector."""
    values = column(table, name, path)
    if np.ptp(values) <= 1e-12:
        raise BenchError(f"{path}: {name} is constant, so it was not saved through the run")
    return values


# waveforms

def crossings(time, signal, rising=True):
    """Interpolated times where the signal crosses zero in one direction."""
    sign = signal >= 0
    if rising:
        index = np.nonzero(~sign[:-1] & sign[1:])[0]
    else:
        index = np.nonzero(sign[:-1] & ~sign[1:])[0]
    t0, t1 = time[index], time[index + 1]
    v0, v1 = signal[index], signal[index + 1]
    return t0 - v0 * (t1 - t0) / (v1 - v0)


def oscillation(time, signal, start, least=MIN_AMPLITUDE):
    """Frequency (Hz) and peak amplitude (V) of a steady oscillation after `start`.

    The amplitude is the median over whole periods of half the peak-to-peak value,
    and must reach `least`.
    """
    keep = time >= start
    time, signal = time[keep], signal[keep]
    edges = crossings(time, signal)
    if len(edges) < MIN_CROSSINGS:
        raise DesignMiss(f"{len(edges)} rising crossings after {start * 1e9:.1f} ns, "
                         f"need {MIN_CROSSINGS}")
    frequency = (len(edges) - 1) / (edges[-1] - edges[0])
    swings = []
    for first, last in zip(edges[:-1], edges[1:]):
        period = signal[(time >= first) & (time <= last)]
        if len(period) >= 4:
            swings.append((period.max() - period.min()) / 2)
    if not swings:
        raise BenchError("too few samples a period")
    amplitude = float(np.median(swings))
    if amplitude < least:
        raise DesignMiss(f"amplitude {amplitude * 1e3:.0f} mV, need {least * 1e3:.0f} mV")
    return frequency, amplitude


def half_cycle_peaks(time, signal):
    """Time and magnitude of the largest |signal| between neighbouring zero crossings."""
    sign = signal >= 0
    bounds = np.nonzero(sign[:-1] != sign[1:])[0] + 1
    peaks = []
    for first, last in zip(bounds[:-1], bounds[1:]):
        segment = np.abs(signal[first:last])
        where = first + int(np.argmax(segment))
        peaks.append((time[where], signal[where]))
    return np.array([p[0] for p in peaks]), np.abs(np.array([p[1] for p in peaks]))


def t90(time, signal, enable):
    """Time from `enable` until the envelope stays at or above 90% of its final value."""
    when, peak = half_cycle_peaks(time, signal)
    final_zone = when >= time[-1] - FINAL_NS * 1e-9
    if np.count_nonzero(final_zone) < 10:
        raise DesignMiss(f"{np.count_nonzero(final_zone)} half cycles in the last {FINAL_NS} ns")
    final = float(np.median(peak[final_zone]))
    if final < MIN_T90_FINAL:
        raise DesignMiss(f"final amplitude {final * 1e3:.0f} mV, t90 needs {MIN_T90_FINAL * 1e3:.0f} mV")
    after = when >= enable
    when, peak = when[after], peak[after]
    low = np.nonzero(peak < 0.9 * final)[0]
    reach = when[0] if len(low) == 0 else when[min(low[-1] + 1, len(when) - 1)]
    return reach - enable, final


def settle_time(time, signal, start, fraction=0.9):
    """Time from `start` until a rising signal first reaches `fraction` of its final mean."""
    final = float(np.mean(signal[time >= time[-1] - FINAL_NS * 1e-9]))
    if final <= 0:
        raise BenchError(f"final value {final:g} is not positive")
    after = (time >= start) & (signal >= fraction * final)
    if not np.any(after):
        raise DesignMiss("never reaches its final value")
    return float(time[np.argmax(after)] - start)


def whole_period_mean(time, value, edges):
    """Mean of `value` over the whole periods between the first and last edge."""
    if len(edges) < 2:
        raise BenchError("no whole period")
    grid = np.linspace(edges[0], edges[-1], 20 * (len(edges) - 1) * 10 + 1)
    return float(np.trapezoid(np.interp(grid, time, value), grid) / (edges[-1] - edges[0]))


# one point

def point(path, start=None):
    """Frequency and amplitude of the differential tank voltage in one table."""
    table = read_table(path)
    time = column(table, "time", path)
    start = time[0] + SETTLE_NS * 1e-9 if start is None else start
    try:
        return oscillation(time, column(table, "vtank", path), start)
    except BenchError as error:
        raise type(error)(f"{path}: {error}") from None


def window_point(path, first, last):
    """Frequency and amplitude of the differential tank voltage between `first` and `last` (s)
    of one table, which must run at least until `last`."""
    table = read_table(path)
    time = column(table, "time", path)
    if time[-1] < last * (1 - 1e-6):
        raise BenchError(f"{path}: ends at {time[-1] * 1e9:.2f} ns, before {last * 1e9:.2f} ns")
    keep = time <= last * (1 + 1e-6)
    try:
        return oscillation(time[keep], column(table, "vtank", path)[keep], first)
    except BenchError as error:
        raise type(error)(f"{path}: {error}") from None


def bench_files(folder, pattern, count):
    paths = sorted(glob.glob(os.path.join(folder, pattern)))
    if len(paths) != count:
        raise BenchError(f"{folder}: {len(paths)} files match {pattern}, expected {count}")
    return paths


# benches

def bands(folder):
    """Eight bands at the Vtune ends; files bands_CODE_VTUNE.txt, CODE as b2b1b0."""
    frequency, amplitude, margin = {}, [], []
    for path in bench_files(folder, "bands_*_*.txt", 16):
        code, vtune = os.path.basename(path)[6:-4].split("_")
        frequency[(int(code, 2), float(vtune))], amp = point(path, FREQUENCY_NS * 1e-9)
        amplitude.append(amp)
        table = read_table(path)
        window = table["time"] >= table["time"][0] + FREQUENCY_NS * 1e-9
        margin.append(float(varying(table, "vds_tail", path)[window].min()))
    if sorted({v for _, v in frequency}) != [0.2, 1.0] or len({c for c, _ in frequency}) != 8:
        raise BenchError(f"{folder}: band files are not codes 0 to 7 at 0.2 and 1.0 V")
    return {
        "f_min_ghz": min(frequency.values()) / 1e9,
        "f_max_ghz": max(frequency.values()) / 1e9,
        "overlap_mhz": overlap(frequency) / 1e6,
        "amp_min_mv": min(amplitude) * 1e3,
        "tail_vds_min_mv": min(margin) * 1e3,
    }


def overlap(frequency, low=2.35e9, high=2.65e9):
    """Least overlap of neighbouring bands where their junction lies in [low, high].

    Band code c+1 is lower than code c; its top (Vtune 0.2 V) must reach above the
    bottom of code c (Vtune 1.0 V). A gap is negative.
    """
    worst = None
    for code in range(7):
        bottom = frequency[(code, 1.0)]
        top_below = frequency[(code + 1, 0.2)]
        if max(bottom, top_below) < low or min(bottom, top_below) > high:
            continue
        value = top_below - bottom
        worst = value if worst is None else min(worst, value)
    if worst is None:
        raise BenchError("no band junction lies inside the tuning range")
    return worst


BIAS_NODES = ("vgb", "vgh", "vbn", "nbias", "ntail", "vtune_node")   # ntail: the core's tail gate


def kvco(folder):
    """Band 000 from Vtune 0.2 to 1.0 V; files kvco_VTUNE.txt.

    bias_shift_mv is the largest distance of a bias node's mean over one tank period
    from its DC value (the first sample, the operating point) inside the frequency
    window, so that a slope read while a bias is still pumped or recovering shows up.
    The 2f ripple on the nodes averages out over a period.
    """
    curve, shift = [], 0.0
    for path in bench_files(folder, "kvco_*.txt", 9):
        vtune = float(os.path.basename(path)[5:-4])
        curve.append((vtune, point(path, FREQUENCY_NS * 1e-9)[0]))
        shift = max(shift, bias_shift(read_table(path), path))
    _, slope = slopes(curve)
    return {"peak_mhz_per_v": float(np.abs(slope).max()) / 1e6, "bias_shift_mv": shift * 1e3}


def slopes(curve):
    """Midpoints and signed df/dVtune (Hz/V) between neighbouring (Vtune, frequency) points."""
    curve = np.asarray(curve, dtype=float)
    if curve.ndim != 2 or len(curve) < 2:
        raise BenchError("a slope needs two Vtune points or more")
    curve = curve[np.argsort(curve[:, 0])]
    vtune, frequency = curve[:, 0], curve[:, 1]
    if np.any(np.diff(vtune) <= 0):
        raise BenchError("repeated Vtune point")
    return (vtune[:-1] + vtune[1:]) / 2, np.diff(frequency) / np.diff(vtune)


def band_code(table, path):
    """Band code b2b1b0 from the bit pins written with the tank; each pin must hold still."""
    code = 0
    for bit in (2, 1, 0):
        level = column(table, f"bit{bit}", path)
        if np.all(level >= BIT_HIGH):
            value = 1
        elif np.all(level <= BIT_LOW):
            value = 0
        else:
            raise BenchError(f"{path}: bit{bit} is neither held low nor high "
                             f"({level.min():.3f} to {level.max():.3f} V)")
        code = 2 * code + value
    return code


def tuning_curve(folder, start=TUNING_NS):
    """One band from Vtune 0.2 to 1.0 V; files tuning_VTUNE.txt with vtank and bit0..bit2.

    Returns the band code and rows (vtune, frequency in Hz, amplitude in V peak), each read
    from `start` (ns) to the end of its run.
    """
    rows, codes = [], set()
    for path in bench_files(folder, "tuning_*.txt", len(TUNING_VTUNES)):
        try:
            vtune = float(os.path.basename(path)[7:-4])
        except ValueError:
            raise BenchError(f"{path}: no Vtune in the name") from None
        frequency, amplitude = point(path, start * 1e-9)
        codes.add(band_code(read_table(path), path))
        rows.append((vtune, frequency, amplitude))
    rows.sort()
    if [round(v, 3) for v, _, _ in rows] != list(TUNING_VTUNES):
        raise BenchError(f"{folder}: Vtune points {[v for v, _, _ in rows]}, "
                         f"expected {TUNING_VTUNES}")
    if len(codes) != 1:
        raise BenchError(f"{folder}: tables of bands {sorted(codes)} in one run")
    return codes.pop(), np.array(rows)


def tuning(folder):
    """One band's slopes: slope_max_mhz_per_v is the largest signed df/dVtune over the 0.1 V
    steps, below zero only where the frequency falls at every step."""
    code, rows = tuning_curve(folder)
    _, slope = slopes(rows[:, :2])
    return {"band": code, "slope_max_mhz_per_v": float(slope.max()) / 1e6,
            "peak_mhz_per_v": float(np.abs(slope).max()) / 1e6}


def bias_shift(table, path, nodes=BIAS_NODES):
    """Largest |period mean - v(0)| of the bias nodes inside the frequency window."""
    time = column(table, "time", path)
    window = time >= time[0] + FREQUENCY_NS * 1e-9
    edges = crossings(time[window], column(table, "vtank", path)[window])
    if len(edges) < 2:
        raise DesignMiss(f"{path}: no whole tank period in the frequency window")
    worst = 0.0
    for node in nodes:
        values = column(table, node, path)
        for first, last in zip(edges[:-1], edges[1:]):
            mean = whole_period_mean(time, values, [first, last])
            worst = max(worst, abs(mean - values[0]))
    return worst


def startup(folder):
    """Enable edge with a kick; files startup_CODE.txt; enable time in enable.txt."""
    enable = read_scalar(os.path.join(folder, "enable.txt"), "t_enable")
    worst_t90, worst_settle = None, None
    for path in bench_files(folder, "startup_*.txt", 2):
        table = read_table(path)
        time = column(table, "time", path)
        try:
            rise, _ = t90(time, column(table, "vtank", path), enable)
            settle = settle_time(time, varying(table, "idd", path), enable)
        except BenchError as error:
            raise type(error)(f"{path}: {error}") from None
        worst_t90 = rise if worst_t90 is None else max(worst_t90, rise)
        worst_settle = settle if worst_settle is None else max(worst_settle, settle)
    return {"t90_ns": worst_t90 * 1e9, "tail_settle_ns": worst_settle * 1e9}


def kick_ring(folder):
    """Largest ring of the start-up kick on the tank alone, tails off; files kick_CODE.txt."""
    kick = 0.0
    for path in bench_files(folder, "kick_*.txt", 2):
        table = read_table(path)
        ring = column(table, "vtank", path)
        if len(crossings(column(table, "time", path), ring)) < 4:
            raise DesignMiss(f"{path}: the kicked tank does not ring")
        kick = max(kick, float(np.abs(ring).max()))
    return kick


def buffer(folder):
    """Buffer output at the two band ends; files buffer_CODE_VTUNE.txt with vclk."""
    least = None
    for path in bench_files(folder, "buffer_*.txt", 2):
        point(path)
        table = read_table(path)
        time = column(table, "time", path)
        try:
            _, amp = oscillation(time, column(table, "vclk", path), time[0] + SETTLE_NS * 1e-9,
                                 OUTPUT_LEAST)
        except BenchError as error:
            raise type(error)(f"{path}: buffer output: {error}") from None
        least = amp if least is None else min(least, amp)
    return {"vpk_mv": least * 1e3}


BIAS_LINES = ("nbias", "ntail", "vbn", "vgb", "vgh")


def supply(folder):
    """Current of the vdd pin over whole periods, and each bias line's level at the DC operating
    point (the first sample); file supply.txt with idd (positive into vdd) and the bias lines."""
    path = os.path.join(folder, "supply.txt")
    point(path)
    table = read_table(path)
    time = column(table, "time", path)
    window = time >= time[0] + SETTLE_NS * 1e-9
    edges = crossings(time[window], column(table, "vtank", path)[window])
    current = whole_period_mean(time, column(table, "idd", path), edges)
    if current <= 0:
        raise BenchError(f"{path}: supply current {current:g} A is not positive")
    figures = {"idd_ma": current * 1e3}
    for name in BIAS_LINES:
        level = column(table, name, path)[0]
        if not 0 < level < 2:
            raise BenchError(f"{path}: {name} at {level:g} V is not a bias level")
        figures[f"{name}_mv"] = level * 1e3
    return figures


def whole(folder):
    """Whole chain from enable; files whole_CODE_VTUNE.txt with vtank and vdiv.

    f_ghz comes from band 100 at 0.6 V; div_ratio is the ratio furthest from 2.
    """
    centre, ratio = None, None
    for path in bench_files(folder, "whole_*.txt", 3):
        table = read_table(path)
        time = column(table, "time", path)
        start = time[-1] - WHOLE_NS * 1e-9
        try:
            f_tank, _ = oscillation(time, column(table, "vtank", path), start)
            f_div, _ = oscillation(time, column(table, "vdiv", path), start, OUTPUT_LEAST)
        except BenchError as error:
            raise type(error)(f"{path}: {error}") from None
        value = f_tank / f_div
        if ratio is None or abs(value - 2) > abs(ratio - 2):
            ratio = value
        if os.path.basename(path) == "whole_100_0.6.txt":
            centre = f_tank
    if centre is None:
        raise BenchError(f"{folder}: no whole_100_0.6.txt")
    return {"f_ghz": centre / 1e9, "div_ratio": ratio}


def divider(folder):
    """Buffer and divider on the running core; file divider.txt with vtank and vdiv.

    A divider that swallows or adds an edge moves the ratio by about 1/25 over the window.
    out_mv, the output's peak differential swing, is an analog figure beside the count, which
    shows the latches' mismatch where every sample divides by exactly 2.
    """
    path = os.path.join(folder, "divider.txt")
    table = read_table(path)
    time = column(table, "time", path)
    start = time[0] + SETTLE_NS * 1e-9
    try:
        f_tank, _ = oscillation(time, column(table, "vtank", path), start)
        f_div, swing = oscillation(time, column(table, "vdiv", path), start, OUTPUT_LEAST)
    except BenchError as error:
        raise type(error)(f"{path}: {error}") from None
    return {"div_ratio": f_tank / f_div, "out_mv": swing * 1e3}


def pushing(folder):
    """Band 100 at 0.6 V at two supplies; files pushing_STEP.txt, STEP the change of vdd in V."""
    curve = []
    for path in bench_files(folder, "pushing_*.txt", 2):
        curve.append((float(os.path.basename(path)[8:-4]), point(path, FREQUENCY_NS * 1e-9)[0]))
    (v0, f0), (v1, f1) = sorted(curve)
    return {"mhz_per_v": abs(f1 - f0) / (v1 - v0) / 1e6}


def factor(folder):
    """Start-up factor from .ac, and the start-up kick's ring on the tank alone (kick_CODE.txt)."""
    return {"startup_factor": startup_factor(folder), "kick_mv": kick_ring(folder) * 1e3}


def core(folder):
    """Start-up factor of the core alone on its coil, from .ac, as the factor bench reads it."""
    return {"startup_factor": startup_factor(folder)}


def startup_factor(folder):
    """Start-up factor from .ac; files factor_CODE_VTUNE_off.txt (tank alone) and _on.txt.

    Each holds frequency and the real and imaginary differential impedance seen by a
    1 A test current. Both conductances are taken where the core would run: where
    Im(Y) of the tank with the pairs on crosses zero, since the pairs' own capacitance
    pulls that resonance below the tank's alone. The pairs' conductance is Y_on - Y_off.
    """
    least = None
    for off_path in bench_files(folder, "factor_*_off.txt", 2):
        on_path = off_path[:-7] + "on.txt"
        off, on = read_table(off_path), read_table(on_path)
        freq = column(off, "frequency", off_path)
        if not np.array_equal(freq, column(on, "frequency", on_path)):
            raise BenchError(f"{on_path}: frequencies differ from {off_path}")
        y_tank = 1 / (column(off, "zre", off_path) + 1j * column(off, "zim", off_path))
        y_all = 1 / (column(on, "zre", on_path) + 1j * column(on, "zim", on_path))
        f0 = resonance(freq, y_all.imag)
        g_tank = np.interp(f0, freq, y_tank.real)
        g_pairs = np.interp(f0, freq, (y_all - y_tank).real)
        if g_tank <= 0:
            raise BenchError(f"{off_path}: tank conductance {g_tank:g} S is not positive")
        if g_pairs >= 0:
            raise DesignMiss(f"{on_path}: the pairs give no negative conductance")
        value = -g_pairs / g_tank
        least = value if least is None else min(least, value)
    return least


def resonance(freq, susceptance):
    """Frequency where a rising susceptance crosses zero (one crossing expected)."""
    edges = crossings(freq, susceptance)
    if len(edges) != 1:
        raise BenchError(f"{len(edges)} resonances in {freq[0]:.3g} to {freq[-1]:.3g} Hz")
    return float(edges[0])


def noise(folder):
    """Leeson estimate at 1 MHz from .noise at the operating point (an estimate).

    noise_base.txt: the running oscillator (vtank) from its start; f0 and the amplitude come
    from LEESON_NS (from SETTLE_NS after the kick to 17 ns), and the base frequency of df/dx from
    FREQUENCY_NS to its end;
    noise_tank.txt: frequency, zre, zim of the tank alone (tails off), for Rp and Q;
    noise_in.txt: frequency, inoise, the input-referred current noise (A/rtHz) of tank,
    pairs and bias resistors with the tails on. F is that noise over the tank's own 4kT/Rp.
    The temperature comes from SIGNOFF_TEMP.
    noise_step_NODE.txt: the running oscillator with a small step (column step) of a bias
    input of the core, or of ibias, against noise_base.txt for df/dx; noise_NODE.txt: frequency, vnoise, the
    baseband noise of that input at the operating point. pn_total_dbc adds each input's
    1/2 (K v_n / fm)^2 to the Leeson term.
    """
    f0, amplitude = window_point(os.path.join(folder, "noise_base.txt"), *LEESON_NS)
    tank = read_table(os.path.join(folder, "noise_tank.txt"))
    freq = column(tank, "frequency")
    z = column(tank, "zre") + 1j * column(tank, "zim")
    y = 1 / z
    f_res = resonance(freq, y.imag)
    rp = 1 / float(np.interp(f_res, freq, y.real))
    quality = loaded_q(freq, np.abs(z), f_res)
    spectrum = read_table(os.path.join(folder, "noise_in.txt"))
    current_noise = float(np.interp(f_res, column(spectrum, "frequency"),
                                    column(spectrum, "inoise"))) ** 2
    if "SIGNOFF_TEMP" not in os.environ:
        raise BenchError("SIGNOFF_TEMP is not set")
    temperature = float(os.environ["SIGNOFF_TEMP"]) + 273.15
    excess = current_noise / (4 * BOLTZMANN * temperature / rp)
    if excess < 1:
        raise BenchError(f"noise factor {excess:.2f} below 1: the tank's own noise is missing")
    power = amplitude ** 2 / (2 * rp)
    leeson = 2 * excess * BOLTZMANN * temperature / power * (1 + (f0 / (2 * quality * OFFSET)) ** 2)
    figures = {"pn_1mhz_dbc": 10 * math.log10(leeson), "noise_factor": excess, "tank_q": quality}

    # baseband FM of the core's bias inputs, summed in power with the Leeson term
    base, _ = point(os.path.join(folder, "noise_base.txt"), FREQUENCY_NS * 1e-9)
    terms = []
    for node in BIAS_INPUTS:
        slope = frequency_slope(folder, node, base)
        density = bias_noise(folder, node)
        term = baseband_fm(slope, density)
        terms.append(term)
        figures[f"k_{node}_mhz_per_v"] = slope / 1e6
        figures[f"vn_{node}_nv"] = density * 1e9
        figures[f"pn_{node}_dbc"] = 10 * math.log10(term)
    figures["pn_total_dbc"] = 10 * math.log10(leeson + sum(terms))
    figures["df_dibias_mhz_per_ua"] = frequency_slope(folder, "ibias", base) / 1e12
    return figures


OFFSET = 1e6                               # Hz, the offset of every phase-noise figure
LEESON_NS = (SETTLE_NS * 1e-9, 17e-9)      # s, the window of f0 and amplitude in the base run
BIAS_INPUTS = ("nbias", "vbn", "vgb", "vgh")   # bias inputs of the core, in noise_NODE.txt;
                                              # benches/noise.sp lists the same


def baseband_fm(slope, density, offset=OFFSET):
    """Single-sideband phase noise (1/Hz) of a node with noise `density` (V/rtHz) at the
    offset that moves the frequency by `slope` (Hz/V): L = 1/2 (K v_n / fm)^2."""
    if not (math.isfinite(slope) and math.isfinite(density)) or density < 0:
        raise BenchError(f"bad slope {slope} or noise density {density}")
    return 0.5 * (slope * density / offset) ** 2


def frequency_slope(folder, node, base):
    """df/dx from the run with a small step of x in noise_step_NODE.txt (column step)
    against the frequency `base` without it, both read from FREQUENCY_NS on."""
    path = os.path.join(folder, f"noise_step_{node}.txt")
    table = read_table(path)
    steps = column(table, "step", path)
    step = float(steps[0])
    if step == 0 or np.ptp(steps) != 0:
        raise BenchError(f"{path}: step {step}, must be one non-zero value")
    frequency, _ = point(path, FREQUENCY_NS * 1e-9)
    if frequency == base:
        raise BenchError(f"{path}: the step left the frequency exactly unchanged, so it never reached the core")
    return (frequency - base) / step


def bias_noise(folder, node, offset=OFFSET):
    """Output noise density (V/rtHz) of a bias input at the offset, from noise_NODE.txt."""
    path = os.path.join(folder, f"noise_{node}.txt")
    table = read_table(path)
    freq, density = column(table, "frequency", path), column(table, "vnoise", path)
    if not freq[0] <= offset <= freq[-1]:
        raise BenchError(f"{path}: {freq[0]:.3g} to {freq[-1]:.3g} Hz misses {offset:.3g} Hz")
    if np.any(density <= 0):
        raise BenchError(f"{path}: noise density not positive, so the node's noise is missing")
    return float(np.exp(np.interp(math.log(offset), np.log(freq), np.log(density))))


def loaded_q(freq, magnitude, f_res):
    """Q from the -3 dB width of |Z| around the resonance."""
    peak = float(np.interp(f_res, freq, magnitude))
    above = magnitude >= peak / math.sqrt(2)
    index = int(np.argmin(np.abs(freq - f_res)))
    low, high = index, index
    while low > 0 and above[low - 1]:
        low -= 1
    while high < len(freq) - 1 and above[high + 1]:
        high += 1
    if low == 0 or high == len(freq) - 1:
        raise BenchError("the -3 dB band runs off the sweep")
    return f_res / (freq[high] - freq[low])


STRESS_RAILS = ("vtune0", "vtunevdd")   # Vtune at 0 and at VDD
STRESS_CODES = ("000", "111")
RAIL_TOLERANCE = 0.020                   # V, mean Vtune off its rail


def stress(folder):
    """Largest voltage between any two terminals of the listed devices.

    Files stress_RAIL_CODE.txt, one for each Vtune rail and band code, with the columns
    vtune and vdd and, for each device, the node voltages NAME_g, NAME_d, NAME_s and NAME_b.
    """
    paths = bench_files(folder, "stress_*.txt", len(STRESS_RAILS) * len(STRESS_CODES))
    found = {os.path.basename(path)[7:-4]: path for path in paths}
    wanted = [f"{rail}_{code}" for rail in STRESS_RAILS for code in STRESS_CODES]
    if sorted(found) != sorted(wanted):
        raise BenchError(f"{folder}: stress files {' '.join(sorted(found))}, "
                         f"expected {' '.join(wanted)}")
    worst, where = None, None
    for case in wanted:
        path = found[case]
        table = read_table(path)
        # Vtune must sit on the rail that the file names
        vtune, vdd = column(table, "vtune", path), column(table, "vdd", path)
        rail = 0.0 if case.startswith("vtune0_") else float(np.mean(vdd))
        if abs(float(np.mean(vtune)) - rail) > RAIL_TOLERANCE:
            raise BenchError(f"{path}: Vtune averages {np.mean(vtune):.3f} V, not {rail:.3f} V")
        names = sorted({key[:-2] for key in table if key.endswith("_g")})
        if not names:
            raise BenchError(f"{path}: no device columns")
        case_worst, case_where = None, None
        for name in names:
            # a varactor's drain and source share vtune and its bulk sits on vtune or vdd, so
            # only its gate must move
            nodes = {"g": varying(table, f"{name}_g", path)}
            nodes.update({part: column(table, f"{name}_{part}", path) for part in "dsb"})
            for first, second in ("gs", "gd", "gb", "ds", "db", "sb"):
                peak = float(np.abs(nodes[first] - nodes[second]).max())
                if case_worst is None or peak > case_worst:
                    case_worst, case_where = peak, f"{name} {first}{second}"
        print(f"stress: {os.path.basename(path)} worst {case_worst:.4f} V at {case_where}",
              file=sys.stderr)
        if worst is None or case_worst > worst:
            worst, where = case_worst, f"{os.path.basename(path)} {case_where}"
    print(f"stress: worst at {where}", file=sys.stderr)
    return {"max_terminal_v": worst}


# each frequency bench's own window (ns) and the late one it must agree with
SETTLE_WINDOWS = {"bands": (FREQUENCY_NS, 37.0), "kvco": (FREQUENCY_NS, 37.0),
                  "pushing": (FREQUENCY_NS, 37.0), "tuning": (TUNING_NS, 27.0),
                  "whole": (WHOLE_STOP_NS - WHOLE_NS, WHOLE_STOP_NS)}
LATE_WINDOW = (150.0, 172.0)
SETTLE_LEVELS = 5        # points whose frequency a bench reads
SETTLE_SLOPE = ("tuning_111_0.2", "tuning_111_0.3")   # a step whose slope the tuning bench reads


def settle(folder):
    """Frequency read in each bench's window against the same point after 150 ns.

    Files settle_BENCH_CODE.txt and the two points of settle_tuning_111_VTUNE.txt;
    settle_error_pct is the largest relative difference of a level, and
    settle_slope_error_mhz_per_v how far the tuning step's slope in its window lies from
    the slope after 150 ns.
    """
    paths = bench_files(folder, "settle_*.txt", SETTLE_LEVELS + len(SETTLE_SLOPE))
    worst, where, slope = None, None, {}
    for path in paths:
        name = os.path.basename(path)[7:-4]
        bench = name.split("_")[0]
        if bench not in SETTLE_WINDOWS:
            raise BenchError(f"{path}: no window for bench {bench}")
        table = read_table(path)
        time, vtank = column(table, "time", path), column(table, "vtank", path)
        if time[-1] < LATE_WINDOW[1] * 1e-9 * 0.999:
            raise BenchError(f"{path}: ends at {time[-1] * 1e9:.1f} ns")
        readings = []
        for first, last in (SETTLE_WINDOWS[bench], LATE_WINDOW):
            keep = (time >= first * 1e-9) & (time <= last * 1e-9)
            try:
                readings.append(oscillation(time[keep], vtank[keep], first * 1e-9)[0])
            except BenchError as error:
                raise type(error)(f"{path}: {error}") from None
        print(f"settle: {os.path.basename(path)} {readings[0] / 1e9:.5f} GHz in its window, "
              f"{readings[1] / 1e9:.5f} GHz after 150 ns", file=sys.stderr)
        if name in SETTLE_SLOPE:
            slope[name] = readings
            continue
        error = abs(readings[0] - readings[1]) / readings[1] * 100
        if worst is None or error > worst:
            worst, where = error, os.path.basename(path)
    if sorted(slope) != sorted(SETTLE_SLOPE) or worst is None:
        raise BenchError(f"{folder}: expected {SETTLE_LEVELS} levels and the points "
                         f"{' '.join(SETTLE_SLOPE)}")
    low, high = (slope[name] for name in SETTLE_SLOPE)
    step = float(SETTLE_SLOPE[1].split("_")[-1]) - float(SETTLE_SLOPE[0].split("_")[-1])
    window, late = ((high[index] - low[index]) / step for index in (0, 1))
    print(f"settle: worst {where}; tuning step {window / 1e6:.1f} MHz/V in its window, "
          f"{late / 1e6:.1f} MHz/V after 150 ns", file=sys.stderr)
    return {"settle_error_pct": worst, "settle_slope_error_mhz_per_v": abs(window - late) / 1e6}


def read_scalar(path, name):
    if not os.path.isfile(path):
        raise BenchError(f"{path}: missing")
    with open(path) as handle:
        for line in handle:
            fields = line.replace("=", " ").split()
            if len(fields) == 2 and fields[0] == name:
                try:
                    return float(fields[1])
                except ValueError:
                    break
    raise BenchError(f"{path}: no value for {name}")


BENCHES = {
    "bands": (bands, {"f_min_ghz": 99, "f_max_ghz": 0, "overlap_mhz": -9999,
                      "amp_min_mv": 0, "tail_vds_min_mv": -9999}),
    "kvco": (kvco, {"peak_mhz_per_v": 9999, "bias_shift_mv": 9999}),
    "tuning": (tuning, {"band": -1, "slope_max_mhz_per_v": 9999, "peak_mhz_per_v": 9999}),
    "startup": (startup, {"t90_ns": 9999, "tail_settle_ns": 9999}),
    "buffer": (buffer, {"vpk_mv": 0}),
    "supply": (supply, {"idd_ma": 999}),
    "whole": (whole, {"f_ghz": 0, "div_ratio": 0}),
    "pushing": (pushing, {"mhz_per_v": 9999}),
    "divider": (divider, {"div_ratio": 0, "out_mv": 0}),
    "factor": (factor, {"startup_factor": 0, "kick_mv": 0}),
    "core": (core, {"startup_factor": 0}),
    "noise": (noise, {"pn_1mhz_dbc": 0, "pn_total_dbc": 0}),
    "stress": (stress, {"max_terminal_v": 99}),
    "settle": (settle, {"settle_error_pct": 99, "settle_slope_error_mhz_per_v": 9999}),
}


def main(argv):
    if len(argv) not in (2, 3) or argv[1] not in BENCHES:
        print(f"usage: measure.py {{{'|'.join(BENCHES)}}} [FOLDER]", file=sys.stderr)
        return 2
    reduce, failing = BENCHES[argv[1]]
    folder = argv[2] if len(argv) == 3 else os.environ.get("SIGNOFF_DIR", ".")
    try:
        figures = reduce(folder)
    except BenchError as error:
        # a design miss is a measured failure; anything else leaves the run unmeasured
        for name, value in failing.items():
            print(f"{name} = {value}")
        print(f"{argv[1]}: {error}", file=sys.stderr)
        return 0 if isinstance(error, DesignMiss) else 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
