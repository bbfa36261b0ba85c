#!/usr/bin/env python3
"""Electromigration of the drawn core: every wire and via array that carries tail or tank current.

Each wire's width, or each via array's cut count, is measured on the GDS that
layout/vco_core.tcl writes, at a probe point inside it; its current comes from the em bench,
which runs the chain with a 0 V source in every device terminal of the extracted core on its
tail, supply and tank nets, and in the core's tank and supply ports. Both are held against the process specification's limits
(section "Maximum Current Densities", 11 years at 105 C).

    em.py probe MERGED VCO OUT            the extracted core and the top level with ammeters
    em.py table GDS PROBED RUN... [--datasheet FILE]   the table, from one or more runs

The specification states one figure a layer, from electromigration tests: it bounds the
average (DC) current. It states no RMS or peak figure, so the table holds the RMS current to the
same figure as well, a bound on self-heating that errs strict; a wire meets its limit when both
its DC and its RMS current do. Peaks are printed beside them.

A wire drawn on two or three metals over the same outline, joined by via bands along its
length, shares its current among them by sheet conductance (width over sheet resistance, the
specification's typical values); a via band carries the whole current of its wire, spread
over all its cuts. Anything that cannot be read (a probe on no shape, a missing current, a
garbled table) stops the script: it never prints a table from a guess.
"""

import argparse
import dataclasses
import datetime
import math
import os
import re
import sys
import textwrap
import tomllib

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "benches"))
from measure import crossings  # noqa: E402

# process specification, section "Maximum Current Densities": narrow lines have a current,
# wider ones a density. layer: (widest narrow line um, its current mA, mA/um above)
METAL_LIMITS = {
    "Metal1": (0.36, 0.36, 1.0),
    "Metal2": (0.3, 0.6, 2.0),
    "Metal3": (0.3, 0.6, 2.0),
    "Metal4": (0.3, 0.6, 2.0),
    "Metal5": (0.3, 0.6, 2.0),
    "TopMetal1": (0.0, 0.0, 15.0),
    "TopMetal2": (0.0, 0.0, 16.0),
}
# mA a cut
VIA_LIMITS = {"Via1": 0.4, "Via2": 0.4, "Via3": 0.4, "Via4": 0.4, "TopVia1": 1.4, "TopVia2": 10.0}
# sheet resistance, mohm/sq, typical: section "Resistances, Line Width Deltas, Temperature
# Coefficients"
SHEET_MOHM = {"Metal1": 110.0, "Metal2": 88.0, "Metal3": 88.0, "Metal4": 88.0, "Metal5": 88.0,
              "TopMetal1": 18.0, "TopMetal2": 11.0}

GDS_LAYERS = {"Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0),
              "Metal3": (30, 0), "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0),
              "Metal5": (67, 0), "TopVia1": (125, 0), "TopMetal1": (126, 0),
              "TopVia2": (133, 0), "TopMetal2": (134, 0)}
# cuts of one array lie closer than twice this (um): half the widest spacing that Magic
# draws in an array, with room; the next array lies further
VIA_CLUSTER_UM = {"Via1": 0.15, "Via2": 0.15, "Via3": 0.15, "Via4": 0.15, "TopVia1": 0.25,
                  "TopVia2": 0.6}

MIN_PERIODS = 20        # whole tank periods in a run's window
WINDOW_START_NS = 17.0  # the window starts here: amplitude and tail settled (`bands` reads from 25)


class EmError(Exception):
    """An input on which the table cannot be made."""


# limits

def metal_limit(layer, width):
    """Largest DC current (mA) of a wire of this width (um) on this layer."""
    if layer not in METAL_LIMITS:
        raise EmError(f"no current limit for layer {layer}")
    if not width > 0:
        raise EmError(f"{layer}: width {width} um")
    narrow, current, density = METAL_LIMITS[layer]
    return current if width <= narrow else density * width


def via_limit(layer, cuts):
    if layer not in VIA_LIMITS:
        raise EmError(f"no current limit for layer {layer}")
    if not isinstance(cuts, int) or cuts < 1:
        raise EmError(f"{layer}: {cuts} cuts")
    return VIA_LIMITS[layer] * cuts


def limit(layer, size):
    return via_limit(layer, size) if layer in VIA_LIMITS else metal_limit(layer, size)


def conductance_share(layer, widths):
    """Share of a wire's current that one of its parallel metals carries.

    widths: {metal: width um} of every metal drawn over the wire's outline."""
    if layer not in widths:
        raise EmError(f"{layer} is not among the parallel metals {sorted(widths)}")
    conductance = {metal: width / SHEET_MOHM[metal] for metal, width in widths.items()}
    return conductance[layer] / sum(conductance.values())


# waveforms

@dataclasses.dataclass
class Stats:
    dc: float    # mA, mean over whole periods
    rms: float   # mA
    peak: float  # mA, largest magnitude

    def scaled(self, factor):
        return Stats(self.dc * factor, self.rms * factor, self.peak * factor)


def period_window(time, vtank, start=WINDOW_START_NS * 1e-9):
    """First and last rising zero crossing of the tank voltage after start: whole periods."""
    keep = time >= start
    edges = crossings(time[keep], vtank[keep])
    if len(edges) < MIN_PERIODS + 1:
        raise EmError(f"{len(edges)} rising tank crossings after {start * 1e9:.0f} ns, "
                      f"need {MIN_PERIODS + 1}: the tank did not run")
    return edges[0], edges[-1]


def stats(time, current, window):
    """DC, RMS and peak (mA) of a current (A) over the window, trapezoidal in time."""
    first, last = window
    grid = np.concatenate(([first], time[(time > first) & (time < last)], [last]))
    values = np.interp(grid, time, current)
    span = last - first
    mean = np.trapezoid(values, grid) / span
    rms = math.sqrt(np.trapezoid(values * values, grid) / span)
    return Stats(mean * 1e3, rms * 1e3, float(np.max(np.abs(values))) * 1e3)


