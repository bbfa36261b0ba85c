#!/usr/bin/env python3
"""Runs outside CI, recorded in doc/: the crossings, and frequency settling at each corner."""

import concurrent.futures
import datetime
import os
import subprocess
import sys
import tomllib

OUT = "build/record"
WORKERS = 8

# block, bench: the shortest bench that shows each block working
CROSSING_BENCHES = [("vco_core", "factor"), ("vco_core", "bands"), ("cml_buffer", "buffer"),
                    ("cml_latch", "divider")]
STRESS = ("thin oxide", "stress")


def corners(config):
    with open(config, "rb") as handle:
        return tomllib.load(handle).get("corner", [])


def corner_names(config):
    return [corner["name"] for corner in corners(config)]


def without_supply(corner):
    return tuple(corner.get(key) for key in ("process", "temp", "res", "cap", "hbt"))


def stress_corners(config, ci_config="signoff/vco.limits.toml"):
    """One corner for each process, passives and temperature that CI's stress runs miss.

    The stress row runs at both supply ends whatever the corner's own supply, so two
    crossings that differ only in supply would be the same run.
    """
    seen = {without_supply(corner) for corner in corners(ci_config)}
    names = []
    for corner in corners(config):
        if without_supply(corner) not in seen:
            seen.add(without_supply(corner))
            names.append(corner["name"])
    return names


def run(config, bench, corner):
    """signoff's own figure and row lines for one bench at one corner."""
    folder = os.path.join(OUT, f"{bench}-{corner}")
    command = ["signoff", "sim", config, bench, "--corner", corner, "--out", folder]
    result = subprocess.run(command, capture_output=True, text=True)
    lines = (result.stdout + result.stderr).splitlines()
    figures = [line.split(":", 1)[1].strip() for line in lines if line.startswith(f"{bench} {corner}")]
    rows = [line[4:] for line in lines if line.startswith("row ")]
    post = os.path.join(folder, "spec", bench, corner, "post.log")
    detail = open(post).read().splitlines() if os.path.isfile(post) else []
    error = ""
    if result.returncode != 0 or not figures:
        error = f"run failed (exit {result.returncode}): {lines[-1] if lines else 'no output'}"
    return figures, rows, detail, error


def run_all(config, jobs):
    with concurrent.futures.ThreadPoolExecutor(WORKERS) as pool:
        return list(pool.map(lambda job: run(config, job[1], job[2]), jobs))


def missed(rows, error):
    return bool(error) or any(", missed" in row or ", not measured" in row for row in rows)


def crossings():
    config = "runs/crossings.toml"
    jobs = [(block, bench, corner) for corner in corner_names(config)
            for block, bench in CROSSING_BENCHES]
    jobs += [(STRESS[0], STRESS[1], corner) for corner in stress_corners(config)]
    results = run_all(config, jobs)
    out = ["# Crossings", "",
           f"Written by `runs/record.py crossings` (`make crossings`) on {datetime.date.today()}, "
           f"from `signoff sim {config}` runs of each block's shortest bench, one sample each "
           "(ten for the divider), with the core as its extracted netlist (`make extract`) and "
           "the other blocks as schematics. The verdicts are signoff's own lines, which say "
           "'on the schematic' for every row in a `signoff sim` run. At a crossing signoff "
           "judges every row of the bench, so amplitude and buffer_swing, which CI sets at "
           "the slow corners only, are held to their limits here too. The stress bench runs "
           "both supply ends at every corner, so it runs once for each process, passives and "
           "temperature that CI's four corners do not already cover.", "",
           "| Corner | Block | Bench | Figures | Rows |", "|---|---|---|---|---|"]
    failures = 0
    for (block, bench, corner), (figures, rows, _, error) in zip(jobs, results):
        failures += missed(rows, error)
        verdict = error or ("<br>".join(rows) if rows else "no row at this corner")
        out.append(f"| {corner} | {block} | `{bench}` | {'; '.join(figures) or '-'} | {verdict} |")
    out += ["", f"{len(jobs)} runs at {len(corner_names(config))} corners; "
            f"{failures} missed a row or failed."]
    return "doc/crossings.md", out, failures


