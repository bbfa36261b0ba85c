#!/usr/bin/env python3
"""The datasheet's curves, outside CI: runs their benches and records doc/curves.md.

    datasheet.py run [BENCH ...] [--corner C,...] [--missing] [--jobs N]
                                              signoff sim runs, at most 4 at once; --missing
                                              leaves out the runs whose log ends in exit 0
    datasheet.py report                       doc/curves.md from the recorded runs

Each run is one `signoff sim runs/datasheet.toml BENCH --corner C -j 1 --samples 0` with
signoff's fixed seed, in build/datasheet/JOB; its lines are kept in build/datasheet/JOB.log.
"""

import concurrent.futures
import datetime
import glob
import os
import subprocess
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import curves  # noqa: E402

CONFIG = "runs/datasheet.toml"
OUT = "build/datasheet"
MAX_JOBS = 4
CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold")
REPORT = "doc/curves.md"


class Job:
    def __init__(self, bench, corner, tag="", args=(), netlist="extracted core"):
        self.bench, self.corner, self.tag, self.args = bench, corner, tag, list(args)
        self.netlist = netlist
        self.name = "-".join(part for part in (bench, corner, tag) if part)

    def command(self):
        return ["signoff", "sim", CONFIG, self.bench, "--corner", self.corner, "-j", "1",
                "--samples", "0", "--out", os.path.join(OUT, self.name)] + self.args


def band_args(code):
    return [item for bit in range(3) for item in ("--at", f"band{bit}={(code >> bit) & 1}")]


# longest first, so that the last runs to finish are short ones
JOBS = ([Job("settling", corner) for corner in CORNERS]
        + [Job("tuning", corner, f"{code:03b}", band_args(code))
           for corner in CORNERS for code in range(8)]
        + [Job("startup", corner) for corner in ("ss_cold", "ss_hot")]
        + [Job("ibias", corner) for corner in ("tt", "ss_hot")]
        + [Job("headroom", "ss_cold"),
           Job("vdsat", "ss_cold", args=["--schematic"], netlist="schematic"),
           ]
        + [Job("cv", corner, netlist="the sections' schematics; gate levels and swings from the "
               "chain, extracted core") for corner in CORNERS])


def run(job, missing=False):
    """Runs one job; returns its log lines and an error, empty when signoff printed figures.

    With `missing`, a job that succeeded or that another runner has started is left out,
    decided when its turn comes.
    """
    log = os.path.join(OUT, job.name + ".log")
    if missing and (succeeded(job) or started_elsewhere(log)):
        return None, ""
    with open(log, "w") as handle:
        handle.write(" ".join(job.command()) + "\n")
    result = subprocess.run(job.command(), capture_output=True, text=True)
    lines = (result.stdout + result.stderr).splitlines()
    with open(log, "w") as handle:
        handle.write(" ".join(job.command()) + "\n" + "\n".join(lines) + f"\nexit {result.returncode}\n")
    figures = [line for line in lines if line.startswith(f"{job.bench} {job.corner}")]
    error = ""
    if result.returncode != 0 or not figures or any("exited with" in line for line in figures):
        error = f"exit {result.returncode}: {figures[-1] if figures else (lines[-1] if lines else 'no output')}"
    return lines, error


def started_elsewhere(log):
    """A log with the command line but no exit line: a run still going."""
    if not os.path.isfile(log):
        return False
    with open(log) as handle:
        lines = handle.read().splitlines()
    return bool(lines) and not lines[-1].startswith("exit ")


def succeeded(job):
    log = os.path.join(OUT, job.name + ".log")
    if not os.path.isfile(log):
        return False
    with open(log) as handle:
        lines = handle.read().splitlines()
    return bool(lines) and lines[-1] == "exit 0" and not any("exited with" in line for line in lines)


def run_jobs(benches, corners, missing, workers):
    jobs = [job for job in JOBS if (not benches or job.bench in benches)
            and (not corners or job.corner in corners)]
    os.makedirs(OUT, exist_ok=True)
    with concurrent.futures.ThreadPoolExecutor(workers) as pool:
        results = list(pool.map(lambda job: run(job, missing), jobs))
    failed = [(job, error) for job, (_, error) in zip(jobs, results) if error]
    left = sum(lines is None for lines, _ in results)
    for job, error in failed:
        print(f"{job.name}: {error}")
    print(f"{len(jobs) - left} runs, {len(failed)} failed; {left} left to other runs or done before")
    return 0