def worst(*many):
    """Per figure the largest magnitude over several readings of one current."""
    return Stats(max((s.dc for s in many), key=abs), max(s.rms for s in many),
                 max(s.peak for s in many))


# layout

GDS_HEADER = b"\x00\x06\x00\x02"


def load_gds(path, name):
    """The layout and its top cell; klayout is imported here, so the rest runs without it."""
    import klayout.db as db
    if not os.path.isfile(path):
        raise EmError(f"{path}: missing")
    with open(path, "rb") as handle:
        if handle.read(4) != GDS_HEADER:
            raise EmError(f"{path}: not a GDS file")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise EmError(f"{path}: unreadable: {error}") from None
    top = layout.cell(name)
    if top is None:
        raise EmError(f"{path}: no cell {name}")
    return layout, top


class Geometry:
    """Widths and cut counts at probe points, given in a leaf's coordinates or the top's."""

    def __init__(self, layout, top):
        import klayout.db as db
        self.db, self.layout, self.top = db, layout, top
        self.regions = {}

    def region(self, layer):
        if layer not in self.regions:
            index = self.layout.find_layer(*GDS_LAYERS[layer])
            shapes = (self.db.Region() if index is None
                      else self.db.Region(self.top.begin_shapes_rec(index)))
            self.regions[layer] = shapes.merged()
        return self.regions[layer]

    def placements(self, cell):
        """Every transformation from the cell's coordinates (um) to the top's."""
        if cell == self.top.name:
            return [self.db.DCplxTrans()]
        found = []
        iterator = self.top.begin_instances_rec()
        while not iterator.at_end():
            if iterator.inst_cell().name == cell:
                trans = iterator.dtrans() * iterator.inst_dtrans()
                found.append(trans)
            iterator.next()
        if not found:
            raise EmError(f"no instance of {cell} in {self.top.name}")
        return found

    def points(self, cell, at):
        return [(trans * self.db.DPoint(*at)).to_itype(self.layout.dbu)
                for trans in self.placements(cell)]

    def shape_at(self, layer, point):
        probe = self.db.Region(self.db.Box(point, point).enlarged(1, 1))
        hit = self.region(layer).interacting(probe)
        if hit.is_empty():
            x, y = point.x * self.layout.dbu, point.y * self.layout.dbu
            raise EmError(f"no {layer} at ({x:.3f}, {y:.3f}) um of {self.top.name}")
        return hit

    def width(self, layer, cell, at, across):
        """Least width (um) over every placement: the extent of the shape under the probe
        along a line through it, in x or in y."""
        widths = []
        reach = round(1000.0 / self.layout.dbu)
        for point in self.points(cell, at):
            shape = self.shape_at(layer, point)
            if across == "x":
                line = self.db.Box(point.x - reach, point.y, point.x + reach, point.y + 1)
            elif across == "y":
                line = self.db.Box(point.x, point.y - reach, point.x + 1, point.y + reach)
            else:
                raise EmError(f"across {across}: x or y")
            pieces = shape & self.db.Region(line)
            probe = self.db.Region(self.db.Box(point, point).enlarged(1, 1))
            piece = pieces.interacting(probe)
            box = piece.bbox()
            widths.append((box.width() if across == "x" else box.height()) * self.layout.dbu)
        return round(min(widths), 3)

    def cuts(self, layer, cell, at):
        """Least cut count over every placement of the via array under the probe."""
        if layer not in VIA_CLUSTER_UM:
            raise EmError(f"{layer} is not a via layer")
        cuts = self.region(layer)
        grow = round(VIA_CLUSTER_UM[layer] / self.layout.dbu)
        clusters = cuts.sized(grow)
        counts = []
        for point in self.points(cell, at):
            probe = self.db.Region(self.db.Box(point, point).enlarged(1, 1))
            cluster = clusters.interacting(probe)
            if cluster.is_empty():
                x, y = point.x * self.layout.dbu, point.y * self.layout.dbu
                raise EmError(f"no {layer} array at ({x:.3f}, {y:.3f}) um of {self.top.name}")
            counts.append(cuts.interacting(cluster).count())
        return min(counts)


# ammeters

DEVICE = re.compile(r"^(X\S+)\s+(.*?)\s+(sg13_lv_nmos|sg13_lv_pmos|cap_cmim)((?:\s+\S+=\S+)*)\s*$",
                    re.IGNORECASE)
TERMINALS = {"sg13_lv_nmos": "dgsb", "sg13_lv_pmos": "dgsb", "cap_cmim": "tb"}
# the core's ports that get an ammeter where the top level joins them
CORE_PORTS = ("vdd", "vss", "tankp", "tankn")
RECORD = "*em "


@dataclasses.dataclass
class Device:
    name: str
    model: str
    nets: dict      # terminal letter: net
    count: int      # parallel copies (m)


def core_devices(lines):
    """MOS and MIM instances of the one subcircuit of a reduced extracted netlist."""
    found, subckt = [], None
    for line in lines:
        if line.lower().startswith(".subckt"):
            subckt = line.split()[1]
            continue
        match = DEVICE.match(line)
        if not match or subckt is None:
            continue
        name, nets, model, rest = match.groups()
        model = model.lower()
        nets = nets.split()
        if len(nets) != len(TERMINALS[model]):
            raise EmError(f"{name}: {len(nets)} nets for {model}")
        values = dict(field.split("=", 1) for field in rest.split())
        try:
            count = int(values.get("m", "1"))
        except ValueError:
            raise EmError(f"{name}: m={values['m']}") from None
        found.append(Device(name, model, dict(zip(TERMINALS[model], nets)), count))
    if subckt is None:
        raise EmError("no subcircuit")
    if not found:
        raise EmError(f"no MOS or MIM in {subckt}")
    return subckt, found