def figure_values(figures, names):
    """The named figures from signoff's 'NAME=VALUE, NAME=VALUE' lines, each a finite number."""
    values = {}
    for line in figures:
        for item in line.split(", "):
            name, equals, value = item.partition("=")
            try:
                number = float(value)
            except ValueError:
                raise ValueError(f"unread figure '{item}'") from None
            if not equals or number != number or abs(number) == float("inf"):
                raise ValueError(f"unread figure '{item}'")
            values[name.strip()] = number
    missing = [name for name in names if name not in values]
    if missing:
        raise ValueError(f"no figure {' '.join(missing)}")
    return values


def settle():
    config = "runs/settle.toml"
    corners_ci = corner_names("signoff/vco.limits.toml")
    jobs = [("vco", "settle", corner) for corner in corners_ci]
    # the datasheet's settling bench: time to 0.1% from enable and from band changes
    timing = [("vco", "settling", corner) for corner in corners_ci]
    results = run_all(config, jobs)
    timed = run_all("runs/datasheet.toml", timing)
    out = ["# Frequency settling", "",
           f"Written by `runs/record.py settle` (`make settle`) on {datetime.date.today()}, with "
           "the core as its extracted netlist and the other blocks as schematics.", "",
           "## Time to settle", "",
           "From `signoff sim runs/datasheet.toml settling` (the datasheet's bench): the time "
           "from the event until every window of ten periods, stepped by one, reads within 0.1% "
           "of the final frequency (the last 30 ns). Enable: band 100 at Vtune 0.6 V, 1 mV kick. "
           "Band changes: running at Vtune 0.6 V. The aim from enable is 20 ns.", "",
           "| Corner | From enable | 100 to 111 | 111 to 000 |", "|---|---|---|---|"]
    failures = 0
    for (_, _, corner), (figures, _, _, error) in zip(timing, timed):
        cases = ("settle_enable_ns", "settle_bands_100_111_ns", "settle_bands_111_000_ns")
        try:
            values = figure_values(figures, cases)
        except ValueError as problem:
            failures += 1
            out.append(f"| {corner} | {error or problem} | | |")
            continue
        out.append(f"| {corner} | " + " | ".join(f"{values[case]:.1f} ns" for case in cases)
                   + " |")
    out += ["", "## Each frequency bench's window", "",
            f"From `signoff sim {config} settle`. Each frequency bench's point is run for 172 ns "
            "and read in the bench's own window and again from 150 ns; the two must agree "
            "within 0.1%.", "",
            "| Corner | Worst difference | Readings |", "|---|---|---|"]
    for (_, _, corner), (figures, _, detail, error) in zip(jobs, results):
        readings = [line.removeprefix("settle: ") for line in detail if " GHz " in line]
        worst = error or "; ".join(figures)
        value = float(figures[0].split("=")[1]) if figures and not error else None
        failures += value is None or value > 0.1
        out.append(f"| {corner} | {worst} | {'<br>'.join(readings)} |")
    out += ["", f"{len(jobs) + len(timing)} runs at {len(corners_ci)} corners; {failures} "
            "failed, or read above 0.1% in a bench's window."]
    return "doc/settling.md", out, failures


def main(argv):
    modes = {"crossings": crossings, "settle": settle}
    if len(argv) != 2 or argv[1] not in modes:
        print(f"usage: record.py {{{'|'.join(modes)}}}", file=sys.stderr)
        return 2
    report, lines, failures = modes[argv[1]]()
    with open(report, "w") as handle:
        handle.write("\n".join(lines) + "\n")
    print(f"{report}: {failures} missed or failed")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
