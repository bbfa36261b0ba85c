#!/usr/bin/env python3
"""catchstart-lc-vco model bench: the real-number model against the transistors.

signoff runs this once a corner, with the corner's header and the extracted core's netlist.
Block simulations at that corner give every parameter of model/vco.sv:
  the coil's winding L and R            model/coil.py, R at the corner's temperature
  C_ss(Vtune), stopped core, bank off   .ac of the whole chain at its balanced operating point
  C_unit, stopped                       the same, every bank unit on minus off, over 7
  varactor gate swing and mean shift    two running points, band 000 and 111 at Vtune 0.4 V
  tank amplitude, bank off and on       the same running points
  C_run and C_unit, running             the same running points: the capacitance that their
                                        frequency needs, less what the model gives from the
                                        stopped core at those points
  phase noise at 1 MHz                  the noise bench's deck: the total estimate, Leeson plus
                                        the baseband FM of the core's bias inputs
None of them is one of the 24 points that the model is judged on: every band at Vtune 0.2, 0.6
and 1.0 V, read like the bands bench. The model's equations live in model/vco.sv alone: the
running capacitances come from the model's own frequency at the two running points. It prints
error_pct, the largest
|f_model - f_transistor| / f_transistor in percent, and exits non-zero when a simulation or
the model fails.
"""

import math
import os
import re
import subprocess
import sys

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, HERE)
sys.path.insert(0, os.path.join(ROOT, "model"))

import coil  # noqa: E402
from measure import (FREQUENCY_NS, BenchError, column, crossings, noise,  # noqa: E402
                     point, read_table)

BANK_UNITS = 7                  # one for band[0], two for band[1], four for band[2]
EVAL_HZ = 2.5e9                 # the .ac is read here
RUNNING_NS = (FREQUENCY_NS, 37.0)
RUNNING_VTUNE = 0.4             # the running points' Vtune, which the model is not judged at
CODES = range(8)
VTUNES = (0.2, 0.6, 1.0)
CV_FILE = re.compile(r"model_cv_(-?\d+\.\d+)\.txt$")


# block simulations, reduced

def tank_capacitance(path, inductance, resistance, frequency=EVAL_HZ):
    """Capacitance across the tank from an .ac table (frequency, zre, zim) of the whole chain
    driven by 1 A, after the coil's winding (series L and R) is taken out of its admittance."""
    table = read_table(path)
    freq = column(table, "frequency", path)
    if not freq[0] <= frequency <= freq[-1]:
        raise BenchError(f"{path}: {frequency / 1e9:g} GHz outside the sweep")
    z = np.interp(frequency, freq, column(table, "zre", path)) \
        + 1j * np.interp(frequency, freq, column(table, "zim", path))
    if z == 0:
        raise BenchError(f"{path}: zero impedance")
    omega = 2 * math.pi * frequency
    rest = 1 / z - 1 / (resistance + 1j * omega * inductance)
    capacitance = rest.imag / omega
    if not 0.1e-12 < capacitance < 10e-12:
        raise BenchError(f"{path}: {capacitance * 1e12:.3g} pF across the tank is not a tank")
    return capacitance


def bank_unit(c_off, c_on, units=BANK_UNITS):
    """One bank unit on minus off, from the tank with every unit off and every unit on."""
    unit = (c_on - c_off) / units
    if unit <= 0:
        raise BenchError(f"bank on ({c_on * 1e15:.1f} fF) not above off ({c_off * 1e15:.1f} fF)")
    return unit


def cv_table(folder, inductance, resistance):
    """(Vtune, C_ss) pairs of the stopped core with the bank off, in rising Vtune."""
    pairs = []
    for name in os.listdir(folder):
        match = CV_FILE.match(name)
        if match:
            path = os.path.join(folder, name)
            pairs.append((float(match.group(1)), tank_capacitance(path, inductance, resistance)))
    pairs.sort()
    if len(pairs) < 8:
        raise BenchError(f"{folder}: {len(pairs)} C-V files, need at least 8")
    return pairs


def running_point(path, start=RUNNING_NS[0] * 1e-9):
    """Frequency and tank amplitude of a running point, and its varactor gates' peak swing and
    mean shift from their level at the start (the balanced operating point), over whole tank
    periods after `start`. Columns: time, vtank, and one column a gate (g0p, g0n, g1p, g1n)."""
    table = read_table(path)
    time = column(table, "time", path)
    frequency, amplitude = point(path, start)
    vtank = column(table, "vtank", path)
    keep = time >= start
    edges = crossings(time[keep], vtank[keep])
    gates = [name for name in table if re.fullmatch(r"g\d[pn]", name)]
    if len(gates) < 2:
        raise BenchError(f"{path}: no varactor gate columns")
    swings, shifts = [], []
    for name in gates:
        gate = column(table, name, path)
        periods = []
        for first, last in zip(edges[:-1], edges[1:]):
            if np.count_nonzero((time >= first) & (time <= last)) < 4:
                raise BenchError(f"{path}: too few samples a period")
            values = np.interp(np.linspace(first, last, 200), time, gate)
            periods.append(((values.max() - values.min()) / 2, values.mean()))
        swings.append(np.median([swing for swing, _ in periods]))
        shifts.append(np.mean([mean for _, mean in periods]) - gate[0])
    return frequency, amplitude, float(np.mean(swings)), float(np.mean(shifts))


