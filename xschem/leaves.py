#!/usr/bin/env python3
"""Leaf cells of the LC VCO: device tables and their xschem schematics and symbols."""

import os
import sys

# sizes: (w, l, ng) of a transistor, (w, l) of a MIM capacitor or a resistor
PAIR_LENGTH = "0.13u"   # cross pairs and their bias replica

SIZES = {
    "tail_mirror": dict(
        mirror=("300u", "0.5u", 60), switch=("120u", "0.13u", 60),
    ),
    "cross_pair_p": dict(
        pair=("176u", PAIR_LENGTH, 88),
    ),
    "cross_pair_n": dict(
        pair=("176u", PAIR_LENGTH, 88), coupling=("23.8u", "23.8u"), gate_bias=("0.5u", "9u"),
    ),
    "varactor_pair": dict(
        varactor=("128u", "0.3u", 32), coupling=("28.3u", "28.3u"), gate_bias=("0.5u", "5.4u"),
    ),
    "bank_unit": dict(
        capacitor=("11.25u", "11.25u"), switch=("40u", "0.13u", 20), plate_bias=("0.5u", "190u"),
        inverter_p=("1u", "0.13u", 1), inverter_n=("0.5u", "0.13u", 1),
        off_level=("0.5u", "0.13u", 1), bleed=("0.15u", "10u", 1), clamp=("0.5u", "0.13u", 1),
    ),
    "vco_bias": dict(
        unit=("5u", "0.5u", 1), switch=("2u", "0.13u", 1),
        diode_resistor=("0.5u", "2u"), nbias_bypass=("40u", "40u"),
        pmos_mirror=("80u", "0.5u", 16), replica=("6u", PAIR_LENGTH, 3),
        vbn_mirror=("320u", "0.5u", 64), vbn_replica=("24u", PAIR_LENGTH, 12),
        replica_resistor=("2u", "11u"), vbn_switch=("8u", "0.13u", 4), vbn_bypass=("45u", "45u"),
        follower=("20u", "0.5u", 4), vgb_resistor=("0.5u", "9.6u"), vgb_bypass=("45u", "45u"),
    ),
    "cml_buffer": dict(
        coupling=("9u", "9u"), gate_bias=("0.5u", "38u"), load=("1u", "49u"),
        pair=("20u", "0.13u", 8), tail=("120u", "0.5u", 24), switch=("48u", "0.13u", 24),
        replica_unit=("5u", "0.5u", 1), replica_switch=("2u", "0.13u", 1),
        diode=("64u", "0.3u", 16), mirror=("32u", "0.3u", 8), replica=("0.84u", "0.13u", 1),
        source_resistor=("0.5u", "19u"), bypass=("45u", "45u"),
    ),
    "cml_latch": dict(
        load=("1u", "100u"), sense=("20u", "0.13u", 4), hold=("20u", "0.13u", 4),
        clock=("20u", "0.13u", 4), tail=("50u", "0.5u", 10), switch=("20u", "0.13u", 10),
    ),
}


