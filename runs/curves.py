#!/usr/bin/env python3
"""Numbers of the datasheet's curves, from the tables that the datasheet benches write.

Each function takes one run's folder (where signoff ran the deck) and returns the curve's
arrays and figures. Run as a bench's post, `curves.py BENCH [FOLDER]` prints the figures as
"name = number"; any missing, garbled or failed table exits 1.
"""

import math
import os
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "benches"))
from measure import (BIT_HIGH, BIT_LOW, FREQUENCY_NS, TUNING_VTUNES, BenchError,  # noqa: E402
                     DesignMiss, bench_files, column, crossings, half_cycle_peaks, oscillation,
                     read_scalar, read_table, slopes, t90, tuning_curve, varying,
                     whole_period_mean)

VTUNES = TUNING_VTUNES
IBIAS_UA = (25, 35, 50, 70, 100)
HEADROOM_CYCLES = 2                # the last whole cycles of a headroom run that the plot shows
SETTLE_TOLERANCE = 1e-3            # the frequency must stay within 0.1% of its final value
SETTLE_PERIODS = 10                # a sliding window holds this many tank periods
SETTLE_FINAL_NS = 30.0             # the final value is the frequency over the last 30 ns
SETTLE_CASES = ("enable", "bands_100_111", "bands_111_000")
SECTION_GATES = ("vgb", "vgh")   # varactor section 0's gate bias, section 1's
CV_RUNNING_NS = 4.0                # the running gates are read over whole periods of the last 4 ns


def _named(path, error):
    return type(error)(f"{path}: {error}")


# tuning family and Kvco

# one band, read as the tuning bench reads it: the band code and rows (vtune, Hz, V peak)
tuning = tuning_curve


def kvco(rows):
    """Slopes between neighbouring Vtune points (Hz/V), at the midpoints; signed."""
    rows = np.asarray(rows, dtype=float)
    if rows.ndim != 2:
        raise BenchError("Kvco needs rows of Vtune and frequency")
    return slopes(rows[:, :2])


def band_ends(rows):
    """A band's frequency at its lowest and at its highest Vtune (Hz), where the specification
    measures the bands."""
    rows = rows[np.argsort(rows[:, 0])]
    return rows[0, 1], rows[-1, 1]


def overlap(family):
    """Least overlap of neighbouring bands at their Vtune ends: the top of code c+1 (its lowest
    Vtune) over the bottom of code c (its highest Vtune), in Hz.

    family maps code to rows (vtune, frequency, amplitude); the frequency falls with
    Vtune and with the code. A gap is negative.
    """
    worst = None
    for code in sorted(family):
        if code + 1 not in family:
            continue
        bottom = band_ends(family[code])[1]
        top_below = band_ends(family[code + 1])[0]
        value = top_below - bottom
        worst = value if worst is None else min(worst, value)
    if worst is None:
        raise BenchError("no two neighbouring bands")
    return worst


# tail headroom

def last_cycles(time, vtank, cycles=HEADROOM_CYCLES, start=FREQUENCY_NS * 1e-9):
    """First and last rising crossing of the last `cycles` whole periods after `start`."""
    edges = crossings(time[time >= start], vtank[time >= start])
    if len(edges) < cycles + 1:
        raise DesignMiss(f"{len(edges)} rising crossings after {start * 1e9:.0f} ns, "
                         f"need {cycles + 1}")
    return edges[-cycles - 1], edges[-1]


def running_mean(time, value, vtank, start=FREQUENCY_NS * 1e-9):
    """Mean of `value` over the whole tank periods after `start`."""
    window = time >= start
    edges = crossings(time[window], vtank[window])
    if len(edges) < 2:
        raise DesignMiss(f"no whole period after {start * 1e9:.0f} ns")
    return whole_period_mean(time, value, edges)