def capacitance_for(frequency, inductance, resistance):
    """The tank capacitance that oscillates at `frequency` on the coil's L and R: the model's
    f = sqrt(1 - R^2 C / L) / (2 pi sqrt(L C)) solved for C."""
    omega = 2 * math.pi * frequency
    return 1 / (inductance * (omega ** 2 + (resistance / inductance) ** 2))


# the model

PARAM_NAMES = ("vdd", "temp", "l_coil", "r_coil", "c_run", "c_unit", "gate_amp", "gate_shift",
               "amp_off", "amp_on", "pn_total_1mhz_dbc")


def write_params(path, values, cv, source):
    missing = [name for name in PARAM_NAMES if name not in values]
    if missing:
        raise BenchError(f"parameters missing: {' '.join(missing)}")
    with open(path, "w") as handle:
        handle.write(f"# catchstart-lc-vco model parameters, written by benches/model.py\n# {source}\n")
        for name in PARAM_NAMES:
            handle.write(f"{name} {values[name]:.9g}\n")
        for vtune, capacitance in cv:
            handle.write(f"cv {vtune:.4f} {capacitance:.9g}\n")


def run_model(folder, params, points, vdd, temp, details=None):
    """Frequency of model/vco.sv at each (code, vtune) in points, from Icarus; `details`, when
    given, gets the model's amplitude (V) and period jitter (s) at each point."""
    listing = os.path.join(folder, "model_points.txt")
    with open(listing, "w") as handle:
        handle.writelines(f"{code} {vtune:.3f}\n" for code, vtune in points)
    binary = os.path.join(folder, "model.vvp")
    compile_ = ["iverilog", "-g2012", "-o", binary,
                f"-Pvco_points_tb.PARAMS=\"{params}\"", f"-Pvco_points_tb.POINTS=\"{listing}\"",
                f"-Pvco_points_tb.VDD={vdd}", f"-Pvco_points_tb.TEMP={temp}",
                os.path.join(ROOT, "model", "vco.sv"), os.path.join(ROOT, "model", "vco_points_tb.sv")]
    result = subprocess.run(compile_, capture_output=True, text=True)
    if result.returncode != 0:
        raise BenchError(f"iverilog: {result.stderr.strip() or result.stdout.strip()}")
    result = subprocess.run(["vvp", "-n", binary], capture_output=True, text=True)
    lines = [line.split() for line in result.stdout.splitlines() if line.startswith("point ")]
    if result.returncode != 0 or "FATAL" in result.stdout + result.stderr or len(lines) != len(points):
        raise BenchError(f"model run failed: {(result.stdout + result.stderr).strip()[-400:]}")
    if details is not None:
        details.update({(int(fields[1]), round(float(fields[2]), 3)): (float(fields[4]), float(fields[5]))
                        for fields in lines})
    return {(int(fields[1]), round(float(fields[2]), 3)): float(fields[3]) for fields in lines}


def transistor_points(folder):
    """Frequency of each of the 24 transistor points, files model_point_CODE_VTUNE.txt."""
    frequency = {}
    for code in CODES:
        for vtune in VTUNES:
            path = os.path.join(folder, f"model_point_{code:03b}_{vtune:.1f}.txt")
            frequency[(code, vtune)] = point(path, FREQUENCY_NS * 1e-9)[0]
    return frequency


def agreement(model, transistor):
    """Largest relative error in percent, and the point where it is."""
    if set(model) != set(transistor):
        raise BenchError("the model and the transistors ran different points")
    errors = {key: (model[key] - transistor[key]) / transistor[key] * 100 for key in transistor}
    worst = max(errors, key=lambda key: abs(errors[key]))
    return abs(errors[worst]), worst, errors


# the runs

SCHEMATIC_CELLS = ("vco_bias", "cml_buffer", "cml_latch")


def compose(deck, header, netlist, out, replace=()):
    """A runnable deck: the deck's title, the corner's header, the core's netlist and the
    schematic cells that it does not hold, then the deck's body with the project's relative
    includes made absolute."""
    with open(deck) as handle:
        title, body = handle.read().split("\n", 1)
    for old, new in replace:
        body = body.replace(old, new)
    body = re.sub(r"^\.include (?![/$])(\S+)", lambda m: f".include {ROOT}/{m.group(1)}", body,
                  flags=re.MULTILINE)
    body = body.replace("$PDK_ROOT", os.environ.get("PDK_ROOT", "/opt/pdk"))
    with open(out, "w") as handle:
        cells = "".join(f".include {ROOT}/build/cells/{cell}.spice\n" for cell in SCHEMATIC_CELLS)
        handle.write(f"{title}\n.include {header}\n.include {netlist}\n{cells}{body}")
    return out