# device rows: (kind, name, nets, size, reason)
# nets in pin order: drain gate source bulk; top then bottom for two pins
# a wire is a parasitic load; its size is the capacitance
def cells(sizes=SIZES):
    out = []

    s = sizes["tail_mirror"]
    out.append(dict(
        name="tail_mirror", title="Core tail: 60 mirror units with an enable switch",
        ports=[("tail", "inout"), ("nbias", "in"), ("en", "in"), ("vss", "inout")],
        devices=[
            ("nmos", "M1", "tail nbias source vss", s["mirror"], "60 units of 50 uA: factor 3 at ss_hot"),
            ("nmos", "M2", "source en vss vss", s["switch"], "enable switch, 60 units, under 25 mV"),
        ]))

    s = sizes["cross_pair_p"]
    out.append(dict(
        name="cross_pair_p", title="PMOS cross-coupled pair",
        ports=[("vdd", "inout"), ("tankp", "inout"), ("tankn", "inout")],
        devices=[
            ("pmos", "M1", "tankp tankn vdd vdd", s["pair"], "gm for factor 3 at ss_hot"),
            ("pmos", "M2", "tankn tankp vdd vdd", s["pair"], "gm for factor 3 at ss_hot"),
        ]))

    s = sizes["cross_pair_n"]
    out.append(dict(
        name="cross_pair_n", title="AC-coupled NMOS cross-coupled pair",
        ports=[("tankp", "inout"), ("tankn", "inout"), ("tail", "inout"), ("vbn", "in"),
               ("vss", "inout")],
        devices=[
            ("nmos", "M1", "tankp gatep tail vss", s["pair"], "gm for factor 3 at ss_hot"),
            ("nmos", "M2", "tankn gaten tail vss", s["pair"], "gm for factor 3 at ss_hot"),
            ("mim", "C1", "tankn gatep", s["coupling"], "5x gate capacitance"),
            ("mim", "C2", "tankp gaten", s["coupling"], "5x gate capacitance"),
            ("rppd", "R1", "gatep vbn", s["gate_bias"], "4.7k: tau 5 ns, tank load 2%"),
            ("rppd", "R2", "gaten vbn", s["gate_bias"], "4.7k: tau 5 ns, tank load 2%"),
        ]))

    s = sizes["varactor_pair"]
    out.append(dict(
        name="varactor_pair", title="Inversion-mode PMOS varactor section, AC-coupled",
        ports=[("tankp", "inout"), ("tankn", "inout"), ("vtune", "in"), ("vgate", "in"),
               ("vdd", "inout"), ("vss", "inout")],
        devices=[
            ("pmos", "M1", "vtune gatep vtune vtune", s["varactor"], "half the span per side"),
            ("pmos", "M2", "vtune gaten vtune vtune", s["varactor"], "half the span per side"),
            ("mim", "C1", "tankp gatep", s["coupling"], "span against gate swing"),
            ("mim", "C2", "tankn gaten", s["coupling"], "span against gate swing"),
            ("rppd", "R1", "gatep vgate", s["gate_bias"], "2.9k: tau under 5 ns"),
            ("rppd", "R2", "gaten vgate", s["gate_bias"], "2.9k: tau under 5 ns"),
        ]))

    s = sizes["bank_unit"]
    out.append(dict(
        name="bank_unit", title="Switched MIM bank unit",
        ports=[("tankp", "inout"), ("tankn", "inout"), ("bit", "in"), ("vdd", "inout"),
               ("vss", "inout")],
        devices=[
            ("mim", "C1", "tankp platep", s["capacitor"], "78 fF step"),
            ("mim", "C2", "tankn platen", s["capacitor"], "78 fF step"),
            ("nmos", "M1", "platep bit platen vss", s["switch"], "on resistance: unit Q about 40 at 2.5 GHz"),
            ("rppd", "R1", "platep platebias", s["plate_bias"], "plate bias, far above tank Rp"),
            ("rppd", "R2", "platen platebias", s["plate_bias"], "plate bias, far above tank Rp"),
            ("pmos", "M2", "bitn bit vdd vdd", s["inverter_p"], "local inverter"),
            ("nmos", "M3", "bitn bit vss vss", s["inverter_n"], "local inverter"),
            ("nmos", "M4", "vdd bitn platebias vss", s["off_level"],
             "off level VDD - Vth: gate oxide under 1.65 V"),
            ("nmos", "M5", "platebias bitn vss vss", s["bleed"], "bleed, fixes the off level"),
            ("nmos", "M6", "platep bit vss vss", s["clamp"], "1.5k: plate recovers in 0.3 ns at enable"),
            ("nmos", "M7", "platen bit vss vss", s["clamp"], "1.5k: plate recovers in 0.3 ns at enable"),
        ]))

    s = sizes["vco_bias"]
    out.append(dict(
        name="vco_bias", title="Core bias: reference diode, pair gate replica, varactor gate ladder",
        ports=[("vdd", "inout"), ("vss", "inout"), ("ibias", "in"), ("nbias", "out"),
               ("vbn", "out"), ("vgb", "out")],
        devices=[
            ("nmos", "MC", "ibias vbn refdrain vss", s["replica"], "holds the unit at the tail's Vds"),
            ("nmos", "M1", "refdrain nbias refsource vss", s["unit"], "shared mirror unit, 50 uA"),
            ("nmos", "M2", "refsource vdd vss vss", s["switch"], "copies the tail switch drop"),
            ("rppd", "R1", "ibias nbias", s["diode_resistor"], "1k only: diode restores nbias fast"),
            ("mim", "C1", "nbias vss", s["nbias_bypass"], "2.4 pF against tail charge at enable"),
            ("nmos", "M3", "pgate nbias source3 vss", s["unit"], "mirror unit feeding the PMOS diode"),
            ("nmos", "M4", "source3 vdd vss vss", s["switch"], "switch copy"),
            ("pmos", "M5", "pgate pgate vdd vdd", s["pmos_mirror"], "PMOS mirror diode, Vdsat 0.1 V"),
            ("pmos", "M6", "vbn pgate vdd vdd", s["vbn_mirror"], "200 uA into the replica, Vdsat 0.1 V"),
            ("nmos", "M7", "vbn vbn replicatail vss", s["vbn_replica"], "pair device over 7.3, same density"),
            ("rppd", "R2", "replicatail replicasource", s["replica_resistor"],
             "tail Vdsat + 100 mV at 200 uA; vbn settles in 5 ns"),
            ("nmos", "M8", "replicasource vdd vss vss", s["vbn_switch"], "replica of the tail switch"),
            ("mim", "C2", "vbn vss", s["vbn_bypass"], "3 pF: vbn holds through the enable step"),
            ("pmos", "M9", "vgbref pgate vdd vdd", s["pmos_mirror"], "50 uA into the vgb reference"),
            ("nmos", "M10", "vgbref vgbref vgbsource vss", s["follower"], "matches M11's Vgs"),
            ("rppd", "R3", "vgbsource vss", s["vgb_resistor"], "sets vgb near 0.32 V at 50 uA"),
            ("nmos", "M11", "vdd vgbref vgb vss", s["follower"], "follower: 1 kohm against varactor pumping"),
            ("nmos", "M12", "vgb nbias source12 vss", s["unit"], "follower bias, 50 uA"),
            ("nmos", "M13", "source12 vdd vss vss", s["switch"], "switch copy"),
            ("mim", "C3", "vgb vss", s["vgb_bypass"], "3 pF: vgb holds through the enable step"),
        ]))

    s = sizes["cml_buffer"]
    out.append(dict(
        name="cml_buffer", title="CML buffer",
        ports=[("vdd", "inout"), ("vss", "inout"), ("inp", "in"), ("inn", "in"),
               ("outp", "out"), ("outn", "out"), ("nbias", "in"), ("en", "in")],
        devices=[
            # input coupling and gate bias
            ("wire", "CWP", "inp vss", "5f", "tank tap route"),
            ("wire", "CWN", "inn vss", "5f", "tank tap route"),
            ("mim", "CCP", "inp gp", s["coupling"], "5x Cgs coupling"),
            ("mim", "CCN", "inn gn", s["coupling"], "5x Cgs coupling"),
            ("wire", "CBP", "gp vss", "4f", "MIM bottom plate"),
            ("wire", "CBN", "gn vss", "4f", "MIM bottom plate"),
            ("rppd", "RBP", "vb gp", s["gate_bias"], "20k: 3 ns bias corner"),
            ("rppd", "RBN", "vb gn", s["gate_bias"], "20k: 3 ns bias corner"),
            # loads
            ("rsil", "RLP", "vdd outp", s["load"], "350 ohm load"),
            ("rsil", "RLN", "vdd outn", s["load"], "350 ohm load"),
            ("wire", "CLP", "outp vss", "10f", "route to divider"),
            ("wire", "CLN", "outn vss", "10f", "route to divider"),
            # pair
            ("nmos", "MP", "outn gp tail vss", s["pair"], "20u: Cin under 40 fF"),
            ("nmos", "MN", "outp gn tail vss", s["pair"], "20u: Cin under 40 fF"),
            # tail
            ("nmos", "MT", "tail nbias ts vss", s["tail"], "1.2 mA, 24 units"),
            ("nmos", "MS", "ts en vss vss", s["switch"], "enable, 24 unit switches"),
            # gate bias replica
            ("nmos", "MRU", "pd nbias rs vss", s["replica_unit"], "one unit, 50 uA"),
            ("nmos", "MRS", "rs vdd vss vss", s["replica_switch"], "always on: vb stays with en low"),
            ("pmos", "MPD", "pd pd vdd vdd", s["diode"], "Vdsat 0.1 V: low drop at 1.08 V"),
            ("pmos", "MPO", "vb pd vdd vdd", s["mirror"], "half: 25 uA replica, Vdsat 0.1 V"),
            ("nmos", "MRN", "vb vb vr vss", s["replica"], "pair replica, 1/24 width"),
            ("rppd", "RS", "vr vss", s["source_resistor"], "9.6k: tail Vds 0.24 V"),
            ("mim", "CB", "vb vss", s["bypass"], "3 pF: vb holds through the enable step"),
        ]))

    s = sizes["cml_latch"]
    out.append(dict(
        name="cml_latch", title="CML latch",
        ports=[("vdd", "inout"), ("vss", "inout"), ("clkp", "in"), ("clkn", "in"),
               ("dp", "in"), ("dn", "in"), ("qp", "out"), ("qn", "out"),
               ("nbias", "in"), ("en", "in")],
        devices=[
            ("rsil", "RLP", "vdd qp", s["load"], "700 ohm: 300 mV swing"),
            ("rsil", "RLN", "vdd qn", s["load"], "700 ohm: 300 mV swing"),
            ("wire", "CQP", "qp vss", "5f", "local route"),
            ("wire", "CQN", "qn vss", "5f", "local route"),
            ("nmos", "MDP", "qn dp ns vss", s["sense"], "sense: low Vgs for stack"),
            ("nmos", "MDN", "qp dn ns vss", s["sense"], "sense: low Vgs for stack"),
            ("nmos", "MHP", "qn qp nh vss", s["hold"], "hold: full steering"),
            ("nmos", "MHN", "qp qn nh vss", s["hold"], "hold: full steering"),
            ("nmos", "MCP", "ns clkp tail vss", s["clock"], "clock: triode allowed"),
            ("nmos", "MCN", "nh clkn tail vss", s["clock"], "clock: triode allowed"),
            ("nmos", "MT", "tail nbias ts vss", s["tail"], "0.5 mA, 10 units"),
            ("nmos", "MS", "ts en vss vss", s["switch"], "enable, 10 unit switches"),
        ]))

    return out


