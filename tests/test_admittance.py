"""The reduced extraction against the raw one: the core's differential tank admittance at
2.5 GHz, typical, bands 000 and 111, from tests/cases/tank_admittance.sp."""

import math
import os
import pathlib
import re
import shutil
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "layout"))
import merge  # noqa: E402

DECK = ROOT / "tests" / "cases" / "tank_admittance.sp"
RAW = ROOT / "build" / "extracted" / "vco_core.spice"
REDUCED = ROOT / "build" / "extracted" / "vco_core_merged.spice"
KIT = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice"

# typical sections of the kit's models that the core uses, as signoff's header gives them
HEADER = f"""\
.lib {KIT}/models/cornerMOSlv.lib mos_tt
.lib {KIT}/models/cornerRES.lib res_typ
.lib {KIT}/models/cornerCAP.lib cap_typ
.temp 27
"""
SPICEINIT = "".join(f"osdi {KIT}/osdi/{name}.osdi\n" for name in ("psp103", "psp103_nqs", "r3_cmc"))

BANDS = ("000", "111")
TOLERANCE = 1e-3
FIGURE = re.compile(r"^band_(\d{3}) ([gb]) = (\S+)\s*$", re.MULTILINE)


class AdmittanceError(Exception):
    pass


def figures(text):
    """{(band, 'g' or 'b'): siemens} from the deck's output; every band's G and B or an error."""
    found = {}
    for band, part, value in FIGURE.findall(text):
        try:
            number = float(value)
        except ValueError:
            raise AdmittanceError(f"band {band} {part}: not a number: {value}") from None
        if not math.isfinite(number):
            raise AdmittanceError(f"band {band} {part}: {value}")
        found[(band, part)] = number
    missing = [f"{band} {part}" for band in BANDS for part in "gb" if (band, part) not in found]
    if missing:
        raise AdmittanceError(f"no figure for band {', '.join(missing)}")
    return found


def admittance(folder, lines):
    """Run the deck on a vco_core netlist in a folder of its own."""
    folder.mkdir()
    (folder / "header.spice").write_text(HEADER)
    (folder / ".spiceinit").write_text(SPICEINIT)
    (folder / "core.spice").write_text("\n".join(lines) + "\n")
    shutil.copy(DECK, folder / DECK.name)
    try:
        result = subprocess.run(["ngspice", "-b", DECK.name], cwd=folder, capture_output=True,
                                text=True, timeout=300)
    except FileNotFoundError:
        pytest.fail("ngspice is not installed")
    if result.returncode != 0:
        pytest.fail(f"ngspice exited {result.returncode}: {result.stderr[-2000:]}")
    try:
        return figures(result.stdout)
    except AdmittanceError as error:
        pytest.fail(f"{error}\n{result.stdout[-2000:]}")


def netlist(path):
    if not path.exists():
        pytest.fail(f"{path.relative_to(ROOT)} is missing: make all writes it")
    return path.read_text().splitlines()


def deviation(figure, reference):
    return max(abs(figure[key] / reference[key] - 1) for key in reference)


@pytest.fixture(scope="module")
def raw(tmp_path_factory):
    return admittance(tmp_path_factory.mktemp("raw") / "run", netlist(RAW))


def test_reduced_holds_the_admittance(tmp_path, raw):
    reduced = admittance(tmp_path / "run", netlist(REDUCED))
    for key in raw:
        assert reduced[key] == pytest.approx(raw[key], rel=TOLERANCE), key


def test_joined_plate_resistors_are_caught(tmp_path, raw):
    lines, _, _ = merge.reduce(netlist(RAW))
    joined = join_resistors(lines)
    # the seven units' two plate resistors, rhigh of 3 segments of 10 um each
    assert sum(bool(merge.RESISTOR.match(line)) and " rhigh l=30u " in line for line in joined) == 14
    figure = admittance(tmp_path / "run", joined)
    band = {key: value for key, value in raw.items() if key[0] == "000"}
    assert deviation(figure, band) > TOLERANCE


def test_fingers_as_one_device_are_caught(tmp_path, raw):
    figure = admittance(tmp_path / "run", one_device(netlist(REDUCED)))
    assert deviation(figure, raw) > TOLERANCE