def headroom(folder):
    """Tail Vds and vdd current of the running core; file headroom.txt (extracted core).

    The first sample is the DC point with the tails on. Returns the last two cycles'
    waveforms and the figures.
    """
    path = os.path.join(folder, "headroom.txt")
    table = read_table(path)
    time = column(table, "time", path)
    vtank = column(table, "vtank", path)
    vds = varying(table, "vds_tail", path)
    idd = varying(table, "idd", path)
    try:
        first, last = last_cycles(time, vtank)
        idd_running = running_mean(time, idd, vtank)
        _, amplitude = oscillation(time, vtank, FREQUENCY_NS * 1e-9)
    except BenchError as error:
        raise _named(path, error) from None
    shown = (time >= first) & (time <= last)
    window = time >= FREQUENCY_NS * 1e-9
    return {
        "time": time[shown] - first, "vtank": vtank[shown], "vds": vds[shown],
        "vds_dc": float(vds[0]), "vds_min": float(vds[window].min()),
        "vds_max": float(vds[window].max()),
        "idd_dc": float(idd[0]), "idd_running": idd_running, "amplitude": amplitude,
    }


def vdsat(folder):
    """The tail mirror's Vds, Vdsat and current; file vdsat.txt (schematic only).

    triode_fraction is the share of time in whole periods with Vds below Vdsat.
    """
    path = os.path.join(folder, "vdsat.txt")
    table = read_table(path)
    time = column(table, "time", path)
    vtank = column(table, "vtank", path)
    vds = varying(table, "vds_tail", path)
    sat = varying(table, "vdsat_tail", path)
    ids = varying(table, "ids_tail", path)
    idd = varying(table, "idd", path)
    if ids[0] <= 0:
        raise BenchError(f"{path}: tail current {ids[0]:g} A at the DC point is not positive")
    try:
        first, last = last_cycles(time, vtank)
        window = time >= FREQUENCY_NS * 1e-9
        edges = crossings(time[window], vtank[window])
        triode = whole_period_mean(time, (vds < sat).astype(float), edges)
        ids_running = whole_period_mean(time, ids, edges)
        idd_running = whole_period_mean(time, idd, edges)
    except BenchError as error:
        raise _named(path, error) from None
    shown = (time >= first) & (time <= last)
    return {
        "time": time[shown] - first, "vds": vds[shown], "vdsat": sat[shown],
        "ids": ids[shown], "vdsat_dc": float(sat[0]), "vds_dc": float(vds[0]),
        "ids_dc": float(ids[0]), "ids_running": ids_running,
        "idd_dc": float(idd[0]), "idd_running": idd_running, "triode_fraction": triode,
    }


# start-up envelope

def envelope(folder):
    """Half-cycle peaks of the tank from enable; files startup_CODE.txt and enable.txt.

    Returns {code: (time from enable, peak), ...} and {code: t90} (s), from the
    startup bench of the sign-off configuration.
    """
    enable = read_scalar(os.path.join(folder, "enable.txt"), "t_enable")
    curves, rise = {}, {}
    for path in bench_files(folder, "startup_*.txt", 2):
        table = read_table(path)
        time, vtank = column(table, "time", path), column(table, "vtank", path)
        try:
            rise[os.path.basename(path)[8:-4]] = t90(time, vtank, enable)[0]
        except BenchError as error:
            raise _named(path, error) from None
        when, peak = half_cycle_peaks(time, vtank)
        after = when >= enable
        curves[os.path.basename(path)[8:-4]] = (when[after] - enable, peak[after])
    return curves, rise


# varactor C-V

def cv_sweep(path):
    """One cv_VTUNE.txt table: gate levels (rising) and each section's capacitance there."""
    table = read_table(path)
    gate = column(table, "vgate", path)
    if len(gate) < 10 or np.any(np.diff(gate) <= 0):
        raise BenchError(f"{path}: gate levels do not rise")
    curves = [column(table, f"c{index}", path) for index in range(len(SECTION_GATES))]
    if any(np.any(curve <= 0) for curve in curves):
        raise BenchError(f"{path}: a capacitance is not positive")
    return gate, curves