# the recorded runs

def folder(job):
    """The run folder that signoff wrote for a job (one corner, one set of parameters)."""
    found = sorted(glob.glob(os.path.join(OUT, job.name, "spec", job.bench, "*", "")))
    if len(found) != 1:
        raise curves.BenchError(f"{OUT}/{job.name}: {len(found)} run folders, expected 1")
    return found[0]


def find(bench, corner, tag=""):
    for job in JOBS:
        if (job.bench, job.corner, job.tag) == (bench, corner, tag):
            return job
    raise KeyError((bench, corner, tag))


def reduce(job, reducer):
    """The reducer's answer for one job, or None with the reason recorded in `misses`."""
    try:
        return reducer(folder(job))
    except curves.BenchError as error:
        MISSES.append(f"{job.name} ({job.netlist}): {error}")
        return None


MISSES = []


def family(corner):
    """Tuning rows of each band at one corner: {code: rows}."""
    found = {}
    for code in range(8):
        answer = reduce(find("tuning", corner, f"{code:03b}"), curves.tuning)
        if answer is not None:
            if answer[0] != code:
                MISSES.append(f"tuning-{corner}-{code:03b}: its tables hold band {answer[0]:03b}")
                continue
            found[code] = answer[1]
    return found


def cpu_seconds():
    """Each bench's ngspice CPU time from the runs' cpu_seconds.txt, as one line."""
    total = {}
    for job in JOBS:
        for path in glob.glob(os.path.join(OUT, job.name, "spec", job.bench, "*", "cpu_seconds.txt")):
            with open(path) as handle:
                try:
                    total[job.bench] = total.get(job.bench, 0.0) + float(handle.read().split()[0])
                except (ValueError, IndexError):
                    pass
    return ", ".join(f"{bench} {seconds:.0f}" for bench, seconds in total.items()) or "none recorded"


