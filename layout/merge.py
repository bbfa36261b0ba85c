#!/usr/bin/env python3
"""Reduce an extracted netlist to what ngspice simulates quickly, without changing it.

Magic writes every finger of the core as its own transistor, about 800 in all. Fingers with
the same gate, bulk, model and size whose drain and source join the same two nets are one
device: their widths and junction areas and perimeters add, and ng counts them. Devices
with every terminal on one net (shorted dummies) carry no current and are dropped.

Magic also ties each floating island of metal or poly to ground through 1e15 ohm, and those
nodes make every operating point fall back to slow gmin stepping. An island touches only
capacitors, so it is eliminated exactly: its star of capacitors C_i becomes the mesh
C_i * C_j / sum(C) between its neighbours. Parallel capacitors are then summed, and those
under 10 aF are dropped; the script prints what they held.

The plate bias resistors are folded into segments joined by metal, and each segment is
a device of its own. A node that joins exactly two rppd of one width and nothing else
but capacitors is dissolved: the two become one of their summed length, and the node's
capacitors move half to each end. These resistors only hold bias levels, so the lumped
form changes no figure that a bench reads.
"""

import re
import sys

MOS = re.compile(r"^(X\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sg13_lv_[np]mos)\s+(.*)$")
SUMMED = ("w", "ad", "as", "pd", "ps")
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
        # a finger's drain and source swap from one finger to the next
        if drain > source:
            drain, source = source, drain
            values["ad"], values["as"] = values.get("as", "0"), values.get("ad", "0")
            values["pd"], values["ps"] = values.get("ps", "0"), values.get("pd", "0")
        key = (drain, gate, source, bulk, model, values["l"], values["w"])
        if key not in groups:
            groups[key] = {"name": name, "count": 0, "sums": dict.fromkeys(SUMMED, 0.0),
                           "rest": {k: v for k, v in values.items() if k not in SUMMED}}
            order.append(key)
            out.append(key)
        group = groups[key]
        group["count"] += 1
        for field in SUMMED:
            group["sums"][field] += number(values.get(field, "0"))
    if subckt != 1:
        raise NetlistError(f"{subckt} subcircuits, expected one")
    text = []
    for item in out:
        if isinstance(item, tuple):
            group = groups[item]
            drain, gate, source, bulk, model = item[:5]
            sums = group["sums"]
            fields = [f"w={sums['w'] * 1e6:.6g}u", f"l={group['rest'].pop('l')}",
                      f"ng={group['count']}", f"ad={sums['ad'] * 1e12:.6g}p",
                      f"as={sums['as'] * 1e12:.6g}p", f"pd={sums['pd'] * 1e6:.6g}u",
                      f"ps={sums['ps'] * 1e6:.6g}u"]
            fields += [f"{k}={v}" for k, v in group["rest"].items()]
            text.append(f"{group['name']} {drain} {gate} {source} {bulk} {model} {' '.join(fields)}")
        else:
            text.append(item)
    return text


SMALLEST = 10e-18
RPPD = re.compile(r"^(X\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+rppd\s+(.*)$")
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


def join_resistors(lines):
    """Dissolve nodes between two series rppd of one width; returns lines and count."""
    resistors, others = {}, []
    for index, line in enumerate(lines):
        match = RPPD.match(line)
        if match:
            name, a, b, body, rest = match.groups()
            values = parameters(rest)
            resistors[name] = [a, b, body, number(values["l"]), values["w"], index]
    touched = {}
    for line in lines:
        if line.lower().startswith(".subckt"):
            touched.update(dict.fromkeys(line.split()[2:], True))
        if RPPD.match(line) or CAP.match(line) or line.startswith((".", "*")) or not line.strip():
            continue
        for node in line.split()[1:]:
            touched[node] = True
    joined = 0
    while True:
        ends = {}
        for name, (a, b, *_rest) in resistors.items():
            ends.setdefault(a, []).append(name)
            ends.setdefault(b, []).append(name)
        node = next((node for node, names in sorted(ends.items()) if len(names) == 2
                     and node not in touched and node != "0"
                     and resistors[names[0]][4] == resistors[names[1]][4]
                     and resistors[names[0]][2] == resistors[names[1]][2]
                     and names[0] != names[1]), None)
        if node is None:
            break
        first, second = ends[node]
        far_first = [n for n in resistors[first][:2] if n != node][0]
        far_second = [n for n in resistors[second][:2] if n != node][0]
        resistors[first][0:2] = [far_first, far_second]
        resistors[first][3] += resistors[second][3]
        del resistors[second]
        lines = move_capacitors(lines, node, far_first, far_second)
        joined += 1
    out = []
    for line in lines:
        match = RPPD.match(line)
        if not match:
            out.append(line)
            continue
        name = match.group(1)
        if name in resistors:
            a, b, body, length, width, _ = resistors[name]
            out.append(f"{name} {a} {b} {body} rppd l={length * 1e6:.6g}u w={width}")
    return out, joined


def move_capacitors(lines, node, first, second):
    """Half of every capacitor on node to each of first and second."""
    out = []
    for line in lines:
        match = CAP.match(line)
        if not match or node not in match.groups()[1:3]:
            out.append(line)
            continue
        name, a, b, value = match.groups()
        other = b if a == node else a
        half = number(value) / 2
        # a capacitor that would land with both plates on one net holds no charge
        for end, suffix in ((first, "a"), (second, "b")):
            if end != other and other != node:
                out.append(f"{name}{suffix} {end} {other} {half:.6g}")
    return out


def main(argv):
    if len(argv) != 3:
        print("usage: merge.py EXTRACTED REDUCED", file=sys.stderr)
        return 2
    try:
        with open(argv[1]) as handle:
            lines = handle.read().splitlines()
        merged, islands = eliminate_islands(merge(lines))
        merged, joined = join_resistors(merged)
        merged, dropped = drop_small(merged)
    except (OSError, NetlistError) as error:
        print(f"merge.py: {error}", file=sys.stderr)
        return 1
    with open(argv[2], "w") as handle:
        handle.write("\n".join(merged) + "\n")
    before = sum(bool(MOS.match(line)) for line in lines)
    after = sum(bool(MOS.match(line)) for line in merged)
    print(f"merge.py: {before} transistors into {after}, {islands} floating nodes eliminated, "
          f"{joined} resistor joints dissolved, {dropped[0]} capacitors under 10 aF "
          f"({dropped[1] * 1e15:.3f} fF of {dropped[2] * 1e15:.1f} fF) dropped")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
