#!/usr/bin/env python3
"""The model over the full tuning family at three supplies and three temperatures (make
model-sweep): the model bench makes each parameter set from block simulations of the extracted
core at that supply and temperature (typical process), then model/vco.sv runs every band at
Vtune 0.2 to 1.0 V in 0.05 V steps. Writes doc/model_sweep.md, misses included."""

import concurrent.futures
import datetime
import os
import subprocess
import sys
import tomllib

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))

from measure import BenchError, overlap  # noqa: E402
from model import run_model  # noqa: E402

CONFIG = "runs/sweep.toml"
OUT = "build/sweep"
WORKERS = 1                     # the model bench runs six ngspice processes at once
VTUNES = [round(0.2 + 0.05 * step, 2) for step in range(17)]
LOW, HIGH = 2.35e9, 2.65e9


def conditions():
    with open(os.path.join(ROOT, CONFIG), "rb") as handle:
        corners = tomllib.load(handle)["corner"]
    return [(c["name"], c["vdd"], c["temp"]) for c in corners]


def parameter_set(name):
    """Run the model bench at one condition; its parameter file and its agreement line."""
    folder = os.path.join(OUT, name)
    result = subprocess.run(["signoff", "sim", CONFIG, "model", "--corner", name, "--out", folder],
                            cwd=ROOT, capture_output=True, text=True)
    lines = (result.stdout + result.stderr).splitlines()
    params = os.path.join(ROOT, folder, "spec", "model", name, "model_params.txt")
    rows = [line[4:] for line in lines if line.startswith("row model_agreement")]
    if result.returncode != 0 or not os.path.isfile(params):
        return None, f"model bench failed (exit {result.returncode}): {lines[-1] if lines else 'no output'}"
    return params, rows[0] if rows else "no agreement line"


def family(params, name, vdd, temp):
    folder = os.path.join(ROOT, OUT, name)
    points = [(code, vtune) for code in range(8) for vtune in VTUNES]
    return run_model(folder, params, points, vdd, temp)


def summary(frequency):
    values = list(frequency.values())
    ends = {(code, vtune): f for (code, vtune), f in frequency.items() if vtune in (0.2, 1.0)}
    return min(values), max(values), overlap(ends, LOW, HIGH)


def main():
    jobs = conditions()
    with concurrent.futures.ThreadPoolExecutor(WORKERS) as pool:
        sets = list(pool.map(lambda job: parameter_set(job[0]), jobs))
    out = ["# Model sweep", "",
           f"Written by `runs/model_sweep.py` (`make model-sweep`) on {datetime.date.today()}. "
           f"Each parameter set comes from the `model` bench (`signoff sim {CONFIG} model`) at "
           "typical process, with the core as its extracted netlist and the bias, buffer and "
           "divider as schematics; the bench also gives the set's agreement with the 24 "
           "transistor points at that condition. `model/vco.sv` then runs every band at Vtune "
           "0.2 to 1.0 V in 0.05 V steps. The tuning range is 2.35 to 2.65 GHz; a miss is "
           "marked.", "",
           "| Supply | Temperature | Lowest | Highest | Least overlap | Agreement (bench) | Verdict |",
           "|---|---|---|---|---|---|---|"]
    curves = ["", "## Tuning family, model", "",
              "Frequency in GHz of each band (rows) at each Vtune (columns).", ""]
    misses = 0
    for (name, vdd, temp), (params, agreement) in zip(jobs, sets):
        if params is None:
            misses += 1
            out.append(f"| {vdd} V | {temp} C | - | - | - | {agreement} | run failed |")
            continue
        try:
            frequency = family(params, name, vdd, temp)
            low, high, least = summary(frequency)
        except BenchError as error:
            misses += 1
            out.append(f"| {vdd} V | {temp} C | - | - | - | {agreement} | model failed: {error} |")
            continue
        problems = []
        if low > LOW:
            problems.append("lowest above 2.35 GHz")
        if high < HIGH:
            problems.append("highest below 2.65 GHz")
        if least < 0:
            problems.append("a gap between bands")
        if ", missed" in agreement or "met" not in agreement:
            problems.append("agreement missed")
        misses += bool(problems)
        out.append(f"| {vdd} V | {temp} C | {low / 1e9:.4f} GHz | {high / 1e9:.4f} GHz | "
                   f"{least / 1e6:.0f} MHz | {agreement} | {'; '.join(problems) or 'met'} |")
        curves += [f"### {vdd} V, {temp} C", "",
                   "| Band | " + " | ".join(f"{v:.2f}" for v in VTUNES) + " |",
                   "|---|" + "---|" * len(VTUNES)]
        for code in range(8):
            curves.append(f"| {code:03b} | " + " | ".join(
                f"{frequency[(code, v)] / 1e9:.3f}" for v in VTUNES) + " |")
        curves.append("")
    out += ["", f"{len(jobs)} conditions; {misses} missed or failed."] + curves
    with open(os.path.join(ROOT, "doc", "model_sweep.md"), "w") as handle:
        handle.write("\n".join(out).rstrip("\n") + "\n")
    print(f"doc/model_sweep.md: {misses} missed or failed")
    return 0


if __name__ == "__main__":
    sys.exit(main())
