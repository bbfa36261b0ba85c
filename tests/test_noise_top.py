"""The noise bench's own top level equals spice/vco.spice apart from its offset sources."""

import os
import re

import pytest

ROOT = os.path.join(os.path.dirname(__file__), "..")


def subcircuit(text, name="vco"):
    """Element lines of one .subckt, comments and blank lines dropped."""
    match = re.search(rf"^\.subckt {name} .*?^\.ends", text, re.M | re.S | re.I)
    if not match:
        raise ValueError(f"no .subckt {name}")
    lines = [line.split("$")[0].strip() for line in match.group(0).splitlines()]
    return [line for line in lines if line and not line.startswith("*")]


def without_offsets(lines):
    """Each 'voffset_X inner outer dc ...' removed, its inner node renamed to outer."""
    renames, kept = {}, []
    for line in lines:
        fields = line.split()
        if fields[0].lower().startswith("voffset_"):
            renames[fields[1]] = fields[2]
        else:
            kept.append(fields)
    if not renames:
        raise ValueError("no offset sources")
    return [" ".join(renames.get(field, field) for field in fields) for fields in kept]


def read(path):
    with open(os.path.join(ROOT, path)) as handle:
        return handle.read()


def test_noise_top_matches_vco():
    bench = without_offsets(subcircuit(read("benches/noise.sp")))
    assert bench == subcircuit(read("spice/vco.spice"))


def test_changed_top_is_caught():
    bench = without_offsets(subcircuit(read("benches/noise.sp")))
    changed = subcircuit(read("spice/vco.spice").replace("c=30f", "c=31f", 1))
    assert bench != changed


def test_top_without_offsets_fails():
    with pytest.raises(ValueError, match="offset"):
        without_offsets(subcircuit(read("spice/vco.spice")))


def deck_list(text, name):
    match = re.search(rf"^set {name} = \(([^)]*)\)", text, re.M)
    if not match:
        raise ValueError(f"no list {name}")
    return match.group(1).split()


def bias_inputs_of(text):
    """The deck's bias inputs, each checked for its offset source, parameter and step."""
    inputs = deck_list(text, "bias_inputs")
    steps = deck_list(text, "bias_steps")
    if len(steps) != len(inputs):
        raise ValueError(f"{len(inputs)} bias inputs but {len(steps)} steps")
    sources = {fields[0].lower(): fields[1:] for fields in map(str.split, subcircuit(text))}
    for node in inputs:
        if sources.get(f"voffset_{node}", [None])[0] != f"{node}_core":
            raise ValueError(f"no offset source into {node}_core")
        if not re.search(rf"^\.param .*\boffset_{node}=0\b", text, re.M):
            raise ValueError(f"no parameter offset_{node}")
    return inputs


def test_bias_inputs_match_the_reader():
    import sys
    sys.path.insert(0, os.path.join(ROOT, "benches"))
    import measure
    assert bias_inputs_of(read("benches/noise.sp")) == list(measure.BIAS_INPUTS)


def test_bias_input_without_offset_source_fails():
    text = read("benches/noise.sp").replace("( nbias vbn", "( nbias vgx vbn", 1)
    text = text.replace("( 5m 10m", "( 5m 10m 10m", 1)
    with pytest.raises(ValueError, match="vgx_core"):
        bias_inputs_of(text)


def test_bias_input_without_step_fails():
    text = read("benches/noise.sp").replace("( 5m 10m", "( 5m", 1)
    with pytest.raises(ValueError, match="steps"):
        bias_inputs_of(text)