def report():
    MISSES.clear()
    today = datetime.date.today()
    out = ["# Datasheet curves", "",
           f"Written by `runs/datasheet.py report` (`make curves`) on {today}, from "
           f"`signoff sim {CONFIG}` runs in `{OUT}/`, one nominal sample each (no mismatch, "
           "signoff's fixed seed), one ngspice thread a run. Figures are reduced by "
           "`runs/curves.py`; the plots by `runs/plots.py` (`make plots`) come from the same "
           "runs. The core is its extracted netlist and bias, buffer and divider their "
           "schematics, except where a section says otherwise.", ""]

    out += ["## Tuning family (`tuning`, extracted core)", "",
            "Frequency in GHz, read from 16 to 27 ns of a kicked run as the `tuning` bench reads "
            "it, each band at Vtune 0.2 to 1.0 V.", ""]
    families = {}
    for corner in CORNERS:
        rows = family(corner)
        families[corner] = rows
        out += [f"### {corner}", "", "| Band | " + " | ".join(f"{v:.1f} V" for v in curves.VTUNES)
                + " | least amplitude |", "|---|" + "---|" * (len(curves.VTUNES) + 1)]
        for code in range(8):
            if code in rows:
                cells = " | ".join(f"{f / 1e9:.4f}" for f in rows[code][:, 1])
                out.append(f"| {code:03b} | {cells} | {rows[code][:, 2].min() * 1e3:.0f} mV |")
            else:
                out.append(f"| {code:03b} | failed, see below |" + " |" * len(curves.VTUNES))
        if len(rows) == 8:
            low = min(curves.band_ends(r)[1] for r in rows.values())
            high = max(curves.band_ends(r)[0] for r in rows.values())
            out += ["", f"At the bands' Vtune ends: lowest {low / 1e9:.4f} GHz, highest "
                    f"{high / 1e9:.4f} GHz, least overlap of neighbouring bands "
                    f"{curves.overlap(rows) / 1e6:.1f} MHz."]
        out.append("")

    out += ["## Kvco in band 000 (`tuning`, extracted core)", "",
            "Slope between neighbouring 0.1 V points in MHz/V, at the midpoints; negative: the "
            "frequency falls as Vtune rises.", "",
            "| Corner | " + " | ".join(f"{(a + b) / 2:.2f} V" for a, b in
                                       zip(curves.VTUNES[:-1], curves.VTUNES[1:])) + " | peak |",
            "|---|" + "---|" * len(curves.VTUNES)]
    for corner in CORNERS:
        if 0 in families[corner]:
            _, slope = curves.kvco(families[corner][0])
            out.append(f"| {corner} | " + " | ".join(f"{s / 1e6:.0f}" for s in slope)
                       + f" | {np.abs(slope).max() / 1e6:.0f} |")
        else:
            out.append(f"| {corner} | failed |" + " |" * (len(curves.VTUNES) - 1))
    out.append("")

    out += ["## Tail headroom at ss_cold (`headroom`, extracted core; `vdsat`, schematic)", "",
            "Band 000 at Vtune 0.6 V, kicked, over whole periods from 25 to 37 ns; the DC point is "
            "the first sample, tails on, before the kick.", ""]
    extracted = reduce(find("headroom", "ss_cold"), curves.headroom)
    schematic = reduce(find("vdsat", "ss_cold"), curves.vdsat)
    if extracted:
        out += [f"- Extracted core: tail Vds {extracted['vds_dc'] * 1e3:.0f} mV at the DC point, "
                f"{extracted['vds_min'] * 1e3:.0f} to {extracted['vds_max'] * 1e3:.0f} mV while "
                f"running at {extracted['amplitude'] * 1e3:.0f} mV peak differential; vdd current "
                f"{extracted['idd_dc'] * 1e3:.3f} mA at the DC point and "
                f"{extracted['idd_running'] * 1e3:.3f} mA averaged while running."]
    if schematic:
        out += [f"- Schematic: the mirror's Vdsat {schematic['vdsat_dc'] * 1e3:.0f} mV at the DC "
                f"point (Vds {schematic['vds_dc'] * 1e3:.0f} mV); Vds below Vdsat for "
                f"{schematic['triode_fraction'] * 100:.0f}% of each period; tail current "
                f"{schematic['ids_dc'] * 1e3:.3f} mA at the DC point and "
                f"{schematic['ids_running'] * 1e3:.3f} mA averaged while running; vdd current "
                f"{schematic['idd_dc'] * 1e3:.3f} and {schematic['idd_running'] * 1e3:.3f} mA."]
    out.append("")

    out += ["## Start-up envelope (`startup`, extracted core)", "",
            "The sign-off configuration's bench, band 111 and 000 at Vtune 0.6 V, enable edge with "
            "a 1 mV kick; t90 is enable to 90% of the final amplitude.", "",
            "| Corner | Band | t90 | final peak |", "|---|---|---|---|"]
    for corner in ("ss_cold", "ss_hot"):
        answer = reduce(find("startup", corner), curves.envelope)
        if answer is None:
            out.append(f"| {corner} | | failed | |")
            continue
        envelopes, rise = answer
        for code in sorted(envelopes):
            when, peak = envelopes[code]
            out.append(f"| {corner} | {code} | {rise[code] * 1e9:.1f} ns | "
                       f"{np.median(peak[when >= when[-1] - 5e-9]) * 1e3:.0f} mV |")
    out.append("")

    out += ["## Varactor sections' C-V (`cv`, the sections' schematics)", "",
            "Each section alone at 2.5 GHz, small signal, at its gate bias (`vgb` for section 0, "
            "wells on vtune; `vgh` for section 1, wells on vdd), both from the whole chain's "
            "operating point; and large signal, the small-signal C-V at each Vtune averaged over "
            "the section's own running gate swing, read from the chain running in band 000 and "
            "band 111 (extracted core). The least slope of the large-signal capacitance over "
            "the 0.1 V steps from 0.2 to 1.0 V is positive where the section stays off the "
            "accumulation side of its C-V.", "",
            "| Corner | Section | Gate bias | Running gate swing | Small signal, 0.2 / 1.0 V | "
            "Large signal, band 000, 0.2 / 1.0 V | Least large-signal slope |",
            "|---|---|---|---|---|---|---|"]
    for corner in CORNERS:
        found = reduce(find("cv", corner), curves.cv)
        if not found:
            out.append(f"| {corner} | failed | | | | | |")
            continue
        for index, section in enumerate(found["sections"]):
            swings = np.concatenate([band["swing"] for band in section["bands"].values()])
            large = section["bands"]["000"]["large"]
            out.append(f"| {corner} | {index} | {section['gate']:.3f} V | {swings.min() * 1e3:.0f} "
                       f"to {swings.max() * 1e3:.0f} mV | {section['small'][0] * 1e15:.1f} / "
                       f"{section['small'][-1] * 1e15:.1f} fF | {large[0] * 1e15:.1f} / "
                       f"{large[-1] * 1e15:.1f} fF | {section['least_slope'] * 1e15:.1f} fF/V "
                       f"(band {section['least_band']}, {section['least_at']:.2f} V) |")
    out.append("")

    out += ["## Amplitude and vdd current against ibias (`ibias`, extracted core)", "",
            "Band 100 at Vtune 0.6 V, kicked, read from 25 to 37 ns; vdd pin only (core, bias "
            "and buffer), over whole periods.", "",
            "| Corner | ibias | Frequency | Amplitude, peak differential | vdd current |",
            "|---|---|---|---|---|"]
    for corner in ("tt", "ss_hot"):
        rows = reduce(find("ibias", corner), curves.ibias)
        if rows is None:
            out.append(f"| {corner} | failed | | | |")
            continue
        for current, frequency, amplitude, supply in rows:
            out.append(f"| {corner} | {current * 1e6:.0f} uA | {frequency / 1e9:.4f} GHz | "
                       f"{amplitude * 1e3:.0f} mV | {supply * 1e3:.2f} mA |")
    out.append("")

    out += ["## Frequency settling (`settling`, extracted core)", "",
            f"Time from the event until every window of {curves.SETTLE_PERIODS} periods (stepped by "
            f"one) stays within {curves.SETTLE_TOLERANCE * 100:g}% of the final value, the "
            f"frequency over the last {curves.SETTLE_FINAL_NS:g} ns. Enable: band 100 at Vtune "
            "0.6 V, 1 mV kick, 200 ns. Band changes: running at Vtune 0.6 V, bits stepped at "
            "40 ns, 200 ns after.", "",
            "| Corner | From enable | 100 to 111 | 111 to 000 | Final frequencies |",
            "|---|---|---|---|---|"]
    for corner in CORNERS:
        found = reduce(find("settling", corner), curves.settling)
        if found is None:
            out.append(f"| {corner} | failed | failed | failed | |")
            continue
        cells = " | ".join(f"{found[case][0] * 1e9:.1f} ns" for case in curves.SETTLE_CASES)
        finals = ", ".join(f"{found[case][1] / 1e9:.4f}" for case in curves.SETTLE_CASES)
        out.append(f"| {corner} | {cells} | {finals} GHz |")
    out.append("")

    out += ["## Runs that failed or missed", ""]
    failed = []
    for job in JOBS:
        log = os.path.join(OUT, job.name + ".log")
        if not os.path.isfile(log):
            failed.append(f"- {job.name}: not run (no {log})")
            continue
        with open(log) as handle:
            lines = handle.read().splitlines()
        if not succeeded(job):
            reason = next((line for line in lines if line.startswith(f"{job.bench} {job.corner}")),
                          lines[-1] if lines else "empty log")
            failed.append(f"- {job.name}: signoff: {reason}")
    runs_failed = len(failed)
    failed += [f"- {miss}" for miss in MISSES]
    out += failed or ["None: every run listed above ran and was reduced."]
    out += ["", f"{len(JOBS)} runs: {runs_failed} failed or not run; {len(MISSES)} reductions "
            "failed or missed.", "",
            "ngspice CPU seconds, summed over each bench's runs: " + cpu_seconds() + "."]
    with open(REPORT, "w") as handle:
        handle.write("\n".join(out) + "\n")
    print(f"{REPORT}: {len(failed)} failed or missed")
    return 0


def main(argv):
    if len(argv) >= 2 and argv[1] == "report" and len(argv) == 2:
        return report()
    if len(argv) >= 2 and argv[1] == "run":
        rest, workers, corners = argv[2:], MAX_JOBS, set()
        missing = "--missing" in rest
        rest = [item for item in rest if item != "--missing"]
        for option in ("--jobs", "--corner"):
            if option in rest:
                index = rest.index(option)
                if index + 1 == len(rest):
                    rest.append("?")
                value = rest[index + 1]
                del rest[index:index + 2]
                if option == "--jobs" and value.isdigit():
                    workers = max(1, min(MAX_JOBS, int(value)))
                elif option == "--corner":
                    corners = set(value.split(","))
                else:
                    rest.append("?")
        unknown = set(rest) - {job.bench for job in JOBS}
        if not unknown and corners <= set(CORNERS):
            return run_jobs(set(rest), corners, missing, workers)
    print(__doc__.strip(), file=sys.stderr)
    return 2


if __name__ == "__main__":
    sys.exit(main(sys.argv))