def probe(merged_lines, top_lines, probe_nets):
    """The top level and the core again, with a 0 V source in every device terminal on one of
    probe_nets and in the core's ports CORE_PORTS; RECORD lines list each source."""
    subckt, devices = core_devices(merged_lines)
    by_name = {device.name: device for device in devices}
    out = [f"* {subckt} with ammeters, written by layout/em.py probe; do not edit"]
    records, saves = [], []
    for line in merged_lines:
        match = DEVICE.match(line)
        if line.lower().startswith(".subckt"):
            out.append(re.sub(rf"^(\.subckt\s+){subckt}\b", rf"\g<1>{subckt}_em", line,
                              flags=re.IGNORECASE))
            continue
        if line.lower().startswith(".ends"):
            out.append(f".ends {subckt}_em")
            continue
        if not match or match.group(1) not in by_name:
            out.append(line)
            continue
        device = by_name[match.group(1)]
        nets = []
        for terminal, net in device.nets.items():
            if net in probe_nets and terminal != "b":
                node = f"em_{device.name}_{terminal}"
                source = f"vem_{device.name}_{terminal}"
                out.append(f"{source} {net} {node} 0")
                others = " ".join(f"{t}={n}" for t, n in device.nets.items())
                records.append(f"{RECORD}{source.lower()} {device.model} m={device.count} "
                               f"terminal={terminal} {others}")
                saves.append(f"v.xdut.xcore.{source.lower()}#branch")
                nets.append(node)
            else:
                nets.append(net)
        out.append(f"{device.name} {' '.join(nets)} {match.group(3)}{match.group(4)}")
    if not records:
        raise EmError(f"no device terminal on {' '.join(sorted(probe_nets))}")
    top, found = [], False
    for line in top_lines:
        fields = line.split()
        if fields and fields[0].lower() == "xcore":
            if fields[-1] != subckt:
                raise EmError(f"xcore is a {fields[-1]}, not {subckt}")
            found = True
            for port in CORE_PORTS:
                if port not in fields[1:-1]:
                    raise EmError(f"xcore has no port {port}")
                top.append(f"vem_core_{port} {port} em_core_{port} 0")
                records.append(f"{RECORD}vem_core_{port} port terminal={port}")
                saves.append(f"v.xdut.vem_core_{port}#branch")
            nets = [f"em_core_{net}" if net in CORE_PORTS else net for net in fields[1:-1]]
            top.append(f"{fields[0]} {' '.join(nets)} {subckt}_em")
        else:
            top.append(line)
    if not found:
        raise EmError("no xcore in the top level")
    return out + [""] + top + ["", *records, "", ".save " + " ".join(saves)]


# runs

def read_raw(path):
    """Vectors of an ngspice ASCII raw file: {name: array}, names lower case without i( ) v( )
    or #branch."""
    if not os.path.isfile(path):
        raise EmError(f"{path}: missing")
    with open(path) as handle:
        text = handle.read()
    head, marker, body = text.partition("\nValues:\n")
    if not marker:
        raise EmError(f"{path}: no values (not an ASCII raw file)")
    fields = dict(line.split(":", 1) for line in head.splitlines() if ":" in line
                  and not line.startswith("\t"))
    try:
        variables = int(fields["No. Variables"])
        points = int(fields["No. Points"])
    except (KeyError, ValueError):
        raise EmError(f"{path}: no variable or point count") from None
    names = []
    listing = head.split("\nVariables:\n", 1)
    if len(listing) != 2:
        raise EmError(f"{path}: no variable list")
    for line in listing[1].splitlines():
        parts = line.split()
        if len(parts) >= 2 and parts[0].isdigit():
            name = parts[1].lower()
            name = re.sub(r"^[iv]\((.*)\)$", r"\1", name).removesuffix("#branch")
            names.append(name)
    if len(names) != variables or points < 3:
        raise EmError(f"{path}: {len(names)} names for {variables} variables, {points} points")
    try:
        values = np.array(body.split(), dtype=float)
    except ValueError:
        raise EmError(f"{path}: a value is not a number") from None
    if values.size != points * (variables + 1):
        raise EmError(f"{path}: {values.size} values, expected {points * (variables + 1)}")
    table = values.reshape(points, variables + 1)
    if not np.all(np.isfinite(table)):
        raise EmError(f"{path}: non-finite values")
    if np.any(np.diff(table[:, 1]) <= 0):
        raise EmError(f"{path}: time does not increase")
    return {name: table[:, index + 1] for index, name in enumerate(names)}


def read_records(lines):
    """The ammeters that probe() wrote: {source name: {key: value}}."""
    records = {}
    for line in lines:
        if line.startswith(RECORD):
            name, *fields = line[len(RECORD):].split() or [""]
            if not fields or not all("=" in field for field in fields[1:]):
                raise EmError(f"garbled ammeter record: {line.strip()}")
            records[name] = {"kind": fields[0], **dict(f.split("=", 1) for f in fields[1:])}
    if not records:
        raise EmError("no ammeter records: not a netlist from em.py probe")
    return records


# the currents that the wires carry, from the ammeters of one run

TANK_NETS = ("tankp", "tankn")
# nets of the core that the ammeters sit on: tail, supplies, tank, and one bank unit's plate
# (its switch's finger count)
PROBE_NETS = ("tail", "vdd", "vss", "tankp", "tankn", "xbank0_platep")
# the tail mirror's gate and the tail switches' gate, as the core's schematic names them
MIRROR_GATE, SWITCH_GATE = "nbias", "en"


