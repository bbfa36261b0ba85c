#!/usr/bin/env python3
"""catchstart-lc-vco model bench: the real-number model against the transistors.

signoff runs this once a corner, with the corner's header and the extracted core's netlist.
Block simulations at that corner give every parameter of model/vco.sv:
  the coil's winding L and R            model/coil.py, R at the corner's temperature
  C_ss(Vtune), stopped core, bank off   .ac of the whole chain at its balanced operating point
  C_unit, stopped                       the same, every bank unit on minus off at Vtune 0.6 V,
                                        over 7
  tank amplitude, bank off and on       two running points, band 000 and 111 at Vtune 0.4 V
  varactor gate swing and mean shift    the same running points
  C_run and C_unit, running             a describing function of the tank at each running
                                        point: the whole chain driven differentially with the
                                        running point's waveform (fundamental, third and fifth
                                        harmonic) at the model's own frequency of the stopped
                                        core there, with the coil's winding taken out exactly;
                                        C from the quadrature part of the fundamental current,
                                        less what the model gives from the stopped core at that
                                        point (G from the in-phase part is printed beside it)
  phase noise at 1 MHz                  the noise bench's deck: the total estimate, Leeson plus
                                        the baseband FM of the core's bias inputs
No frequency of the running core feeds the model: the running points give amplitudes, the tank
voltage's harmonics and gate levels only. None of the runs is one of the 24 points that the model is judged on: every band
at Vtune 0.2, 0.6 and 1.0 V, read like the bands bench. The model's equations live in
model/vco.sv alone. It prints error_pct, the largest |f_model - f_transistor| / f_transistor
in percent, and beside it the same for the stopped core alone (C_run = 0, the stopped C_unit)
and the describing function's C and G; it exits non-zero when a simulation or the model fails.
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
from measure import (FREQUENCY_NS, MIN_AMPLITUDE, BenchError, DesignMiss, column,  # noqa: E402
                     crossings, noise, point, read_table)

BANK_UNITS = 7                  # one for band[0], two for band[1], four for band[2]
EVAL_HZ = 2.5e9                 # the .ac is read here
BANK_VTUNE = 0.6                # the bank on and off is read at this Vtune, off from the C-V
RUNNING_STOP_NS = 16.0          # the running points end here; they give amplitudes, not frequencies
RUNNING_READ_NS = 4.0           # and are read over the whole periods of their last 4 ns
RUNNING_LEAST_PERIODS = 8
HARMONICS = (3, 5)              # of the tank voltage, in the describing function's drive
RUNNING_VTUNE = 0.4             # the running points' Vtune, which the model is not judged at
DF_FIRST_NS = 6.0               # the describing function's first run, for the drive's frequency,
                                # read over its last half
DF_STOP_NS = 12.0               # and its final runs end here
NO_JITTER_DBC = -300.0          # phase noise of the set that only gives the drive's frequency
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


def fundamental(time, signal, frequency, first, last):
    """Complex amplitude X of the component Re(X exp(j 2 pi f t)) of `signal` over [first, last],
    which must hold a whole number of periods of `frequency`: the signal, linear between its
    samples, against exp(-j 2 pi f t) on a grid much finer than the samples."""
    periods = (last - first) * frequency
    if periods < 1 or abs(periods - round(periods)) > 1e-6:
        raise BenchError(f"{periods:.6g} periods of {frequency / 1e9:g} GHz: not a whole number")
    grid = np.linspace(first, last, int(round(periods)) * 1000 + 1)
    values = np.interp(grid, time, signal)
    return 2 * np.trapezoid(values * np.exp(-2j * math.pi * frequency * grid), grid) / (last - first)


def shape(time, signal, frequency, first, last, orders=HARMONICS):
    """The fundamental's amplitude (V peak) of `signal` over whole periods [first, last], and
    each harmonic of `orders` as (order, amplitude over the fundamental's, phase in degrees),
    the phase taken with the fundamental as a sine: the waveform is
    A (sin(w t) + sum h_n cos(n w t + phase_n)) after a shift of time."""
    first_harmonic = fundamental(time, signal, frequency, first, last)
    if abs(first_harmonic) == 0:
        raise BenchError("no fundamental")
    turn = -math.pi / 2 - np.angle(first_harmonic)      # the time shift that makes it a sine
    harmonics = []
    for order in orders:
        component = fundamental(time, signal, order * frequency, first, last)
        harmonics.append((order, float(abs(component) / abs(first_harmonic)),
                          float(math.degrees(np.angle(component * np.exp(1j * order * turn))))))
    return float(abs(first_harmonic)), harmonics


def running_point(path, read=RUNNING_READ_NS * 1e-9, stop=RUNNING_STOP_NS * 1e-9):
    """A running point's tank amplitude, peak and fundamental, the third and fifth harmonics of
    its tank voltage, its tank common mode, and its varactor gates' peak swing and mean shift
    from their level at the start (the balanced operating point), over the whole tank periods
    of the last `read` seconds of a run that reaches `stop`. The point's frequency is read to
    find its periods and is not returned: no frequency of the running core feeds the model.
    Columns: time, vtank, vcm, and one column a gate (g0p, g0n, g1p, g1n)."""
    table = read_table(path)
    time = column(table, "time", path)
    if time[-1] < stop * (1 - 1e-6):
        raise BenchError(f"{path}: ends at {time[-1] * 1e9:.2f} ns, before {stop * 1e9:.2f} ns")
    vtank = column(table, "vtank", path)
    keep = time >= time[-1] - read
    edges = crossings(time[keep], vtank[keep])
    periods = len(edges) - 1
    if periods < RUNNING_LEAST_PERIODS:
        raise DesignMiss(f"{path}: {periods} whole periods in the last {read * 1e9:g} ns, need "
                         f"{RUNNING_LEAST_PERIODS}")
    swings = []
    for first, last in zip(edges[:-1], edges[1:]):
        period = vtank[(time >= first) & (time <= last)]
        if len(period) < 4:
            raise BenchError(f"{path}: too few samples a period")
        swings.append((period.max() - period.min()) / 2)
    amplitude = float(np.median(swings))
    if amplitude < MIN_AMPLITUDE:
        raise DesignMiss(f"{path}: amplitude {amplitude * 1e3:.0f} mV, need {MIN_AMPLITUDE * 1e3:.0f} mV")
    first_amplitude, harmonics = shape(time, vtank, periods / (edges[-1] - edges[0]), edges[0], edges[-1])
    common = np.interp(np.linspace(edges[0], edges[-1], 200 * periods + 1), time,
                       column(table, "vcm", path)).mean()
    gates = [name for name in table if re.fullmatch(r"g\d[pn]", name)]
    if len(gates) < 2:
        raise BenchError(f"{path}: no varactor gate columns")
    gate_swings, shifts = [], []
    for name in gates:
        gate = column(table, name, path)
        per_period = []
        for first, last in zip(edges[:-1], edges[1:]):
            values = np.interp(np.linspace(first, last, 200), time, gate)
            per_period.append(((values.max() - values.min()) / 2, values.mean()))
        gate_swings.append(np.median([swing for swing, _ in per_period]))
        shifts.append(np.mean([mean for _, mean in per_period]) - gate[0])
    return dict(amplitude=amplitude, fundamental=first_amplitude, harmonics=harmonics,
                common=float(common), gate_amp=float(np.mean(gate_swings)),
                gate_shift=float(np.mean(shifts)))


DF_READ_NS = 4.0        # the describing function's window: the whole drive periods of its end
DF_LEAST_PERIODS = 8    # and no fewer than these
DF_PURITY = 1e-3        # largest rms of the drive's residue over its fundamental
DF_HARMONIC = 2e-3      # largest distance of a harmonic from the drive's, over the fundamental


def describing_function(path, frequency, amplitude, inductance, resistance, harmonics=(),
                        read=DF_READ_NS * 1e-9):
    """Capacitance C and conductance G across the tank, without the coil's winding, from a run
    of the whole chain driven at `frequency` with a fundamental of `amplitude` (V peak
    differential) and `harmonics` ((order, amplitude over the fundamental's, phase in degrees),
    as shape gives them). Columns: time, vtank, and itank, the current that the drive sends into
    the tank at tankp. Over the whole drive periods of the last `read` seconds, the fundamental
    current over the fundamental voltage is the tank's admittance at the fundamental; the
    winding's (series L and R, linear) is taken out exactly, which leaves G + j 2 pi f C: G the
    in-phase part, C the quadrature. The voltage must be the drive asked for."""
    table = read_table(path)
    time = column(table, "time", path)
    vtank = column(table, "vtank", path)
    itank = column(table, "itank", path)
    if not frequency > 0 or not amplitude > 0:
        raise BenchError(f"{path}: drive {frequency:g} Hz, {amplitude:g} V")
    periods = math.floor(min(read, time[-1] - time[0]) * frequency * (1 + 1e-9))
    if periods < DF_LEAST_PERIODS:
        raise BenchError(f"{path}: {periods} drive periods in the window, need {DF_LEAST_PERIODS}")
    last = time[-1]
    first = last - periods / frequency
    volts = fundamental(time, vtank, frequency, first, last)
    if abs(abs(volts) / amplitude - 1) > 0.01:
        raise BenchError(f"{path}: fundamental {abs(volts) * 1e3:.1f} mV, the drive is "
                         f"{amplitude * 1e3:.1f} mV")
    _, found = shape(time, vtank, frequency, first, last, [order for order, _, _ in harmonics])
    grid = np.linspace(first, last, periods * 200 + 1)
    drive = (volts * np.exp(2j * math.pi * frequency * grid)).real
    for (order, size, phase), (_, size_found, phase_found) in zip(harmonics, found):
        miss = abs(size * np.exp(1j * math.radians(phase)) - size_found * np.exp(1j * math.radians(phase_found)))
        if miss > DF_HARMONIC:
            raise BenchError(f"{path}: harmonic {order} is {size_found:.4f} at {phase_found:.1f} deg, "
                             f"the drive's {size:.4f} at {phase:.1f} deg")
        drive += (fundamental(time, vtank, order * frequency, first, last)
                  * np.exp(2j * math.pi * order * frequency * grid)).real
    residue = np.interp(grid, time, vtank) - drive
    if np.sqrt(np.mean(residue ** 2)) > DF_PURITY * abs(volts):
        raise BenchError(f"{path}: vtank is not the drive of {frequency / 1e9:.6g} GHz")
    amps = fundamental(time, itank, frequency, first, last)
    omega = 2 * math.pi * frequency
    rest = amps / volts - 1 / (resistance + 1j * omega * inductance)
    capacitance, conductance = rest.imag / omega, rest.real
    if not 0.1e-12 < capacitance < 10e-12:
        raise BenchError(f"{path}: {capacitance * 1e12:.3g} pF across the tank is not a tank")
    return capacitance, conductance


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


class Runs:
    """ngspice processes of one bench, side by side, each deck in its own process with its log
    beside it; `wait` names each that failed. Its CPU seconds add up in cpu_seconds.txt."""

    def __init__(self, folder):
        self.folder = folder
        self.running = []

    def start(self, deck):
        log = open(deck[:-3] + ".log", "w")
        env = dict(os.environ, ROOT=ROOT)
        self.running.append((deck, log, subprocess.Popen(["ngspice", "-b", deck], cwd=self.folder,
                                                          env=env, stdout=log,
                                                          stderr=subprocess.STDOUT)))

    def wait(self, decks=None):
        """Wait for the runs of `decks` (every run when None); raise naming those that failed."""
        failed = []
        for item in list(self.running):
            deck, log, process = item
            if decks is not None and deck not in decks:
                continue
            process.wait()
            log.close()
            self.running.remove(item)
            text = open(log.name).read()
            if process.returncode != 0 or re.search(r"^\s*Error|simulation\(s\) aborted|"
                                                    r"doAnalyses|Timestep too small", text,
                                                    re.MULTILINE):
                failed.append(f"{os.path.basename(deck)} (exit {process.returncode}, see {log.name})")
        if failed:
            raise BenchError("ngspice failed: " + "; ".join(failed))

    def stop(self):
        """End the runs still going (after a failure elsewhere) and add up the CPU seconds."""
        for deck, log, process in self.running:
            process.kill()
            process.wait()
            log.close()
        self.running = []
        total = 0.0
        for name in os.listdir(self.folder):
            if name.startswith("cpu_seconds_"):
                total += float(open(os.path.join(self.folder, name)).read().split()[0])
        with open(os.path.join(self.folder, "cpu_seconds.txt"), "w") as handle:
            handle.write(f"{total:.2f}\n")


def start_runs(runs, folder, header, netlist):
    """The noise deck's copy and the 24 points, side by side, and the blocks; returns the
    blocks' deck, which the describing function waits for."""
    runs.start(compose(os.path.join(HERE, "noise.sp"), header, netlist,
                       os.path.join(folder, "model_noise.sp"),
                       [("cpu_seconds.txt", "cpu_seconds_noise.txt")]))
    # the 24 points in four processes, one for each band[2] and band[1], to halve the wall time
    for band2 in (0, 1):
        for band1 in (0, 1):
            runs.start(compose(os.path.join(HERE, "model_points.sp"), header, netlist,
                               os.path.join(folder, f"model_points_{band2}{band1}.sp"),
                               [("BAND2", str(band2)), ("BAND1", str(band1))]))
    blocks = compose(os.path.join(HERE, "model_blocks.sp"), header, netlist,
                     os.path.join(folder, "model_blocks.sp"))
    runs.start(blocks)
    return blocks


def run_describing_function(runs, folder, header, netlist, name, bands, drives, stop):
    """The describing-function deck, run `name`, on `bands` (0: band 000, 1: band 111), each with
    its drive (amplitude, frequency, harmonics), `stop` ns long, in the blocks' process slot;
    waits for it. Its tables are model_df_NAME_BAND.txt."""
    def listing(values, form):
        return " ".join(form.format(value) for value in values)
    tokens = [("DF_BANDS", listing(bands, "{}")),
              ("DF_AMPLITUDES", listing([amplitude for amplitude, _, _ in drives], "{:.6f}")),
              ("DF_FREQUENCIES", listing([frequency for _, frequency, _ in drives], "{:.9e}"))]
    for index, order in enumerate(HARMONICS):
        tokens += [(f"DF_H{order}S", listing([harmonics[index][1] for _, _, harmonics in drives], "{:.6f}")),
                   (f"DF_P{order}S", listing([harmonics[index][2] for _, _, harmonics in drives], "{:.3f}"))]
    tokens += [("DF_STOP", f"{stop:g}n"), ("DF_RUN", name)]
    deck = compose(os.path.join(HERE, "model_df.sp"), header, netlist,
                   os.path.join(folder, f"model_df_{name}.sp"), tokens)
    runs.start(deck)
    runs.wait([deck])
    return [os.path.join(folder, f"model_df_{name}_{band}.txt") for band in bands]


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
    runs = Runs(folder)
    try:
        blocks = start_runs(runs, folder, header, netlist)
        runs.wait([blocks])
        _, winding = coil.design_coil()
        inductance, resistance = winding.inductance, winding.resistance_at(temp)
        c_off = tank_capacitance(os.path.join(folder, f"model_cv_{BANK_VTUNE:.2f}.txt"), inductance, resistance)
        c_on = tank_capacitance(os.path.join(folder, "model_bank_1.txt"), inductance, resistance)
        running = [running_point(os.path.join(folder, f"model_running_{code}.txt")) for code in (0, 1)]
        values = dict(vdd=vdd, temp=temp, l_coil=inductance, r_coil=resistance, c_run=0.0,
                      c_unit=bank_unit(c_off, c_on),
                      gate_amp=float(np.mean([run["gate_amp"] for run in running])),
                      gate_shift=float(np.mean([run["gate_shift"] for run in running])),
                      amp_off=running[0]["amplitude"], amp_on=running[1]["amplitude"],
                      pn_total_1mhz_dbc=NO_JITTER_DBC)
        cv = cv_table(folder, inductance, resistance)
        source = f"corner {corner}, {vdd:g} V, {temp:g} C, extracted core"
        # the stopped core alone at the running points: what the describing function holds
        # beyond it is what running adds. The drive's frequency is the model's own: a short
        # first run of band 000 at the stopped core's frequency gives C_run near enough, and the
        # final runs drive at the model's frequency with it. The noise deck is still running,
        # so these sets have no jitter, and only their frequencies are read.
        drive_set = os.path.join(folder, "model_params_drive.txt")
        write_params(drive_set, values, cv, source + "; stopped core only, no jitter: the drive's frequency")
        calibration = [(0, RUNNING_VTUNE), (7, RUNNING_VTUNE)]
        stopped_model = run_model(folder, drive_set, calibration, vdd, temp)
        c_stopped = [capacitance_for(stopped_model[key], inductance, resistance) for key in calibration]
        amplitude, harmonics = running[0]["fundamental"], running[0]["harmonics"]
        frequency = stopped_model[calibration[0]]
        (path,) = run_describing_function(runs, folder, header, netlist, "first", (0,),
                                          [(amplitude, frequency, harmonics)], DF_FIRST_NS)
        c_first, _ = describing_function(path, frequency, amplitude, inductance, resistance, harmonics,
                                         DF_FIRST_NS * 1e-9 / 2)
        write_params(drive_set, dict(values, c_run=c_first - c_stopped[0]), cv,
                     source + "; C_run of the first describing function, no jitter: the drive's frequency")
        model = run_model(folder, drive_set, calibration, vdd, temp)
        drives = [(run["fundamental"], model[key], run["harmonics"]) for run, key in zip(running, calibration)]
        paths = run_describing_function(runs, folder, header, netlist, "final", (0, 1), drives, DF_STOP_NS)
        df = [describing_function(path, frequency, amplitude, inductance, resistance, harmonics)
              for path, (amplitude, frequency, harmonics) in zip(paths, drives)]
        excess = [c - stopped for (c, _), stopped in zip(df, c_stopped)]
        values["c_run"] = excess[0]
        values["c_unit"] += (excess[1] - excess[0]) / BANK_UNITS
        runs.wait()
        values["pn_total_1mhz_dbc"] = noise(folder)["pn_total_dbc"]
        stopped = os.path.join(folder, "model_params_stopped.txt")
        write_params(stopped, dict(values, c_run=0.0, c_unit=bank_unit(c_off, c_on)), cv,
                     source + "; stopped core only")
        params = os.path.join(folder, "model_params.txt")
        write_params(params, values, cv, source)
        transistor = transistor_points(folder)
        details = {}
        model = run_model(folder, params, sorted(transistor), vdd, temp, details)
        worst, where, errors = agreement(model, transistor)
        stopped_worst, stopped_where, _ = agreement(
            run_model(folder, stopped, sorted(transistor), vdd, temp), transistor)
    except BenchError as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    finally:
        runs.stop()
    for key in sorted(errors):
        print(f"model: band {key[0]:03b} Vtune {key[1]:.1f} V: transistors "
              f"{transistor[key] / 1e9:.4f} GHz, model {model[key] / 1e9:.4f} GHz, "
              f"{errors[key]:+.3f}%", file=sys.stderr)
    for code, run, (amplitude, frequency, harmonics), (c, g), key in zip(
            ("000", "111"), running, drives, df, calibration):
        coil_g = (1 / (resistance + 2j * math.pi * frequency * inductance)).real
        waves = ", ".join(f"h{order} {size * 100:.2f}% at {phase:.1f} deg" for order, size, phase in harmonics)
        print(f"model: band {code} Vtune {key[1]:.1f} V: running {run['amplitude'] * 1e3:.1f} mV "
              f"peak, {amplitude * 1e3:.1f} mV fundamental ({waves}), common mode "
              f"{run['common'] * 1e3:.1f} mV; drive at {frequency / 1e9:.4f} GHz: C {c * 1e15:.2f} fF, "
              f"G {g * 1e3:+.3f} mS against the winding's {coil_g * 1e3:.3f} mS", file=sys.stderr)
    print(f"model: worst band {where[0]:03b} at Vtune {where[1]:.1f} V; stopped core alone "
          f"band {stopped_where[0]:03b} at Vtune {stopped_where[1]:.1f} V", file=sys.stderr)
    print(f"error_pct = {worst:.4g}")
    # what the running capacitance is worth: the stopped core alone, and the describing function
    print(f"stopped_error_pct = {stopped_worst:.4g}")
    print(f"c_run_ff = {values['c_run'] * 1e15:.4g}")
    print(f"c_unit_ff = {values['c_unit'] * 1e15:.4g}")
    print(f"df_c_off_ff = {df[0][0] * 1e15:.6g}")
    print(f"df_c_on_ff = {df[1][0] * 1e15:.6g}")
    print(f"df_g_off_ms = {df[0][1] * 1e3:.4g}")
    print(f"df_g_on_ms = {df[1][1] * 1e3:.4g}")
    # the model's own figures, printed beside the row: period jitter and amplitude over the points
    print(f"model_jitter_fs = {max(jitter for _, jitter in details.values()) * 1e15:.4g}")
    print(f"model_amp_min_mv = {min(amp for amp, _ in details.values()) * 1e3:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