def running_gates(path):
    """Mean and half peak-to-peak of each section's gate over the whole tank periods of the
    last CV_RUNNING_NS of a running table (vtank, g0, g1)."""
    table = read_table(path)
    time = column(table, "time", path)
    keep = time >= time[-1] - CV_RUNNING_NS * 1e-9
    edges = crossings(time[keep], column(table, "vtank", path)[keep])
    if len(edges) < 4:
        raise DesignMiss(f"{path}: {len(edges)} rising crossings in the last {CV_RUNNING_NS} ns")
    window = (time >= edges[0]) & (time <= edges[-1])
    levels = []
    for index in range(len(SECTION_GATES)):
        gate = varying(table, f"g{index}", path)
        levels.append((whole_period_mean(time, gate, [edges[0], edges[-1]]),
                       float(np.ptp(gate[window])) / 2))
    return levels


def large_signal(gate, capacitance, mean, swing, path):
    """The small-signal C-V averaged over a sinusoidal gate swing: C(mean + a sin th), weighted
    2 cos^2 th over a cycle (the fundamental's charge over its voltage)."""
    theta = np.linspace(0, 2 * math.pi, 721)[:-1]
    level = mean + swing * np.sin(theta)
    if level.min() < gate[0] or level.max() > gate[-1]:
        raise BenchError(f"{path}: the gate swings from {level.min():.2f} to {level.max():.2f} V, "
                         f"beyond the sweep's {gate[0]:.2f} to {gate[-1]:.2f} V")
    return float(np.mean(np.interp(level, gate, capacitance) * 2 * np.cos(theta) ** 2))


def cv(folder):
    """Each varactor section's C-V at its gate bias, and with its running gate swing.

    Files: cv_gates.txt (vgb, vgh, from the chain's DC point); cv_VTUNE.txt (vgate, c0, c1:
    each section alone, its capacitance against its gate level at that Vtune);
    cv_running_CODE_VTUNE.txt (vtank, g0, g1: the chain running in band 000, CODE 0, and 111,
    CODE 1). For each section it returns the gate bias, the small-signal capacitance at that
    bias against Vtune, and for each band the running gates' mean and swing and the large-signal
    capacitance, the small-signal C-V averaged over that swing at each Vtune, with its least
    slope over the 0.1 V steps: positive where the section stays off the accumulation side.
    """
    gates = {name: read_scalar(os.path.join(folder, "cv_gates.txt"), name) for name in SECTION_GATES}
    for name, level in gates.items():
        if not 0 < level < 1.0:
            raise BenchError(f"{folder}: {name} {level:g} V is outside 0 to 1 V")
    if gates["vgh"] <= gates["vgb"]:
        raise BenchError(f"{folder}: vgh {gates['vgh']:g} V is not above vgb {gates['vgb']:g} V")
    sweeps = {}
    for path in bench_files(folder, "cv_[0-9]*.txt", len(VTUNES)):
        sweeps[round(float(os.path.basename(path)[3:-4]), 3)] = (path, *cv_sweep(path))
    if sorted(sweeps) != list(VTUNES):
        raise BenchError(f"{folder}: C-V tables at Vtune {sorted(sweeps)}, expected {VTUNES}")
    running = {}
    for path in bench_files(folder, "cv_running_*_*.txt", 2 * len(VTUNES)):
        code, vtune = os.path.basename(path)[11:-4].split("_")
        running[(int(code), round(float(vtune), 3))] = (path, running_gates(path))
    if sorted(running) != [(code, vtune) for code in (0, 1) for vtune in VTUNES]:
        raise BenchError(f"{folder}: running tables {sorted(running)} are not bands 000 and 111 "
                         f"at {VTUNES}")
    vtune = np.array(VTUNES)
    sections = []
    for index, name in enumerate(SECTION_GATES):
        small = np.array([np.interp(gates[name], sweeps[v][1], sweeps[v][2][index]) for v in VTUNES])
        bands, least = {}, None
        for code, band in ((0, "000"), (1, "111")):
            levels = [running[(code, v)][1][index] for v in VTUNES]
            large = np.array([large_signal(sweeps[v][1], sweeps[v][2][index], mean, swing,
                                           running[(code, v)][0])
                              for v, (mean, swing) in zip(VTUNES, levels)])
            slope = np.diff(large) / np.diff(vtune)
            where = int(np.argmin(slope))
            if least is None or slope[where] < least[0]:
                least = (float(slope[where]), band, float((vtune[where] + vtune[where + 1]) / 2))
            bands[band] = {"mean": np.array([m for m, _ in levels]),
                           "swing": np.array([a for _, a in levels]), "large": large}
        sections.append({"gate": gates[name], "small": small, "bands": bands,
                         "least_slope": least[0], "least_band": least[1], "least_at": least[2]})
    return {"vtune": vtune, "vgb": gates["vgb"], "vgh": gates["vgh"], "sections": sections}


