#!/usr/bin/env python3
"""The datasheet's plots, doc/img/*.png, from the runs that runs/datasheet.py recorded.

One figure a curve, 640 by 420 pixels. A run that is missing or fails to reduce is left
out of its figure and named on stderr, and the script then exits 1.
"""

import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import curves  # noqa: E402
import datasheet  # noqa: E402

IMG = "doc/img"
SIZE, DPI = (6.4, 4.2), 100
CORNER_STYLE = {"tt": "-", "ss_cold": "--", "ss_hot": "-.", "ff_cold": ":"}
MISSES = []


def load(bench, corner, reducer, tag=""):
    job = datasheet.find(bench, corner, tag)
    try:
        return reducer(datasheet.folder(job))
    except curves.BenchError as error:
        MISSES.append(f"{job.name}: {error}")
        return None


def figure():
    fig, axes = plt.subplots(figsize=SIZE, dpi=DPI)
    axes.grid(True, alpha=0.3)
    return fig, axes


def save(fig, name, source):
    """Writes doc/img/NAME.png; `source` names the bench, corners and netlist in the footer."""
    fig.text(0.01, 0.01, f"runs/plots.py: {source}", fontsize=7, color="0.4")
    fig.tight_layout(rect=(0, 0.03, 1, 1))
    path = os.path.join(IMG, name + ".png")
    fig.savefig(path, dpi=DPI)
    plt.close(fig)
    print(path)


def tuning():
    families = {}
    for corner in datasheet.CORNERS:
        fig, axes = figure()
        rows = {}
        for code in range(8):
            found = load("tuning", corner, curves.tuning, f"{code:03b}")
            if found is not None:
                rows[code] = found[1]
                axes.plot(found[1][:, 0], found[1][:, 1] / 1e9, marker=".", label=f"{code:03b}")
        families[corner] = rows
        axes.axhspan(2.35, 2.65, color="0.9", zorder=0)
        axes.set_xlabel("Vtune (V)")
        axes.set_ylabel("Frequency (GHz)")
        axes.set_title(f"Tuning family, eight bands, {corner}")
        axes.legend(title="band", fontsize=7, ncol=2, loc="upper right")
        save(fig, f"tuning_{corner}", f"bench tuning, {corner}, extracted core; "
             "shaded: 2.35 to 2.65 GHz")
    return families


def kvco(families):
    fig, axes = figure()
    for corner in datasheet.CORNERS:
        if 0 in families.get(corner, {}):
            middle, slope = curves.kvco(families[corner][0])
            axes.plot(middle, slope / 1e6, CORNER_STYLE[corner], marker="o", label=corner)
    axes.set_xlabel("Vtune, midpoint of each 0.1 V step (V)")
    axes.set_ylabel("Kvco (MHz/V)")
    axes.set_title("Kvco in band 000")
    axes.legend(fontsize=8)
    save(fig, "kvco", "bench tuning, band 000, four corners, extracted core")


def headroom():
    extracted = load("headroom", "ss_cold", curves.headroom)
    schematic = load("vdsat", "ss_cold", curves.vdsat)
    fig, axes = figure()
    if extracted is not None:
        axes.plot(extracted["time"] * 1e12, extracted["vds"] * 1e3, "-",
                  label="tail Vds, extracted core (headroom)")
    if schematic is not None:
        axes.plot(schematic["time"] * 1e12, schematic["vds"] * 1e3, "--",
                  label="tail Vds, schematic (vdsat)")
        axes.plot(schematic["time"] * 1e12, schematic["vdsat"] * 1e3, ":", color="k",
                  label="mirror Vdsat, schematic (vdsat)")
    if extracted is not None:
        twin = axes.twinx()
        twin.plot(extracted["time"] * 1e12, extracted["vtank"], color="0.75", lw=0.8)
        twin.set_ylabel("Tank, differential (V)", color="0.5")
    axes.set_xlabel("Time from a rising tank crossing (ps)")
    axes.set_ylabel("Voltage (mV)")
    axes.set_title("Tail mirror headroom over two cycles, ss_cold")
    axes.set_ylim(0, 400)
    axes.legend(fontsize=7, loc="upper center", ncol=2, framealpha=0.95)
    save(fig, "headroom", "benches headroom (extracted core) and vdsat (schematic), ss_cold, "
         "band 000, Vtune 0.6 V; grey: tank")


