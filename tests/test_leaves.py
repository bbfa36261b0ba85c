"""Leaf schematics: each netlists to its .subckt, every device has its sizing reason beside it,
internal nets are wires, and each symbol's pins are in the .subckt's order."""

import math
import os
import pathlib
import re
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
XSCHEM = ROOT / "xschem"
PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
RCFILE = pathlib.Path(PDK_ROOT) / "ihp-sg13g2" / "libs.tech" / "xschem" / "xschemrc"

# pins in .subckt order with their .PININFO directions; benches and the core's netlist use this order
PORTS = {
    "vco_bias": "vdd:B vss:B ibias:I en:I nbias:O ntail:O vbn:O vgb:O vgh:O",
    "cross_pair_n": "tankp:B tankn:B tail:B vbn:I vss:B",
    "cross_pair_p": "vdd:B tankp:B tankn:B",
    "tail_mirror": "tail:B nbias:I en:I vss:B",
    "varactor_pair": "tankp:B tankn:B vtune:I vgate:I vdd:B vss:B",
    "varactor_pair_vdd": "tankp:B tankn:B vtune:I vgate:I vdd:B vss:B",
    "bank_unit": "tankp:B tankn:B bit:I vdd:B vss:B",
    "cml_buffer": "vdd:B vss:B inp:I inn:I outp:O outn:O nbias:I en:I",
    "cml_latch": "vdd:B vss:B clkp:I clkn:I dp:I dn:I qp:O qn:O nbias:I en:I",
}
LEAVES = list(PORTS)
SYMBOL_DIR = {"inout": "B", "in": "I", "out": "O"}
# sg13_lv devices only; rhigh only in the bias filters; cparasitic is a wire's estimated capacitance
MODELS = ("sg13_lv_nmos", "sg13_lv_pmos", "cap_cmim", "rppd", "rhigh", "rsil", "cparasitic")

# a sizing reason is a layer-4 text whose anchor lies within NEAR of the device's origin
# (xschem units; the kit's MOS symbol is 60 tall)
NEAR = 200

DEVICE = re.compile(r"^C \{sg13g2_pr/(\S+)\.sym\} (\S+) (\S+) \S+ \S+ \{name=(\S+)", re.MULTILINE)
TEXT = re.compile(r"^T \{([^}]*)\} (\S+) (\S+) \S+ \S+ (\S+) \S+ \{([^}]*)\}", re.MULTILINE)
LABEL = re.compile(r"^C \{lab_(?:pin|wire)\.sym\} .*\blab=(\S+)\}$", re.MULTILINE)
SYMBOL_PIN = re.compile(r"^B 5 .*\{name=(\S+) dir=(\S+)\}$", re.MULTILINE)


def schematic(name):
    return (XSCHEM / f"{name}.sch").read_text()


@pytest.fixture(scope="module")
def netlists(tmp_path_factory):
    """Each committed .sch netlisted by xschem as the Makefile does, into a fresh folder."""
    out = tmp_path_factory.mktemp("netlists")
    home = tmp_path_factory.mktemp("home")
    (home / ".xschem").mkdir()
    env = dict(os.environ, HOME=str(home))
    texts = {}
    for name in LEAVES:
        subprocess.run(["xschem", "-n", "-s", "-q", "-x", "--rcfile", str(RCFILE),
                        "--tcl", "set top_is_subckt 1; set undo_type memory",
                        "-o", str(out), f"{name}.sch"],
                       cwd=XSCHEM, env=env, check=True, capture_output=True)
        texts[name] = (out / f"{name}.spice").read_text()
    return texts


def test_every_leaf_is_drawn():
    assert sorted(path.stem for path in XSCHEM.glob("*.sch")) == sorted(LEAVES)
    assert sorted(path.stem for path in XSCHEM.glob("*.sym")) == sorted(LEAVES)


@pytest.mark.parametrize("name", LEAVES)
def test_netlists_to_its_subckt(netlists, name):
    lines = netlists[name].splitlines()
    (subckt,) = [line for line in lines if line.startswith(".subckt ")]
    (pininfo,) = [line for line in lines if line.startswith("*.PININFO ")]
    assert subckt.split()[1:] == [name] + [port.split(":")[0] for port in PORTS[name].split()]
    assert pininfo.split()[1:] == PORTS[name].split()
    cards = [line for line in lines if line.startswith("X")]
    assert sorted(card.split()[0][1:] for card in cards) == sorted(
        device[3] for device in DEVICE.findall(schematic(name)))
    for card in cards:
        model = [field for field in card.split() if "=" not in field][-1]
        assert model in MODELS, card
    # an unconnected pin would come out as an unnamed xschem net
    assert not re.search(r"\bnet\d+\b", netlists[name])


@pytest.mark.parametrize("name", LEAVES)
def test_every_device_has_its_reason_beside_it(name):
    text = schematic(name)
    reasons = [(float(x), float(y)) for body, x, y, size, attrs in TEXT.findall(text)
               if "layer=4" in attrs and body.strip()]
    devices = DEVICE.findall(text)
    assert devices and len(reasons) >= len(devices)
    for symbol, x, y, device in devices:
        nearest = min(math.hypot(rx - float(x), ry - float(y)) for rx, ry in reasons)
        assert nearest <= NEAR, f"{name} {device}: nearest reason {nearest:.0f} away"


@pytest.mark.parametrize("name", LEAVES)
def test_title_names_the_cell(name):
    titles = [body for body, x, y, size, attrs in TEXT.findall(schematic(name))
              if float(size) >= 0.5]
    assert titles == [name]


@pytest.mark.parametrize("name", LEAVES)
def test_internal_nets_are_wires(name):
    """Labels name supplies and ports anywhere; an internal net is named once, on its wire."""
    text = schematic(name)
    ports = {port.split(":")[0] for port in PORTS[name].split()}
    internal = [label for label in LABEL.findall(text) if label not in ports]
    assert len(internal) == len(set(internal)), internal


@pytest.mark.parametrize("name", LEAVES)
def test_symbol_pins_in_subckt_order(netlists, name):
    pins = SYMBOL_PIN.findall((XSCHEM / f"{name}.sym").read_text())
    assert [f"{pin}:{SYMBOL_DIR[direction]}" for pin, direction in pins] == PORTS[name].split()
    subckt = next(line for line in netlists[name].splitlines() if line.startswith(".subckt "))
    assert [pin for pin, direction in pins] == subckt.split()[2:]