class Run:
    """Currents (A) of one em bench point, by ammeter, over whole tank periods."""

    def __init__(self, label, vectors, records):
        self.label, self.records = label, records
        self.time = vectors.get("time")
        if self.time is None:
            raise EmError(f"{label}: no time vector")
        missing = [name for name in records if f"v.xdut.xcore.{name}" not in vectors
                   and f"v.xdut.{name}" not in vectors]
        if missing:
            raise EmError(f"{label}: no current of {' '.join(sorted(missing)[:4])}"
                          f"{' ...' if len(missing) > 4 else ''}")
        tank = [vectors.get(f"xdut.{net}") for net in TANK_NETS]
        if any(v is None for v in tank):
            raise EmError(f"{label}: no tank voltage")
        self.window = period_window(self.time, tank[0] - tank[1])
        self.vectors = vectors

    def wave(self, name):
        for key in (f"v.xdut.xcore.{name}", f"v.xdut.{name}"):
            if key in self.vectors:
                return self.vectors[key]
        raise EmError(f"{self.label}: no current of {name}")

    def select(self, kind, net, **nets):
        """Ammeters on terminals on `net` of `kind` devices whose other terminals match
        nets (terminal letter or "channel", the MOS's other end of the channel: a net, a
        tuple of nets, or a prefix ending in '*')."""
        found = []
        for name, record in self.records.items():
            if record["kind"] != kind or record.get(record.get("terminal")) != net:
                continue
            terminal = record["terminal"]
            ok = True
            for key, want in nets.items():
                if key == "channel":
                    key = {"d": "s", "s": "d"}.get(terminal)
                have = record.get(key)
                wants = want if isinstance(want, tuple) else (want,)
                if not any(have == w or (w.endswith("*") and have and have.startswith(w[:-1]))
                           for w in wants):
                    ok = False
            if ok:
                found.append(name)
        return found

    def total(self, names, what):
        if not names:
            raise EmError(f"{self.label}: no ammeter for {what}")
        return sum(self.wave(name) for name in names)

    def fingers(self, names):
        return sum(int(self.records[name]["m"]) for name in names)

    def stats(self, wave):
        return stats(self.time, wave, self.window)

    def pair(self, kind, supply):
        """Each side's pair device: its drain current and its finger count."""
        sides = []
        for net in TANK_NETS:
            names = self.select(kind, net, channel=supply)
            sides.append((self.total(names, f"{kind} on {net}"), self.fingers(names)))
        return sides

    def mims(self, net, prefix):
        return [self.wave(name) for name in self.select("cap_cmim", net, b=prefix)]

    def currents(self):
        """Stats (mA) of every current the wire list names."""
        out = {}
        n_sides, p_sides = self.pair("sg13_lv_nmos", "tail"), self.pair("sg13_lv_pmos", "vdd")
        out["nmos"] = worst(*(self.stats(w) for w, _ in n_sides))
        out["pmos"] = worst(*(self.stats(w) for w, _ in p_sides))
        out["nmos_column"] = worst(*(self.stats(w * 2 / m) for w, m in n_sides))
        out["pmos_column"] = worst(*(self.stats(w * 2 / m) for w, m in p_sides))
        # a source column feeds two fingers too; its current holds the gate-source charge
        for role, kind, supply in (("nmos_source_column", "sg13_lv_nmos", "tail"),
                                   ("pmos_source_column", "sg13_lv_pmos", "vdd")):
            columns = []
            for net in TANK_NETS:
                names = self.select(kind, supply, channel=net)
                columns.append(self.stats(self.total(names, f"{kind} sources by {net}")
                                          * 2 / self.fingers(names)))
            out[role] = worst(*columns)
        coupling = [self.total(self.select("cap_cmim", net, b="xpairn_*"), f"coupling on {net}")
                    for net in TANK_NETS]
        out["coupling"] = worst(*(self.stats(w) for w in coupling))
        # the NMOS row's stripe: drains and coupling plate of one side
        out["nmos_row"] = worst(*(self.stats(w + c) for (w, _), c in zip(n_sides, coupling)))
        # the bank's plates carry Magic's names but unit 0's: every other MIM on the tank
        sections = [[w for net in TANK_NETS for w in self.mims(net, f"xvar{index}_*")]
                    for index in (0, 1)]
        others = set(self.select("cap_cmim", "tankp") + self.select("cap_cmim", "tankn"))
        others -= set(self.select("cap_cmim", "tankp", b=("xvar*", "xpairn_*")))
        others -= set(self.select("cap_cmim", "tankn", b=("xvar*", "xpairn_*")))
        banks = [self.wave(name) for name in sorted(others)]
        if len(banks) < 2 or min(len(section) for section in sections) < 2:
            raise EmError(f"{self.label}: {len(banks)} bank and {len(sections[0])} and "
                          f"{len(sections[1])} varactor MIMs")
        out["bank"] = worst(*(self.stats(w) for w in banks))
        for index, section in enumerate(sections):
            out[f"varactor{index}"] = worst(*(self.stats(w) for w in section))
        switch = self.select("sg13_lv_nmos", "xbank0_platep", channel="xbank0_platen")
        out["bank_column"] = out["bank"].scaled(2 / self.fingers(switch)) if switch else None
        if out["bank_column"] is None:
            raise EmError(f"{self.label}: no bank switch on xbank0_platep")
        mirror = self.select("sg13_lv_nmos", "tail", g=MIRROR_GATE)
        tail = self.total(mirror, "the tail mirror")
        out["tail"] = self.stats(tail)
        out["mirror_column"] = self.stats(tail * 2 / self.fingers(mirror))
        switches = self.select("sg13_lv_nmos", "vss", g=SWITCH_GATE)
        vss = self.total(switches, "the tail switches")
        out["tail_switch"] = self.stats(vss)
        out["switch_column"] = self.stats(vss * 2 / self.fingers(switches))
        out["pmos_supply"] = self.stats(self.total(
            self.select("sg13_lv_pmos", "vdd", g=TANK_NETS), "the PMOS pair's sources"))
        for port in ("vdd", "vss"):
            out[f"core_{port}"] = self.stats(self.wave(f"vem_core_{port}"))
        out["tank"] = worst(*(self.stats(self.wave(f"vem_core_{net}")) for net in TANK_NETS))
        return out


