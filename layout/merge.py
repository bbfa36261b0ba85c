#!/usr/bin/env python3
"""Reduce an extracted netlist to what ngspice simulates quickly, without changing it.

Magic writes every finger of the core as its own transistor, about 800 in all. Fingers with
the same gate, bulk, model and size whose drain and source join the same two nets are
copies of one finger: they become one instance with m= their count, and the mean of their
junction areas and perimeters. They are not made one device of ng fingers, since the kit's
model divides its outer fringe capacitance (cfrw) by ng: so written, the disabled core held
13% less differential susceptance at 2.5 GHz than the raw extraction (tank admittance deck,
typical, band 000). Devices with every terminal on one net (shorted dummies) carry no
current and are dropped.

Magic ties each floating node to ground through 1e15 ohm, and those nodes make every
operating point fall back to slow gmin stepping. In the core they are the poly bodies of
the resistors, one for each drawn resistor (the bank's rhigh plate-bias segments, the rppd
pair gate and varactor gate resistors): Magic extracts a body's poly apart from the device
terminals, about 1 fF to the substrate. A floating node touches only capacitors, so it is
eliminated exactly: its star of capacitors C_i becomes the mesh C_i * C_j / sum(C) between
its neighbours, so the body's capacitance to the substrate survives only in series with
its couplings. That capacitance may go only because the kit's rppd and rhigh models carry
it: half of each resistor's body capacitance sits on each of its terminals. A floating piece of
metal, were there one, is eliminated in the same way, and exactly; a floating node that a
device uses stops the script.

Every resistor is kept as drawn. The bank's plate-bias resistor is drawn in rhigh as 3
segments of 10 um in series, and joined into one it would put half of its whole body
capacitance straight on its plate (joined so, band 000's differential conductance at
2.5 GHz fell 5.3% and its susceptance rose 0.24%, same deck); kept as segments, that
capacitance is spread along the chain as in the silicon. (In rppd it was 19 segments, and
joining them moved the conductance by 21%.) Parallel capacitors are then summed, and those
under 10 aF are dropped; the script prints what they held. The reduced core's differential
admittance at 2.5 GHz is within 0.04% of the raw extraction's in bands 000 and 111 (same
deck, typical).

What remains: every resistor and its nodes, every capacitor of 10 aF or more between
non-floating nodes, and one transistor instance for each set of parallel fingers.
"""

import re
import sys

MOS = re.compile(r"^(X\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sg13_lv_[np]mos)\s+(.*)$")
AVERAGED = ("ad", "as", "pd", "ps")
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}


class NetlistError(Exception):
    pass


def number(text):
    match = re.fullmatch(r"([-+0-9.eE]+)([fpnum]?)", text)
    if not match:
        raise NetlistError(f"not a number: {text}")
    return float(match.group(1)) * SCALE[match.group(2)]


def parameters(text):
    values = {}
    for field in text.split():
        if "=" not in field:
            raise NetlistError(f"not a parameter: {field}")
        name, value = field.split("=", 1)
        values[name] = value
    return values


def merge(lines):
    out, groups, order = [], {}, []
    subckt = 0
    for line in lines:
        if line.lower().startswith(".subckt"):
            subckt += 1
        match = MOS.match(line)
        if not match:
            out.append(line)
            continue
        name, drain, gate, source, bulk, model, rest = match.groups()
        values = parameters(rest)
        if "ng" in values or "m" in values:
            raise NetlistError(f"{name}: already a multi-finger device")
        if len({drain, gate, source, bulk}) == 1:
            continue
        for field in ("w", "l"):
            if field not in values:
                raise NetlistError(f"{name}: no {field}")
            number(values[field])
        # a finger's drain and source swap from one finger to the next
        if drain > source:
            drain, source = source, drain
            values["ad"], values["as"] = values.get("as", "0"), values.get("ad", "0")
            values["pd"], values["ps"] = values.get("ps", "0"), values.get("pd", "0")
        # the kit computes its own junctions for a finger given none
        bare = tuple(number(values.get(field, "0")) == 0 for field in ("ad", "as"))
        key = (drain, gate, source, bulk, model, values["l"], values["w"], bare)
        if key not in groups:
            groups[key] = {"name": name, "count": 0, "sums": dict.fromkeys(AVERAGED, 0.0),
                           "rest": {k: v for k, v in values.items() if k not in AVERAGED}}
            order.append(key)
            out.append(key)
        group = groups[key]
        group["count"] += 1
        for field in AVERAGED:
            group["sums"][field] += number(values.get(field, "0"))
    if subckt != 1:
        raise NetlistError(f"{subckt} subcircuits, expected one")
    text = []
    for item in out:
        if isinstance(item, tuple):
            group = groups[item]
            drain, gate, source, bulk, model = item[:5]
            count, rest = group["count"], group["rest"]
            mean = {field: total / count for field, total in group["sums"].items()}
            fields = [f"w={rest.pop('w')}", f"l={rest.pop('l')}", f"m={count}",
                      f"ad={mean['ad'] * 1e12:.6g}p", f"as={mean['as'] * 1e12:.6g}p",
                      f"pd={mean['pd'] * 1e6:.6g}u", f"ps={mean['ps'] * 1e6:.6g}u"]
            fields += [f"{k}={v}" for k, v in rest.items()]
            text.append(f"{group['name']} {drain} {gate} {source} {bulk} {model} {' '.join(fields)}")
        else:
            text.append(item)
    return text