def simulate(folder, header, netlist):
    decks = [compose(os.path.join(HERE, "model_blocks.sp"), header, netlist,
                     os.path.join(folder, "model_blocks.sp")),
             compose(os.path.join(HERE, "noise.sp"), header, netlist,
                     os.path.join(folder, "model_noise.sp"),
                     [("cpu_seconds.txt", "cpu_seconds_noise.txt")])]
    # the 24 points in four processes, one for each band[2] and band[1], to halve the wall time
    for band2 in (0, 1):
        for band1 in (0, 1):
            decks.append(compose(os.path.join(HERE, "model_points.sp"), header, netlist,
                                 os.path.join(folder, f"model_points_{band2}{band1}.sp"),
                                 [("BAND2", str(band2)), ("BAND1", str(band1))]))
    env = dict(os.environ, ROOT=ROOT)
    runs = []
    for deck in decks:
        log = open(deck[:-3] + ".log", "w")
        runs.append((deck, log, subprocess.Popen(["ngspice", "-b", deck], cwd=folder, env=env,
                                                 stdout=log, stderr=subprocess.STDOUT)))
    failed = []
    for deck, log, process in runs:
        process.wait()
        log.close()
        text = open(log.name).read()
        if process.returncode != 0 or re.search(r"^\s*Error|simulation\(s\) aborted|"
                                                r"doAnalyses|Timestep too small", text, re.MULTILINE):
            failed.append(f"{os.path.basename(deck)} (exit {process.returncode}, see {log.name})")
    total = 0.0
    for name in os.listdir(folder):
        if name.startswith("cpu_seconds_"):
            total += float(open(os.path.join(folder, name)).read().split()[0])
    with open(os.path.join(folder, "cpu_seconds.txt"), "w") as handle:
        handle.write(f"{total:.2f}\n")
    if failed:
        raise BenchError("ngspice failed: " + "; ".join(failed))


def main():
    try:
        folder = os.environ["SIGNOFF_DIR"]
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        vdd = float(os.environ["SIGNOFF_VDD"])
        temp = float(os.environ["SIGNOFF_TEMP"])
    except (KeyError, ValueError) as error:
        print(f"model: environment: {error}", file=sys.stderr)
        return 2
    corner = os.environ.get("SIGNOFF_CORNER", "?")
    try:
        simulate(folder, header, netlist)
        _, winding = coil.design_coil()
        inductance, resistance = winding.inductance, winding.resistance_at(temp)
        c_off = tank_capacitance(os.path.join(folder, "model_bank_0.txt"), inductance, resistance)
        c_on = tank_capacitance(os.path.join(folder, "model_bank_1.txt"), inductance, resistance)
        running = [running_point(os.path.join(folder, f"model_running_{code}.txt")) for code in (0, 1)]
        values = dict(vdd=vdd, temp=temp, l_coil=inductance, r_coil=resistance, c_run=0.0,
                      c_unit=bank_unit(c_off, c_on),
                      gate_amp=float(np.mean([run[2] for run in running])),
                      gate_shift=float(np.mean([run[3] for run in running])),
                      amp_off=running[0][1], amp_on=running[1][1],
                      pn_total_1mhz_dbc=noise(folder)["pn_total_dbc"])
        cv = cv_table(folder, inductance, resistance)
        source = f"corner {corner}, {vdd:g} V, {temp:g} C, extracted core"
        # the stopped core alone at the running points, then what running adds
        stopped = os.path.join(folder, "model_params_stopped.txt")
        write_params(stopped, values, cv, source + "; stopped core only")
        calibration = [(0, RUNNING_VTUNE), (7, RUNNING_VTUNE)]
        model = run_model(folder, stopped, calibration, vdd, temp)
        excess = [capacitance_for(run[0], inductance, resistance)
                  - capacitance_for(model[key], inductance, resistance)
                  for run, key in zip(running, calibration)]
        values["c_run"] = excess[0]
        values["c_unit"] += (excess[1] - excess[0]) / BANK_UNITS
        params = os.path.join(folder, "model_params.txt")
        write_params(params, values, cv, source)
        transistor = transistor_points(folder)
        details = {}
        model = run_model(folder, params, sorted(transistor), vdd, temp, details)
        worst, where, errors = agreement(model, transistor)
    except BenchError as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    for key in sorted(errors):
        print(f"model: band {key[0]:03b} Vtune {key[1]:.1f} V: transistors "
              f"{transistor[key] / 1e9:.4f} GHz, model {model[key] / 1e9:.4f} GHz, "
              f"{errors[key]:+.3f}%", file=sys.stderr)
    print(f"model: worst band {where[0]:03b} at Vtune {where[1]:.1f} V", file=sys.stderr)
    print(f"error_pct = {worst:.4g}")
    # the model's own figures, printed beside the row: period jitter and amplitude over the points
    print(f"model_jitter_fs = {max(jitter for _, jitter in details.values()) * 1e15:.4g}")
    print(f"model_amp_min_mv = {min(amp for amp, _ in details.values()) * 1e3:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