# the wires: what each is, its layer, a probe point inside it (in the named cell's um; a leaf's
# point is read at every placement of the leaf, and the least width or count kept), the
# direction its width is measured in, the current it carries and the share of that current.
# A share below 1 is one of several equal paths that the drawing gives a current.

@dataclasses.dataclass
class Wire:
    name: str
    layer: str
    cell: str
    at: tuple
    current: str
    across: str = ""         # metals: "x" or "y"; vias: ""
    share: float = 1.0
    parallel: tuple = ()     # metals over the same outline, via-joined along it


# ABBA BAAB: half of a pair device's fingers lie across the centre line from its stripe, and
# reach it over the crossover
CROSSOVER = 0.5
# four pieces a pair device, each gate bar fed from both ends by equal lanes: an eighth
GATE_LANE = 0.125
# five stacks join a varactor section's MIM to its gate strap
VARACTOR_STACK = 0.2

TAIL_TRACK = ("Metal1", "Metal2", "Metal3")
RAIL = ("Metal1", "Metal2")

WIRES = [
    # tail: mirror, its track and link, the NMOS pair's source track
    Wire("vss rail of the tail mirror", "Metal1", "tail_mirror", (-57.7, 1.0), "tail_switch",
         "y", parallel=RAIL),
    Wire("vss rail of the tail mirror", "Metal2", "tail_mirror", (-57.7, 1.0), "tail_switch",
         "y", parallel=RAIL),
    Wire("vss rail of the tail mirror, via band", "Via1", "tail_mirror", (0.0, 1.5),
         "tail_switch"),
    Wire("vss link, rail to strap", "Metal2", "tail_mirror", (-62.0, 1.0), "tail_switch", "y"),
    Wire("vss strap", "Metal2", "tail_mirror", (-68.0, -5.0), "core_vss", "x"),
    Wire("tail switch source column, two fingers", "Metal1", "tail_mirror", (2.04, 2.3),
         "switch_column", "x"),
    Wire("tail switch drain lane, two fingers", "Metal2", "tail_mirror", (1.53, 8.0),
         "switch_column", "x"),
    Wire("tail switch drain lane via", "Via2", "tail_mirror", (1.53, 8.65), "switch_column"),
    Wire("mirror source track", "Metal3", "tail_mirror", (0.0, 9.4), "tail", "y"),
    Wire("mirror source lane via", "Via2", "tail_mirror", (8.16, 8.65), "mirror_column"),
    Wire("mirror drain lane, two fingers", "Metal2", "tail_mirror", (9.04, 10.7),
         "mirror_column", "x"),
    Wire("mirror drain lane via", "Via2", "tail_mirror", (9.04, 11.25), "mirror_column"),
    Wire("mirror tail track at its pin", "Metal3", "tail_mirror", (-57.5, 12.5), "tail", "y"),
    Wire("tail link between the rows", "Metal3", "tail_mirror", (-64.5, 18.85), "tail", "x"),
    Wire("NMOS pair tail track at its pin", "Metal3", "cross_pair_n", (-58.5, 3.3), "tail", "y"),
    Wire("NMOS pair tail track", "Metal1", "cross_pair_n", (0.0, 3.3), "tail", "y",
         parallel=TAIL_TRACK),
    Wire("NMOS pair tail track", "Metal2", "cross_pair_n", (0.0, 3.3), "tail", "y",
         parallel=TAIL_TRACK),
    Wire("NMOS pair tail track", "Metal3", "cross_pair_n", (0.0, 3.3), "tail", "y",
         parallel=TAIL_TRACK),
    Wire("NMOS pair tail track, via band", "Via1", "cross_pair_n", (0.0, 3.3), "tail"),
    Wire("NMOS pair tail track, via band", "Via2", "cross_pair_n", (0.0, 3.3), "tail"),
    Wire("NMOS source column, two fingers", "Metal1", "cross_pair_n", (5.1, 5.0),
         "nmos_source_column", "x"),
    # NMOS pair drains and coupling
    Wire("NMOS drain lane, two fingers", "Metal2", "cross_pair_n", (4.59, 8.0), "nmos_column",
         "x"),
    Wire("NMOS drain lane via", "Via2", "cross_pair_n", (4.59, 9.05), "nmos_column"),
    Wire("NMOS tank track", "Metal3", "cross_pair_n", (-30.0, 10.3), "nmos", "y"),
    Wire("NMOS tank crossover", "Metal3", "cross_pair_n", (0.0, 12.3), "nmos", "x",
         share=CROSSOVER),
    Wire("NMOS tank crossover", "Via3", "cross_pair_n", (-2.2, 10.3), "nmos", share=CROSSOVER),
    Wire("NMOS tank crossover bridge", "Metal4", "cross_pair_n", (0.0, 12.3), "nmos", "y",
         share=CROSSOVER),
    Wire("NMOS track to stripe", "Via3", "cross_pair_n", (-7.5, 10.5), "nmos"),
    Wire("NMOS track to stripe", "Via4", "cross_pair_n", (-7.5, 10.5), "nmos"),
    Wire("NMOS track to stripe", "TopVia1", "cross_pair_n", (-7.5, 10.5), "nmos"),
    Wire("coupling MIM to gate track", "Via4", "cross_pair_n", (25.0, 17.5), "coupling"),
    Wire("coupling MIM to gate track", "Via3", "cross_pair_n", (25.0, 17.5), "coupling"),
    Wire("NMOS gate track", "Metal3", "cross_pair_n", (30.0, 17.0), "coupling", "y"),
    Wire("NMOS gate crossover", "Metal3", "cross_pair_n", (0.0, 18.15), "coupling", "x",
         share=CROSSOVER),
    Wire("NMOS gate crossover", "Via3", "cross_pair_n", (-2.2, 17.0), "coupling",
         share=CROSSOVER),
    Wire("NMOS gate crossover bridge", "Metal4", "cross_pair_n", (0.0, 18.15), "coupling", "y",
         share=CROSSOVER),
    Wire("NMOS gate lane", "Metal2", "cross_pair_n", (3.42, 14.0), "coupling", "x",
         share=GATE_LANE),
    Wire("NMOS gate lane via to track", "Via2", "cross_pair_n", (3.42, 18.65), "coupling",
         share=GATE_LANE),
    Wire("NMOS gate lane via to gate bar", "Via1", "cross_pair_n", (3.42, 8.05), "coupling",
         share=GATE_LANE),
    Wire("NMOS row tank stripe", "TopMetal1", "cross_pair_n", (-7.5, 1.0), "nmos_row", "x"),
    Wire("NMOS row stripe to bus", "TopVia2", "cross_pair_n", (-7.5, 13.7), "nmos_row"),
    # PMOS pair
    Wire("vdd strap", "Metal2", "cross_pair_p", (68.0, 17.55), "core_vdd", "x"),
    Wire("vdd link, strap to rail", "Metal2", "cross_pair_p", (63.0, 13.3), "pmos_supply", "y"),
    Wire("vdd rail of the PMOS pair", "Metal1", "cross_pair_p", (59.5, 13.3), "pmos_supply",
         "y", parallel=RAIL),
    Wire("vdd rail of the PMOS pair", "Metal2", "cross_pair_p", (59.5, 13.3), "pmos_supply",
         "y", parallel=RAIL),
    Wire("vdd rail of the PMOS pair, via band", "Via1", "cross_pair_p", (0.0, 13.8),
         "pmos_supply"),
    Wire("PMOS source column, two fingers", "Metal1", "cross_pair_p", (5.1, 12.0),
         "pmos_source_column", "x"),
    Wire("PMOS drain lane, two fingers", "Metal2", "cross_pair_p", (4.59, 9.0), "pmos_column",
         "x"),
    Wire("PMOS drain lane via", "Via2", "cross_pair_p", (4.59, 8.35), "pmos_column"),
    Wire("PMOS tank track", "Metal3", "cross_pair_p", (-30.0, 7.1), "pmos", "y"),
    Wire("PMOS tank crossover", "Metal3", "cross_pair_p", (0.0, 5.1), "pmos", "x",
         share=CROSSOVER),
    Wire("PMOS tank crossover", "Via3", "cross_pair_p", (-2.2, 7.1), "pmos", share=CROSSOVER),
    Wire("PMOS tank crossover bridge", "Metal4", "cross_pair_p", (0.0, 5.1), "pmos", "y",
         share=CROSSOVER),
    Wire("PMOS track to stripe", "Via3", "cross_pair_p", (-7.5, 6.9), "pmos"),
    Wire("PMOS track to stripe", "Via4", "cross_pair_p", (-7.5, 6.9), "pmos"),
    Wire("PMOS track to stripe", "TopVia1", "cross_pair_p", (-7.5, 6.9), "pmos"),
    Wire("PMOS row tank stripe", "TopMetal1", "cross_pair_p", (-7.5, 3.0), "pmos", "x"),
    Wire("PMOS row stripe to bus", "TopVia2", "cross_pair_p", (-7.5, 7.15), "pmos"),
    # tank: varactor sections, bank units, the bus
    Wire("varactor section 0 row tank stripe", "TopMetal1", "varactor_pair", (-7.5, 0.4),
         "varactor0", "x"),
    Wire("varactor section 0 row stripe to bus", "TopVia2", "varactor_pair", (-7.5, 10.2),
         "varactor0"),
    Wire("varactor section 0 MIM to gate strap, one stack", "Via4", "varactor_pair",
         (-13.85, 8.72), "varactor0", share=VARACTOR_STACK),
    Wire("varactor section 0 MIM to gate strap, one stack", "Via3", "varactor_pair",
         (-13.85, 8.72), "varactor0", share=VARACTOR_STACK),
    Wire("varactor section 0 MIM to gate strap, one stack", "Via2", "varactor_pair",
         (-13.85, 8.72), "varactor0", share=VARACTOR_STACK),
    Wire("varactor section 0 MIM to gate strap, one stack", "Via1", "varactor_pair",
         (-13.85, 8.72), "varactor0", share=VARACTOR_STACK),
    Wire("varactor section 1 row tank stripe", "TopMetal1", "varactor_pair_vdd", (-7.5, 0.4),
         "varactor1", "x"),
    Wire("varactor section 1 row stripe to bus", "TopVia2", "varactor_pair_vdd", (-7.5, 10.2),
         "varactor1"),
    Wire("varactor section 1 MIM to gate strap, one stack", "Via4", "varactor_pair_vdd",
         (-13.85, 8.72), "varactor1", share=VARACTOR_STACK),
    Wire("varactor section 1 MIM to gate strap, one stack", "Via3", "varactor_pair_vdd",
         (-13.85, 8.72), "varactor1", share=VARACTOR_STACK),
    Wire("varactor section 1 MIM to gate strap, one stack", "Via2", "varactor_pair_vdd",
         (-13.85, 8.72), "varactor1", share=VARACTOR_STACK),
    Wire("varactor section 1 MIM to gate strap, one stack", "Via1", "varactor_pair_vdd",
         (-13.85, 8.72), "varactor1", share=VARACTOR_STACK),
    Wire("bank row tank stripe", "TopMetal1", "bank_unit", (-7.5, 0.5), "bank", "x"),
    Wire("bank row stripe to bus", "TopVia2", "bank_unit", (-7.5, 6.85), "bank"),
    Wire("bank MIM to plate spine, one stack", "Via4", "bank_unit", (-2.2, 3.7), "bank"),
    Wire("bank MIM to plate spine, one stack", "Via3", "bank_unit", (-2.2, 3.7), "bank"),
    Wire("bank MIM to plate spine, one stack", "Via2", "bank_unit", (-2.2, 3.7), "bank"),
    Wire("bank plate spine", "Metal2", "bank_unit", (-2.2, 6.85), "bank", "x"),
    Wire("bank plate comb stripe, two fingers", "Metal2", "bank_unit", (-1.2, 5.69),
         "bank_column", "y"),
    Wire("bank plate comb stripe via", "Via1", "bank_unit", (-0.45, 5.69), "bank_column"),
    Wire("tank bus at the coil terminal", "TopMetal2", "cross_pair_p", (-7.5, 17.5), "tank",
         "x"),
]


