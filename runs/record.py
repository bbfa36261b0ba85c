#!/usr/bin/env python3
"""Runs outside CI, recorded in doc/: the crossings, and frequency settling at each corner."""

import concurrent.futures
import datetime
import glob
import os
import subprocess
import sys
import tomllib

OUT = "build/record"
WORKERS = 8

# block, bench: the shortest bench that shows each block working
CROSSING_BENCHES = [("vco_core", "factor"), ("vco_core", "bands"), ("vco_core", "tuning"),
                    ("cml_buffer", "buffer"), ("cml_latch", "divider")]
STRESS = ("thin oxide", "stress")
# the band edges keep this much from the specification's limits at every crossing
EDGE_MARGIN_MHZ = 30
# the tuning step's slope read in the tuning bench's window lies this close to its settled slope
SLOPE_SETTLE_MHZ_PER_V = 5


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
    """signoff's own figure and row lines for one bench at one corner, its samples and a row's
    `at` points run one after another, so that the workers bound the ngspice runs."""
    folder = os.path.join(OUT, f"{bench}-{corner}")
    command = ["signoff", "sim", config, bench, "--corner", corner, "-j", "1", "--out", folder]
    result = subprocess.run(command, capture_output=True, text=True)
    lines = (result.stdout + result.stderr).splitlines()
    figures = [line.split(":", 1)[1].strip() for line in lines if line.startswith(f"{bench} {corner}")]
    rows = [line[4:] for line in lines if line.startswith("row ")]
    detail = []
    for post in sorted(glob.glob(os.path.join(folder, "spec", bench, corner + "*", "post.log"))):
        with open(post) as handle:
            detail += handle.read().splitlines()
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
           "(ten for the divider), and of the `tuning` bench in each of the eight bands, with "
           "the core as its extracted netlist (`make extract`) and "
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
    readings = [(corner, figures) for (_, bench, corner), (figures, _, _, error)
                in zip(jobs, results) if bench == "bands" and not error]
    out += ["", "## Band edges", ""]
    try:
        (low, low_at), (high, high_at) = edge_margins(readings, band_limits())
    except ValueError as problem:
        failures += 1
        out.append(f"Not read: {problem}.")
    else:
        short = sum(margin < EDGE_MARGIN_MHZ for margin in (low, high))
        failures += short
        out.append(f"The lowest band edge keeps {low:.1f} MHz below band_low's limit at its "
                   f"worst ({low_at}), the highest {high:.1f} MHz above band_high's ({high_at}); "
                   f"the aim is {EDGE_MARGIN_MHZ} MHz at every crossing: "
                   + ("met." if not short else f"{short} edge(s) short."))
    slopes = [(corner, line) for (_, bench, corner), (figures, _, _, error)
              in zip(jobs, results) if bench == "tuning" and not error for line in figures]
    out += ["", "## Tuning slope", ""]
    try:
        slope, slope_at = slope_worst(slopes)
    except ValueError as problem:
        failures += 1
        out.append(f"Not read: {problem}.")
    else:
        out.append(f"The largest signed df/dVtune of any band over the 0.1 V steps from 0.2 to "
                   f"1.0 V is {slope:.1f} MHz/V ({slope_at}); kvco_falls holds it at "
                   f"{kvco_falls_limit():g} MHz/V or less.")
    return "doc/crossings.md", out, failures


def slope_worst(readings):
    """The largest slope_max_mhz_per_v over (corner, figure line) pairs of tuning runs, with the
    corner and the band that gave it. A line without the figure raises ValueError."""
    if not readings:
        raise ValueError("no tuning run")
    worst = None
    for corner, line in readings:
        values = figure_values([line], ("band", "slope_max_mhz_per_v"))
        entry = (values["slope_max_mhz_per_v"], f"{corner}, band {int(values['band']):03b}")
        worst = entry if worst is None else max(worst, entry)
    return worst


def kvco_falls_limit(config="signoff/vco.toml"):
    """kvco_falls's max, MHz/V, from the project's configuration."""
    with open(config, "rb") as handle:
        specs = {spec["name"]: spec for spec in tomllib.load(handle).get("spec", [])}
    return specs["kvco_falls"]["max"]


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


def band_limits(config="signoff/vco.limits.toml"):
    """band_low's max and band_high's min, GHz, from the locked limits."""
    with open(config, "rb") as handle:
        specs = {spec["name"]: spec for spec in tomllib.load(handle).get("spec", [])}
    return specs["band_low"]["max"], specs["band_high"]["min"]


def edge_margins(readings, limits):
    """Least margin of each band edge over the runs, in MHz, with its corner.

    readings: (corner, figure lines) of bands runs; limits: (band_low max, band_high min)
    in GHz. Returns ((low margin, corner), (high margin, corner)); a margin is positive
    inside the limit. A run without both edges raises ValueError.
    """
    if not readings:
        raise ValueError("no bands run")
    low, high = [], []
    for corner, figures in readings:
        values = figure_values(figures, ("f_min_ghz", "f_max_ghz"))
        low.append(((limits[0] - values["f_min_ghz"]) * 1e3, corner))
        high.append(((values["f_max_ghz"] - limits[1]) * 1e3, corner))
    return min(low), min(high)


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
            "within 0.1%. The tuning bench reads slopes from a shorter window, so its step of "
            "the lowest band from Vtune 0.2 to 0.3 V (band 111, its flattest at the slow "
            "corners) is run the same way, and the slope read in the window must lie within "
            f"{SLOPE_SETTLE_MHZ_PER_V} MHz/V of the slope after 150 ns.", "",
            "| Corner | Worst level difference | Tuning step's slope difference | Readings |",
            "|---|---|---|---|"]
    for (_, _, corner), (figures, _, detail, error) in zip(jobs, results):
        readings = [line.removeprefix("settle: ") for line in detail if " GHz " in line]
        try:
            values = figure_values(figures, ("settle_error_pct", "settle_slope_error_mhz_per_v"))
        except ValueError as problem:
            failures += 1
            out.append(f"| {corner} | {error or problem} | | {'<br>'.join(readings)} |")
            continue
        level, slope = values["settle_error_pct"], values["settle_slope_error_mhz_per_v"]
        failures += level > 0.1 or slope > SLOPE_SETTLE_MHZ_PER_V
        out.append(f"| {corner} | {level:.3f}% | {slope:.1f} MHz/V | {'<br>'.join(readings)} |")
    out += ["", f"{len(jobs) + len(timing)} runs at {len(corners_ci)} corners; {failures} "
            "failed, read a level above 0.1% in a bench's window, or read the tuning step's "
            f"slope more than {SLOPE_SETTLE_MHZ_PER_V} MHz/V from its settled value."]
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