def test_known_admittance(tmp_path):
    # 1 kohm and 1 pF between the tank nodes: G = 1 mS, B = 2 pi 2.5 GHz 1 pF
    core = [".subckt vco_core vdd vss tankp tankn vtune band0 band1 band2 en nbias vbn vgb vgh",
            "R1 tankp tankn 1k", "C1 tankp tankn 1p", ".ends vco_core"]
    figure = admittance(tmp_path / "run", core)
    for band in BANDS:
        assert figure[(band, "g")] == pytest.approx(1e-3, rel=1e-5)
        assert figure[(band, "b")] == pytest.approx(2 * math.pi * 2.5e9 * 1e-12, rel=1e-5)


@pytest.mark.parametrize("text", [
    "band_000 g = 1e-3\nband_000 b = 1e-2\nband_111 g = 1e-3\n",
    "band_000 g = 1e-3\nband_000 b = nan\nband_111 g = 1e-3\nband_111 b = 1e-2\n",
    "band_000 g = 1e-3\nband_000 b = 1e-2\nband_111 g = 1e-3\nband_111 b = 1e-2x\n",
    ""])
def test_missing_or_garbled_figures_fail(text):
    with pytest.raises(AdmittanceError):
        figures(text)


def join_resistors(lines):
    """Each series chain of one resistor model joined into one of their summed length, as the
    reducer once did: a joint touches two resistors and nothing else but capacitors, and its
    capacitors go half to each end of its chain."""
    resistors = {}
    for line in lines:
        match = merge.RESISTOR.match(line)
        if match:
            name, a, b, body, model, rest = match.groups()
            resistors[name] = [a, b, body, merge.parameters(rest), model]
    ends = {}
    for name, (a, b, *_) in resistors.items():
        ends.setdefault(a, []).append(name)
        ends.setdefault(b, []).append(name)
    used = set()
    for line in lines:
        if line.lower().startswith(".subckt"):
            used.update(line.split()[2:])
        elif line[:1] == "X" and not merge.RESISTOR.match(line):
            used.update(line.split()[1:])
    joints = {node for node, names in ends.items() if len(names) == 2 and node not in used}

    chains, seen = [], set()
    for name in resistors:
        if name in seen:
            continue
        chain, stack = [], [name]
        while stack:
            current = stack.pop()
            if current in seen:
                continue
            seen.add(current)
            chain.append(current)
            for node in resistors[current][:2]:
                if node in joints:
                    stack.extend(ends[node])
        chains.append(chain)

    where, cards = {}, []
    for chain in chains:
        terminals = [node for name in chain for node in resistors[name][:2] if node not in joints]
        first, last = terminals
        for name in chain:
            for node in resistors[name][:2]:
                if node in joints:
                    where[node] = (first, last)
        a, b, body, values, model = resistors[chain[0]]
        if any(resistors[name][4] != model for name in chain):
            raise AssertionError(f"chain of {chain[0]} mixes resistor models")
        length = sum(merge.number(resistors[name][3]["l"]) for name in chain)
        cards.append(f"{chain[0]} {first} {last} {body} {model} l={length * 1e6:.6g}u w={values['w']}")

    out, count = [], 0
    for line in lines:
        if merge.RESISTOR.match(line):
            continue
        match = merge.CAP.match(line)
        if line.lower().startswith(".ends"):
            out.extend(cards)
        if not match or not {match.group(2), match.group(3)} & joints:
            out.append(line)
            continue
        value = merge.number(match.group(4))
        sides = [[(node, 1.0)] if node not in joints else [(end, 0.5) for end in where[node]]
                 for node in match.groups()[1:3]]
        for a, share_a in sides[0]:
            for b, share_b in sides[1]:
                if a != b:
                    out.append(f"Cj{count} {a} {b} {value * share_a * share_b:.6g}")
                    count += 1
    return out


def one_device(lines):
    """Every m= set of fingers written as one device of ng fingers, as the reducer once did."""
    out = []
    for line in lines:
        match = merge.MOS.match(line)
        if not match:
            out.append(line)
            continue
        values = merge.parameters(match.group(7))
        count = int(values.pop("m"))
        values["ng"] = str(count)
        values["w"] = f"{merge.number(values['w']) * count * 1e6:.6g}u"
        for field, unit, scale in (("ad", "p", 1e12), ("as", "p", 1e12),
                                   ("pd", "u", 1e6), ("ps", "u", 1e6)):
            values[field] = f"{merge.number(values[field]) * count * scale:.6g}{unit}"
        fields = " ".join(f"{key}={value}" for key, value in values.items())
        out.append(" ".join(match.groups()[:6]) + " " + fields)
    return out