# the table

@dataclasses.dataclass
class Row:
    wire: Wire
    size: object      # width um, or cut count
    share: float
    current: Stats    # mA, the wire's own (share applied)
    where: str        # the run that gave the larger of DC and RMS
    limit: float      # mA

    @property
    def used(self):
        return max(abs(self.current.dc), self.current.rms) / self.limit


def measure(geometry, wire):
    """Width (um) or cut count of a wire, and the share of its current that it carries."""
    if wire.layer in VIA_LIMITS:
        if wire.across or wire.parallel:
            raise EmError(f"{wire.name}: a via array has no width direction")
        return geometry.cuts(wire.layer, wire.cell, wire.at), wire.share
    if wire.layer not in METAL_LIMITS:
        raise EmError(f"{wire.name}: unknown layer {wire.layer}")
    size = geometry.width(wire.layer, wire.cell, wire.at, wire.across)
    share = wire.share
    if wire.parallel:
        widths = {metal: geometry.width(metal, wire.cell, wire.at, wire.across)
                  for metal in wire.parallel}
        share *= conductance_share(wire.layer, widths)
    return size, share


def rows(geometry, runs, wires=WIRES):
    """One row a wire; runs: {label: currents()} of every run."""
    if not runs:
        raise EmError("no run")
    out = []
    for wire in wires:
        size, share = measure(geometry, wire)
        readings = []
        for label, currents in runs.items():
            if wire.current not in currents:
                raise EmError(f"{wire.name}: no current {wire.current} in run {label}")
            readings.append((label, currents[wire.current].scaled(share)))
        current = worst(*(reading for _, reading in readings))
        where = max(readings, key=lambda item: max(abs(item[1].dc), item[1].rms))[0]
        out.append(Row(wire, size, share, current, where, limit(wire.layer, size)))
    return out