# amplitude and current against ibias

def ibias(folder):
    """Band 100 at Vtune 0.6 V; files ibias_UA.txt with vtank and idd (positive into vdd).

    Rows (ibias in A, frequency Hz, amplitude V peak, vdd current A over whole periods).
    """
    rows = []
    for path in bench_files(folder, "ibias_*.txt", len(IBIAS_UA)):
        try:
            current = float(os.path.basename(path)[6:-4]) * 1e-6
        except ValueError:
            raise BenchError(f"{path}: no ibias in the name") from None
        table = read_table(path)
        time, vtank = column(table, "time", path), column(table, "vtank", path)
        idd = varying(table, "idd", path)
        try:
            frequency, amplitude = oscillation(time, vtank, FREQUENCY_NS * 1e-9)
            supply = running_mean(time, idd, vtank)
        except BenchError as error:
            raise _named(path, error) from None
        if supply <= 0:
            raise BenchError(f"{path}: vdd current {supply:g} A is not positive")
        rows.append((current, frequency, amplitude, supply))
    rows.sort()
    if [round(r[0] * 1e6) for r in rows] != list(IBIAS_UA):
        raise BenchError(f"{folder}: ibias points {[r[0] for r in rows]}, expected {IBIAS_UA} uA")
    return np.array(rows)


# settling

def edge_time(time, level, path, name):
    """First time a control pin crosses halfway between its first and last value."""
    first, last = float(level[0]), float(level[-1])
    if abs(last - first) < BIT_HIGH - BIT_LOW:
        return None
    half = (first + last) / 2
    found = crossings(time, level - half, rising=last > first)
    if len(found) == 0:
        raise BenchError(f"{path}: {name} moves but never crosses {half:.2f} V")
    return float(found[0])


def event_time(table, path):
    """The enable edge, or the earliest edge of a band bit that changes."""
    time = column(table, "time", path)
    edges = [edge_time(time, column(table, name, path), path, name)
             for name in ("ven", "bit0", "bit1", "bit2")]
    edges = [edge for edge in edges if edge is not None]
    if not edges:
        raise BenchError(f"{path}: neither en nor a band bit changes")
    return min(edges)


def sliding_frequency(time, vtank, start, periods=SETTLE_PERIODS):
    """Frequency over windows of `periods` periods stepped by one; window start times."""
    edges = crossings(time[time >= start], vtank[time >= start])
    if len(edges) < periods + 2:
        raise DesignMiss(f"{len(edges)} rising crossings after the event")
    return edges[:-periods], periods / (edges[periods:] - edges[:-periods])


def final_frequency(time, vtank, final_ns=SETTLE_FINAL_NS):
    start = time[-1] - final_ns * 1e-9
    edges = crossings(time[time >= start], vtank[time >= start])
    if len(edges) < 20:
        raise DesignMiss(f"{len(edges)} rising crossings in the last {final_ns:g} ns")
    return (len(edges) - 1) / (edges[-1] - edges[0])