def startup():
    fig, axes = figure()
    for corner in ("ss_cold", "ss_hot"):
        found = load("startup", corner, curves.envelope)
        if found is None:
            continue
        for code, (when, peak) in sorted(found[0].items()):
            axes.plot(when * 1e9, peak, CORNER_STYLE[corner], label=f"{corner}, band {code}")
    axes.set_yscale("log")
    axes.set_ylim(1e-4, 3)
    axes.set_xlim(0, 30)
    axes.set_xlabel("Time from enable (ns)")
    axes.set_ylabel("Half-cycle peak, differential (V)")
    axes.set_title("Start-up envelope from enable, 1 mV kick")
    axes.legend(fontsize=8, loc="lower right")
    save(fig, "startup", "bench startup, ss_cold and ss_hot, nominal sample, Vtune 0.6 V, "
         "extracted core")


def cv():
    fig, panels = plt.subplots(1, 2, figsize=SIZE, dpi=DPI, sharey=True)
    titles = ("Section 0: wells on vtune, gates on vgb", "Section 1: wells on vdd, gates on vgh")
    for corner in datasheet.CORNERS:
        found = load("cv", corner, curves.cv)
        if found is None:
            continue
        for section, axes in zip(found["sections"], panels):
            axes.plot(found["vtune"], section["bands"]["000"]["large"] * 1e15, CORNER_STYLE[corner],
                      marker="o", ms=3, label=f"{corner}, running")
            if corner == "tt":
                axes.plot(found["vtune"], section["small"] * 1e15, ":", color="k",
                          label="tt, small signal at the bias")
    for axes, title in zip(panels, titles):
        axes.set_title(title, fontsize=9)
        axes.set_xlabel("Vtune (V)")
        axes.legend(fontsize=7, loc="lower right")
    panels[0].set_ylabel("Differential capacitance (fF)")
    save(fig, "cv", "bench cv, the sections' schematics at 2.5 GHz; the running swing of band 000 "
         "from the chain (extracted core)")


def ibias():
    fig, axes = figure()
    twin = axes.twinx()
    for corner in ("tt", "ss_hot"):
        rows = load("ibias", corner, curves.ibias)
        if rows is None:
            continue
        axes.plot(rows[:, 0] * 1e6, rows[:, 2] * 1e3, CORNER_STYLE[corner], marker="o", color="C0",
                  label=f"amplitude, {corner}")
        twin.plot(rows[:, 0] * 1e6, rows[:, 3] * 1e3, CORNER_STYLE[corner], marker="s", color="C3",
                  label=f"vdd current, {corner}")
    axes.set_xlabel("ibias (uA)")
    axes.set_ylabel("Tank amplitude, peak differential (mV)", color="C0")
    twin.set_ylabel("vdd current (mA)", color="C3")
    axes.set_title("Amplitude and supply current against ibias, band 100, Vtune 0.6 V")
    lines = axes.get_legend_handles_labels()
    more = twin.get_legend_handles_labels()
    axes.legend(lines[0] + more[0], lines[1] + more[1], fontsize=7, loc="lower right")
    save(fig, "ibias", "bench ibias, tt and ss_hot, extracted core")


def settling():
    fig, panels = plt.subplots(1, 3, figsize=SIZE, dpi=DPI, sharey=True)
    titles = {"enable": "from enable, band 100", "bands_100_111": "band 100 to 111",
              "bands_111_000": "band 111 to 000"}
    for corner in datasheet.CORNERS:
        found = load("settling", corner, curves.settling)
        if found is None:
            continue
        for axes, case in zip(panels, curves.SETTLE_CASES):
            _, final, starts, frequency = found[case]
            axes.plot(starts * 1e9, (frequency - final) / final * 100, CORNER_STYLE[corner],
                      lw=1, label=corner)
    for axes, case in zip(panels, curves.SETTLE_CASES):
        axes.axhspan(-0.1, 0.1, color="0.85", zorder=0)
        axes.set_ylim(-0.5, 0.5)
        axes.set_xlim(0, 120)
        axes.set_title(titles[case], fontsize=9)
        axes.set_xlabel("Window start from event (ns)", fontsize=8)
        axes.grid(True, alpha=0.3)
    panels[0].set_ylabel("Frequency from final value (%)")
    panels[0].legend(fontsize=7)
    save(fig, "settling", "bench settling, four corners, extracted core; 10-period windows; "
         "shaded: 0.1%; 200 ns run, first 120 ns shown")


def main(argv):
    if len(argv) != 1:
        print(__doc__.strip(), file=sys.stderr)
        return 2
    os.makedirs(IMG, exist_ok=True)
    kvco(tuning())
    headroom()
    startup()
    cv()
    ibias()
    settling()
    for miss in MISSES:
        print(f"plots: left out {miss}", file=sys.stderr)
    return 1 if MISSES else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