def size_text(row):
    if row.wire.layer in VIA_LIMITS:
        return f"{row.size} cut{'s' if row.size != 1 else ''}"
    return f"{row.size:.2f} um"


def table(rows_, runs_text):
    lines = ["| Wire | Layer | Width or cuts | Share | DC mA | RMS mA | Peak mA | Limit mA | Used | Run |",
             "|---|---|---|---|---|---|---|---|---|---|"]
    for row in rows_:
        c = row.current
        share = "1" if row.share == 1 else f"{row.share:.3g}"
        lines.append(f"| {row.wire.name} | {row.wire.layer} | {size_text(row)} | {share} | "
                     f"{abs(c.dc):.3f} | {c.rms:.3f} | {c.peak:.3f} | {row.limit:.2f} | "
                     f"{100 * row.used:.0f}% | {row.where} |")
    least = max(rows_, key=lambda row: row.used)
    dc_least = max(rows_, key=lambda row: abs(row.current.dc) / row.limit)
    misses = [row for row in rows_ if row.used > 1]
    lines += ["", *textwrap.wrap(runs_text, WIDTH), "", *textwrap.wrap(
              (f"{len(misses)} of {len(rows_)} wires miss their limit: "
               + "; ".join(f"{row.wire.name} ({row.wire.layer}, {100 * row.used:.0f}%)"
                           for row in misses) + "."
               if misses else
               f"Every wire meets its limit. The least margin is the {least.wire.name} "
               f"({least.wire.layer}, {size_text(least)}), at {100 * least.used:.0f}% of its "
               f"limit; on DC alone the least is the {dc_least.wire.name} "
               f"({dc_least.wire.layer}, {size_text(dc_least)}), at "
               f"{100 * abs(dc_least.current.dc) / dc_least.limit:.0f}%."), WIDTH)]
    return lines, misses


# the datasheet's section

HEADING = "## Electromigration"

WIDTH = 96  # the datasheet's line length