SMALLEST = 10e-18
# the kit's poly resistors: rppd, and rhigh for the bank's plate bias
RESISTOR = re.compile(r"^(X\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(rppd|rhigh)\s+(.*)$")
CAP = re.compile(r"^(C\S*)\s+(\S+)\s+(\S+)\s+(\S+)\s*$")
FLOAT = re.compile(r"^R\S*\s+(\S+)\s+0\s+1e15\s*$")


def eliminate_islands(lines):
    """Replace the capacitors of floating nodes by their exact mesh between neighbours."""
    islands = {FLOAT.match(line).group(1) for line in lines if FLOAT.match(line)}
    caps, rest = {}, []
    for line in lines:
        match = CAP.match(line)
        if FLOAT.match(line):
            continue
        if not match:
            rest.append(line)
            continue
        _, a, b, value = match.groups()
        if a == b:
            continue
        key = tuple(sorted((a, b)))
        caps[key] = caps.get(key, 0.0) + number(value)
    for line in rest:
        for island in islands:
            if re.search(r"(?<!\S)%s(?!\S)" % re.escape(island), line):
                raise NetlistError(f"floating node {island} is used by: {line}")
    neighbours = {}
    for (a, b), value in caps.items():
        neighbours.setdefault(a, {})[b] = value
        neighbours.setdefault(b, {})[a] = value
    for island in sorted(islands):
        star = neighbours.pop(island, {})
        for node in star:
            neighbours[node].pop(island, None)
        total = sum(star.values())
        nodes = sorted(star)
        for i, a in enumerate(nodes):
            for b in nodes[i + 1:]:
                added = star[a] * star[b] / total
                neighbours[a][b] = neighbours[a].get(b, 0.0) + added
                neighbours[b][a] = neighbours[b].get(a, 0.0) + added
    mesh = sorted({tuple(sorted((a, b))): value for a, row in neighbours.items()
                   for b, value in row.items()}.items())
    end = next(index for index, line in enumerate(rest) if line.lower().startswith(".ends"))
    cards = [f"Cw{index} {a} {b} {value:.6g}" for index, ((a, b), value) in enumerate(mesh)]
    return rest[:end] + cards + rest[end:], len(islands)


def drop_small(lines):
    """Parallel capacitors summed, those under SMALLEST dropped.

    Returns the lines and (count, dropped, total), the last two in F.
    """
    out, caps = [], {}
    for line in lines:
        match = CAP.match(line)
        if not match:
            out.append(line)
            continue
        key = tuple(sorted(match.groups()[1:3]))
        caps[key] = caps.get(key, 0.0) + number(match.group(4))
    total = sum(caps.values())
    kept = {key: value for key, value in sorted(caps.items()) if value >= SMALLEST}
    end = next(index for index, line in enumerate(out) if line.lower().startswith(".ends"))
    cards = [f"Cw{index} {a} {b} {value:.6g}" for index, ((a, b), value) in enumerate(kept.items())]
    dropped = total - sum(kept.values())
    return out[:end] + cards + out[end:], (len(caps) - len(kept), dropped, total)


def reduce(lines):
    """The whole reduction; returns the lines, the floating nodes and drop_small's figures."""
    merged, islands = eliminate_islands(merge(lines))
    merged, dropped = drop_small(merged)
    return merged, islands, dropped


def main(argv):
    if len(argv) != 3:
        print("usage: merge.py EXTRACTED REDUCED", file=sys.stderr)
        return 2
    try:
        with open(argv[1]) as handle:
            lines = handle.read().splitlines()
        merged, islands, dropped = reduce(lines)
    except (OSError, NetlistError) as error:
        print(f"merge.py: {error}", file=sys.stderr)
        return 1
    with open(argv[2], "w") as handle:
        handle.write("\n".join(merged) + "\n")
    before = sum(bool(MOS.match(line)) for line in lines)
    after = sum(bool(MOS.match(line)) for line in merged)
    resistors = sum(bool(RESISTOR.match(line)) for line in merged)
    print(f"merge.py: {before} transistors into {after}, {islands} floating nodes eliminated, "
          f"{resistors} resistors kept, {dropped[0]} capacitors under 10 aF "
          f"({dropped[1] * 1e15:.3f} fF of {dropped[2] * 1e15:.1f} fF) dropped")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
