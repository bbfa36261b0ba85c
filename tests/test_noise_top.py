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