# writer
HEADER = "v {xschem version=3.4.7 file_version=1.2}\n"
NOTE = "generated by xschem/leaves.py; edit its table, not this file"
KIT = "sg13g2_pr/"

# pin offsets of the kit symbols (rotation 0) and where each stub points
UP, DOWN, LEFT, RIGHT = (0, -20, "3 0"), (0, 20, "1 0"), (-20, 0, "0 0"), (30, 0, "0 1")
NMOS_PINS = [(20, -30, UP), (-20, 0, LEFT), (20, 30, DOWN), (20, 0, RIGHT)]
PMOS_PINS = [(20, 30, DOWN), (-20, 0, LEFT), (20, -30, UP), (20, 0, RIGHT)]
TWO_PINS = [(0, -30, UP), (0, 30, DOWN)]

# placement grid
COLUMNS, COLUMN_PITCH, ROW_PITCH = 5, 460, 260


def attributes(kind, name, size):
    if kind in ("nmos", "pmos"):
        w, l, ng = size
        model = "sg13_lv_" + kind
        return f"name={name}\nl={l}\nw={w}\nng={ng}\nm=1\nmodel={model}\nspiceprefix=X\n"
    if kind == "mim":
        w, l = size
        return f"name={name}\nmodel=cap_cmim\nw={w}\nl={l}\nm=1\nspiceprefix=X\n"
    if kind in ("rppd", "rsil"):
        w, l = size
        return f"name={name}\nw={w}\nl={l}\nmodel={kind}\nbody=vss\nspiceprefix=X\nb=0\nm=1\n"
    if kind == "wire":
        return f"name={name}\nmodel=cparasitic\nC={size}\nspiceprefix=X\n"
    raise ValueError(f"unknown device kind {kind}")