def settling_time(time, vtank, event, tolerance=SETTLE_TOLERANCE):
    """Time from `event` after which every sliding window reads within `tolerance`.

    The answer is the start of the first window after the last one outside the band
    (or of the first window, if none is outside). A run whose last window is still
    outside has not settled.
    """
    starts, frequency = sliding_frequency(time, vtank, event)
    final = final_frequency(time, vtank)
    error = np.abs(frequency - final) / final
    outside = np.nonzero(error > tolerance)[0]
    if len(outside) and outside[-1] == len(error) - 1:
        raise DesignMiss(f"still {error[-1] * 100:.3f}% from the final value at the end")
    first = 0 if len(outside) == 0 else outside[-1] + 1
    return float(starts[first] - event), final, starts - event, frequency


def settling(folder):
    """The three settling cases; files settling_CASE.txt with vtank, ven and bit0..bit2.

    Returns {case: (settling time s, final frequency Hz, window starts from the event,
    window frequencies)}.
    """
    found = {}
    for case in SETTLE_CASES:
        path = os.path.join(folder, f"settling_{case}.txt")
        table = read_table(path)
        time, vtank = column(table, "time", path), column(table, "vtank", path)
        event = event_time(table, path)
        try:
            found[case] = settling_time(time, vtank, event)
        except BenchError as error:
            raise _named(path, error) from None
    return found


# figures that each run prints

def headroom_figures(folder):
    found = headroom(folder)
    return {"vds_min_mv": found["vds_min"] * 1e3, "vds_dc_mv": found["vds_dc"] * 1e3,
            "idd_dc_ma": found["idd_dc"] * 1e3, "idd_running_ma": found["idd_running"] * 1e3}


def vdsat_figures(folder):
    found = vdsat(folder)
    return {"vdsat_dc_mv": found["vdsat_dc"] * 1e3, "ids_dc_ma": found["ids_dc"] * 1e3,
            "ids_running_ma": found["ids_running"] * 1e3,
            "triode_fraction": found["triode_fraction"]}


def cv_figures(folder):
    found = cv(folder)
    figures = {"vgb_v": found["vgb"], "vgh_v": found["vgh"]}
    for index, section in enumerate(found["sections"]):
        large = section["bands"]["000"]["large"]
        figures[f"section{index}_c_vtune_0p2_ff"] = large[0] * 1e15
        figures[f"section{index}_c_vtune_1p0_ff"] = large[-1] * 1e15
        figures[f"section{index}_least_slope_ff_per_v"] = section["least_slope"] * 1e15
    return figures


def ibias_figures(folder):
    rows = ibias(folder)
    figures = {}
    for current, _, amplitude, supply in rows:
        figures[f"amp_{current * 1e6:.0f}ua_mv"] = amplitude * 1e3
        figures[f"idd_{current * 1e6:.0f}ua_ma"] = supply * 1e3
    return figures


def settling_figures(folder):
    return {f"settle_{case}_ns": value[0] * 1e9 for case, value in settling(folder).items()}


FIGURES = {"headroom": headroom_figures, "vdsat": vdsat_figures, "cv": cv_figures,
           "ibias": ibias_figures, "settling": settling_figures}


def main(argv):
    if len(argv) not in (2, 3) or argv[1] not in FIGURES:
        print(f"usage: curves.py {{{'|'.join(FIGURES)}}} [FOLDER]", file=sys.stderr)
        return 2
    folder = argv[2] if len(argv) == 3 else os.environ.get("SIGNOFF_DIR", ".")
    try:
        figures = FIGURES[argv[1]](folder)
    except BenchError as error:
        print(f"{argv[1]}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        if not math.isfinite(value):
            print(f"{argv[1]}: {name} is not finite", file=sys.stderr)
            return 1
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