INTRO = [
    "Every wire and via array of the drawn core that carries tail or tank current, against the "
    "process specification's limits (section \"Maximum Current Densities\", 11 years at 105 C): "
    "1 mA/um on Metal1 (0.36 mA up to 0.36 um wide), 2 mA/um on Metal2 to Metal5 (0.6 mA up to "
    "0.3 um wide), 15 mA/um on TopMetal1 and 16 mA/um on TopMetal2; 0.4 mA a cut of Via1 to "
    "Via4, 1.4 mA of TopVia1 and 10 mA of TopVia2. The specification gives these figures from "
    "electromigration tests, for the average current, and gives no RMS or peak figure: DC is "
    "held to them, and so is RMS, as a strict bound on self-heating. \"Used\" is the larger of "
    "DC and RMS over the limit; peaks are given beside them.",
    "Widths and cut counts are measured on the GDS that `layout/vco_core.tcl` writes, at a "
    "probe point inside each wire; where a leaf is placed more than once, the least is kept. "
    "\"Share\" is the part of the named current that the wire carries: half for a crossover "
    "(ABBA BAAB puts half of each pair device across the centre line from its stripe), two "
    "fingers over the device's finger count for a finger's lane or column, an eighth for a gate "
    "lane (four pieces a device, each gate bar fed from both ends), a fifth for one of a "
    "varactor section's five gate stacks, and for a rail or track drawn on two or three metals "
    "joined by via bands, each metal's sheet conductance over their sum (the specification's "
    "typical sheet resistances); a via band carries its whole wire's current over all its "
    "cuts. The mirror's source track is given the whole tail current, a bound. The tank bus is "
    "read where it meets the coil terminal, and each row's stripe and TopVia2 array carry that "
    "row's current alone.",
]


def section(rows_, runs_text):
    lines, misses = table(rows_, runs_text)
    text = []
    for paragraph in INTRO:
        text += [*textwrap.wrap(paragraph, WIDTH), ""]
    return [HEADING, "", *text, *lines, ""], misses


def replace_section(text, lines):
    """The document with its Electromigration section (heading to the next '## ') replaced."""
    start = text.find("\n" + HEADING + "\n")
    if start < 0:
        raise EmError(f"no '{HEADING}' section to write")
    start += 1
    end = text.find("\n## ", start + len(HEADING))
    end = len(text) if end < 0 else end + 1
    return text[:start] + "\n".join(lines) + "\n" + text[end:]


def run_label(path):
    """'corner, band, Vtune' from a run's file, .../CORNER/em_bBAND_vVTUNE.raw."""
    match = re.search(r"([^/]+)/em_b([01]{3})_v([0-9.]+)\.raw$", path)
    if not match:
        raise EmError(f"{path}: not a run of the em bench (CORNER/em_bBAND_vVTUNE.raw)")
    corner, band, vtune = match.groups()
    return f"{corner}, {band}, {vtune} V"


def corner_text(name, configs=("signoff/vco.limits.toml", "runs/em.toml")):
    """'ff_cold (ff, 1.32 V, -40 C)' from the corner's definition."""
    for config in configs:
        with open(config, "rb") as handle:
            for corner in tomllib.load(handle).get("corner", []):
                if corner.get("name") == name:
                    return f"{name} ({corner['process']}, {corner['vdd']} V, {corner['temp']} C)"
    raise EmError(f"no corner {name} in {' or '.join(configs)}")


def runs_text(paths):
    corners = sorted({os.path.basename(os.path.dirname(path)) for path in paths})
    return (f"Written by `make em` (`layout/em.py table`) on {datetime.date.today()}, from "
            f"`signoff sim runs/em.toml em` at {' and '.join(corner_text(c) for c in corners)}: "
            "the fast corners at 1.32 V, where the tail's current (largest hot) and the tank's "
            "AC currents (largest cold) peak. Each run holds band 000 at Vtune 0.2 V, the highest frequency, where the "
            "pairs', varactors' and coupling MIMs' AC currents are largest, and band 111 at "
            "Vtune 1.0 V, where every bank unit is on and carries its tank current. The core is "
            "its extracted netlist (`make extract`) with an ammeter in every device terminal on "
            "the tail, supply and tank nets and in its tank and supply ports (`layout/em.py "
            "probe`); the bias, buffer and divider are schematics. Each figure is the largest "
            "over the runs, over whole tank periods from 17 ns to the end of the run at 30 ns; "
            "\"Run\" names the run that gave the larger of its DC and RMS.")


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    sub = parser.add_subparsers(dest="command", required=True)
    making = sub.add_parser("probe", help="the top level and extracted core with ammeters")
    making.add_argument("merged")
    making.add_argument("top")
    making.add_argument("out")
    tabling = sub.add_parser("table", help="the Electromigration table")
    tabling.add_argument("gds")
    tabling.add_argument("probed")
    tabling.add_argument("runs", nargs="+", help="raw files of the em bench, CORNER/em_b*.raw")
    tabling.add_argument("--cell", default="vco_core")
    tabling.add_argument("--datasheet", help="write the section into this document")
    args = parser.parse_args(argv)
    try:
        if args.command == "probe":
            for path in (args.merged, args.top):
                if not os.path.isfile(path):
                    raise EmError(f"{path}: missing")
            lines = probe(open(args.merged).read().splitlines(),
                          open(args.top).read().splitlines(), PROBE_NETS)
            os.makedirs(os.path.dirname(args.out) or ".", exist_ok=True)
            with open(args.out, "w") as handle:
                handle.write("\n".join(lines) + "\n")
            return 0
        if not os.path.isfile(args.probed):
            raise EmError(f"{args.probed}: missing")
        records = read_records(open(args.probed).read().splitlines())
        runs = {}
        for path in args.runs:
            label = run_label(path)
            runs[label] = Run(label, read_raw(path), records).currents()
        layout, top = load_gds(args.gds, args.cell)
        made = rows(Geometry(layout, top), runs)
        lines, misses = section(made, runs_text(args.runs))
        if args.datasheet:
            with open(args.datasheet) as handle:
                text = replace_section(handle.read(), lines)
            with open(args.datasheet, "w") as handle:
                handle.write(text)
        print("\n".join(lines))
        return 1 if misses else 0
    except EmError as error:
        print(f"em.py: {error}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