def symbol_path(kind):
    return KIT + {"nmos": "sg13_lv_nmos", "pmos": "sg13_lv_pmos", "mim": "cap_cmim",
                  "wire": "cap_cpara", "rppd": "rppd", "rsil": "rsil"}[kind] + ".sym"


def pins(kind):
    return {"nmos": NMOS_PINS, "pmos": PMOS_PINS}.get(kind, TWO_PINS)


def schematic(cell):
    out = [HEADER, "G {}\nK {}\nV {}\nS {}\nE {}\n"]
    out.append(f"T {{{cell['title']}}} 0 -220 0 0 0.5 0.5 {{}}\n")
    out.append(f"T {{{NOTE}}} 0 -170 0 0 0.3 0.3 {{}}\n")
    # ports in a column on the left
    for i, (port, direction) in enumerate(cell["ports"]):
        sym = {"in": "ipin.sym", "out": "opin.sym", "inout": "iopin.sym"}[direction]
        out.append(f"C {{{sym}}} -300 {40 * i} 0 0 {{name=p{i + 1} lab={port}}}\n")
    # devices on a grid, every pin stubbed to a net label
    label = 0
    for i, (kind, name, nets, size, reason) in enumerate(cell["devices"]):
        x, y = COLUMN_PITCH * (i % COLUMNS), ROW_PITCH * (i // COLUMNS)
        out.append(f"C {{{symbol_path(kind)}}} {x} {y} 0 0 {{{attributes(kind, name, size)}}}\n")
        for net, (px, py, (dx, dy, orient)) in zip(nets.split(), pins(kind), strict=True):
            x0, y0 = x + px, y + py
            label += 1
            out.append(f"N {x0} {y0} {x0 + dx} {y0 + dy} {{lab={net}}}\n")
            out.append(f"C {{lab_pin.sym}} {x0 + dx} {y0 + dy} {orient} "
                       f"{{name=l{label} sig_type=std_logic lab={net}}}\n")
        out.append(f"T {{{reason}}} {x + 60} {y + 40} 0 0 0.2 0.2 {{layer=4}}\n")
    return "".join(out)


def symbol(cell):
    """Inputs and inouts on the left, outputs on the right, pins in port order."""
    ports = cell["ports"]
    left = sum(direction != "out" for _, direction in ports)
    bottom = 20 * max(left, len(ports) - left, 2)
    out = [HEADER, "G {}\n",
           'K {type=subcircuit\nformat="@name @pinlist @symname"\ntemplate="name=x1"\n}\n',
           "V {}\nS {}\nE {}\n",
           f"L 4 -100 -20 100 -20 {{}}\nL 4 -100 {bottom} 100 {bottom} {{}}\n",
           f"L 4 -100 -20 -100 {bottom} {{}}\nL 4 100 -20 100 {bottom} {{}}\n"]
    y = {"left": 0, "right": 0}
    for port, direction in ports:
        side = "right" if direction == "out" else "left"
        py = y[side]
        y[side] += 20
        if side == "right":
            out.append(f"B 5 117.5 {py - 2.5} 122.5 {py + 2.5} {{name={port} dir={direction}}}\n")
            out.append(f"L 4 100 {py} 120 {py} {{}}\n")
            out.append(f"T {{{port}}} 95 {py - 6} 0 1 0.2 0.2 {{}}\n")
        else:
            out.append(f"B 5 -122.5 {py - 2.5} -117.5 {py + 2.5} {{name={port} dir={direction}}}\n")
            out.append(f"L 4 -120 {py} -100 {py} {{}}\n")
            out.append(f"T {{{port}}} -95 {py - 6} 0 0 0.2 0.2 {{}}\n")
    out.append(f"T {{@symname}} -40 {bottom + 5} 0 0 0.2 0.2 {{}}\n")
    out.append("T {@name} -40 -40 0 0 0.2 0.2 {}\n")
    return "".join(out)


def write(cell, folder):
    for ending, text in ((".sch", schematic(cell)), (".sym", symbol(cell))):
        with open(os.path.join(folder, cell["name"] + ending), "w") as f:
            f.write(text)


def main(folder):
    for cell in cells():
        write(cell, folder)


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else os.path.dirname(os.path.abspath(__file__)))
