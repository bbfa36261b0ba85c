"""Coil model: published spiral, known answers, garbled inputs, generated subcircuit."""

import dataclasses
import importlib.util
import math
import pathlib
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "model" / "coil.py"
SPICE = ROOT / "spice" / "coil.spice"

_spec = importlib.util.spec_from_file_location("coil", SCRIPT)
coil = importlib.util.module_from_spec(_spec)
sys.modules["coil"] = coil
_spec.loader.exec_module(coil)

UM = 1e-6


# published four-turn spiral
# Li Li-Nan and Qian He, "A New Method for Optimizing Layout Parameter of an
# Integrated On-Chip Inductor in CMOS RF IC's", Section 3 and Table 1:
# n = 4, d_in = 136 um, 5 nH aimed; row 5 is the chosen coil (15 um width,
# 5 um spacing, 286 um outer), Q = 7.9 at 2 GHz.
# Process of Section 3: metal 2 is 2 um thick on 3 um of oxide, metal 1 is
# 1 um thick on 1 um of oxide (so 1 um from metal 1 up to metal 2), substrate
# 500 um of 15 to 20 ohm cm. Not published: aluminium resistivity, oxide
# permittivity and rules; these are typical values.
LI_QIAN = coil.Stack(
    name="metal 2",
    resistivity=2.8e-8,
    thickness=2.0 * UM,
    oxide_height=3.0 * UM,
    oxide_permittivity=3.9,
    underpass_gap=1.0 * UM,
    substrate_resistivity=0.175,
    substrate_thickness=500 * UM,
    silicon_permittivity=11.9,
    tc1=0.0,
    min_width=1.0 * UM,
    min_space=1.0 * UM,
)
LI_QIAN_AIM = 5e-9
LI_QIAN_Q = 7.9
LI_QIAN_FREQUENCY = 2e9

# (d_out um, width um, spacing um, published inductance error %), Table 1
LI_QIAN_ROWS = [
    (286, 18, 1, 0.4),
    (284, 17, 2, 0.35),
    (282, 16, 3, 0.31),
    (288, 16, 4, 0.45),
    (286, 15, 5, 0.4),
]


def li_qian_geometry(d_out=286, width=15, spacing=5):
    return coil.check_geometry(4, width * UM, spacing * UM, d_out * UM, 136 * UM, LI_QIAN)


def test_li_qian_inductance_within_one_percent():
    inductance = coil.inductance(li_qian_geometry())
    assert inductance == pytest.approx(LI_QIAN_AIM, rel=0.01)


@pytest.mark.parametrize("d_out, width, spacing, error", LI_QIAN_ROWS)
def test_li_qian_table_errors(d_out, width, spacing, error):
    inductance = coil.inductance(li_qian_geometry(d_out, width, spacing))
    percent = 100 * (inductance - LI_QIAN_AIM) / LI_QIAN_AIM
    # Table 1 rounds the errors to two digits
    assert percent == pytest.approx(error, abs=0.01)


def published_model(stack):
    """Li and Qian's own elements: equation (9) at DC and equation (6) as printed."""
    geometry = li_qian_geometry()
    model = coil.pi_model(geometry, stack, LI_QIAN_FREQUENCY)
    area = geometry.width * coil.winding_length(geometry)
    return dataclasses.replace(
        model,
        resistance=coil.series_resistance(geometry, stack),
        substrate_resistance=stack.substrate_thickness * stack.substrate_resistivity / (2 * area),
    )


def test_li_qian_quality_inside_spread_of_their_process():
    # The paper leaves the aluminium resistivity and oxide permittivity out and
    # gives the substrate as 15 to 20 ohm cm. Over aluminium from bulk to film
    # (2.65e-8 to 3.0e-8 ohm m), oxide permittivity 3.9 to 4.1 and that
    # substrate range, their equations give a band of Q; 7.9 must lie in it,
    # and the mid-range coil must be within the band's half-width of 7.9.
    corners = []
    for rho in (2.65e-8, 3.0e-8):
        for permittivity in (3.9, 4.1):
            for substrate in (0.15, 0.20):
                stack = dataclasses.replace(
                    LI_QIAN, resistivity=rho, oxide_permittivity=permittivity,
                    substrate_resistivity=substrate)
                corners.append(float(published_model(stack).quality(LI_QIAN_FREQUENCY)))
    low, high = min(corners), max(corners)
    assert low <= LI_QIAN_Q <= high
    assert high - low < 0.3 * LI_QIAN_Q
    middle = float(published_model(LI_QIAN).quality(LI_QIAN_FREQUENCY))
    assert middle == pytest.approx(LI_QIAN_Q, abs=(high - low) / 2)


def test_li_qian_full_model_departs_as_intended():
    # The project's model is not held to 7.9: it adds skin effect (Haobijam,
    # Section 2.4.1), which lowers Q, and gives each port the substrate
    # resistance of half the winding area, four times equation (6) as printed,
    # which raises Q. Check both directions.
    geometry = li_qian_geometry()
    full = coil.pi_model(geometry, LI_QIAN, LI_QIAN_FREQUENCY)
    published = published_model(LI_QIAN)
    assert full.substrate_resistance == pytest.approx(4 * published.substrate_resistance)
    skin_only = dataclasses.replace(published, resistance=full.resistance)
    substrate_only = dataclasses.replace(published, substrate_resistance=full.substrate_resistance)
    q = published.quality(LI_QIAN_FREQUENCY)
    assert skin_only.quality(LI_QIAN_FREQUENCY) < q < substrate_only.quality(LI_QIAN_FREQUENCY)


# known answers, design coil

def design():
    return coil.design_coil()


def test_design_length_by_hand():
    geometry, _ = design()
    # equation (10): 4*3*(224.6 - 3*(10.4 + 5)) um
    assert coil.winding_length(geometry) == pytest.approx(2140.8 * UM, rel=1e-12)


def test_design_dc_resistance_by_hand():
    geometry, _ = design()
    # rho*l/(w*t) = 11 mohm/sq * 2140.8/10.4 squares
    assert coil.series_resistance(geometry, coil.TOPMETAL2) == pytest.approx(0.011 * 2140.8 / 10.4, rel=1e-9)


def test_skin_effect_raises_resistance_by_hand():
    geometry, model = design()
    r_dc = coil.series_resistance(geometry, coil.TOPMETAL2)
    # skin depth of 3.3e-8 ohm m at 2.5 GHz: 1.8286 um; 3 um of metal carries
    # as if 1.8286*(1 - exp(-3/1.8286)) = 1.4741 um thick
    assert coil.skin_depth(coil.TOPMETAL2.resistivity, 2.5e9) == pytest.approx(1.8286 * UM, rel=1e-4)
    assert model.resistance > r_dc
    assert model.resistance / r_dc == pytest.approx(3 / 1.4741, rel=1e-4)
    # the one-sided skin form tends to t only as t/(2*delta): 0.05 % at 1 kHz
    assert coil.series_resistance(geometry, coil.TOPMETAL2, 1e3) == pytest.approx(r_dc, rel=1e-3)


def test_resistance_follows_tc1():
    geometry, model = design()
    assert coil.series_resistance(geometry, coil.TOPMETAL2, 0.0, 85.0) == pytest.approx(
        0.011 * 2140.8 / 10.4 * (1 + 3800e-6 * 58), rel=1e-9)
    assert model.resistance_at(-40.0) == pytest.approx(model.resistance * (1 - 3800e-6 * 67))


def test_design_capacitances_by_hand():
    _, model = design()
    eps0 = 8.8541878128e-12
    area = 10.4 * 2140.8 * UM * UM
    assert model.oxide_capacitance == pytest.approx(area * 4.1 * eps0 / (2 * 11.23 * UM), rel=1e-9)
    assert model.oxide_capacitance == pytest.approx(35.99e-15, rel=1e-3)
    # 3 overlaps of 10.4 um x 10.4 um over 2.8 um; the kit's TopMetal2 - TopMetal1
    # area capacitance (13 aF/um^2) gives the same 4.2 fF
    assert model.turn_capacitance == pytest.approx(3 * 10.4 ** 2 * 13e-18, rel=0.01)
    assert model.substrate_resistance == pytest.approx(2 * 750 * UM * 0.5 / area, rel=1e-9)
    assert model.substrate_resistance * model.substrate_capacitance == pytest.approx(
        0.5 * 11.9 * eps0, rel=1e-9)


def test_design_inductance_and_quality():
    _, model = design()
    assert model.inductance == pytest.approx(3.0e-9, rel=0.01)
    q = [float(model.quality(2.5e9, t)) for t in (-40.0, 27.0, 85.0)]
    assert q[0] > q[1] > q[2]
    # metal loss alone bounds Q from above
    assert q[1] < 2 * math.pi * 2.5e9 * model.inductance / model.resistance


# garbled inputs

def test_spacing_three_breaks_wide_line_rule():
    with pytest.raises(coil.GeometryError, match=r"wide-line rule TM2\.bR.*at least 5 um space"):
        coil.check_geometry(3, 12 * UM, 3 * UM, 226 * UM, 142 * UM)


@pytest.mark.parametrize("arguments, message", [
    ((3, 12 * UM, 5 * UM, 143 * UM, 143 * UM), "must exceed d_in"),
    ((3, 12 * UM, 5 * UM, 100 * UM, 143 * UM), "must exceed d_in"),
    ((0, 12 * UM, 5 * UM, 235 * UM, 143 * UM), "turns must be a positive integer"),
    ((2.5, 12 * UM, 5 * UM, 235 * UM, 143 * UM), "turns must be a positive integer"),
    ((3, "12u", 5 * UM, 235 * UM, 143 * UM), "width must be a number"),
    ((3, 12 * UM, None, 235 * UM, 143 * UM), "spacing must be a number"),
    ((3, 12 * UM, 5 * UM, float("nan"), 143 * UM), "d_out must be finite"),
    ((3, 12 * UM, 5 * UM, 235 * UM, 0.0), "d_in must be positive"),
    ((3, 12 * UM, 5 * UM, 235 * UM, 142 * UM), "diameters do not fit the turns"),
    ((3, 12 * UM, 5 * UM, 240 * UM, 143 * UM), "diameters do not fit the turns"),
    ((3, 1 * UM, 5 * UM, 180 * UM, 143 * UM), "below the TopMetal2 minimum"),
])
def test_garbled_geometry_rejected(arguments, message):
    with pytest.raises(coil.GeometryError, match=message):
        coil.check_geometry(*arguments)


def test_script_refuses_planned_coil(monkeypatch):
    # the plan's 12 um width, 3 um spacing, 226/142 um
    monkeypatch.setitem(coil.DESIGN, "width", 12 * UM)
    monkeypatch.setitem(coil.DESIGN, "spacing", 3 * UM)
    monkeypatch.setitem(coil.DESIGN, "d_out", 226 * UM)
    monkeypatch.setitem(coil.DESIGN, "d_in", 142 * UM)
    with pytest.raises(coil.GeometryError, match="wide-line rule"):
        coil.design_coil()


# generated subcircuit

def test_spice_file_matches_script(tmp_path):
    written = tmp_path / "coil.spice"
    subprocess.run([sys.executable, str(SCRIPT), "--spice", str(written)], check=True)
    assert written.read_bytes() == SPICE.read_bytes()
    geometry, model = design()
    assert coil.spice_text(geometry, model) == SPICE.read_text()


def test_spice_file_contents():
    lines = SPICE.read_text().splitlines()
    assert lines[0].startswith("*")
    assert "generated by model/coil.py" in lines[1]
    assert ".subckt coil tankp tankn vss" in lines
    assert lines[-1] == ".ends coil"
    model_card = next(line for line in lines if line.startswith(".model"))
    assert "tc1=0.0038" in model_card and "tnom=27" in model_card
    values = {line.split()[0]: line.split() for line in lines if line[:1] in "LRC"}
    assert float(values["Lwinding"][3]) == pytest.approx(3.0e-9, rel=0.01)
    assert values["Lwinding"][1:3] == ["tankp", "winding"]
    assert values["Rwinding"][1:3] == ["winding", "tankn"]
    assert values["Rwinding"][4] == "coil_metal"
    assert values["Cturns"][1:3] == ["tankp", "tankn"]
    for side in "pn":
        assert values["Rsubstrate" + side][1:3] == ["substrate" + side, "vss"]
        assert values["Csubstrate" + side][1:3] == ["substrate" + side, "vss"]
        assert values["Coxide" + side][1:3] == ["tank" + side, "substrate" + side]


def test_table_prints_three_temperatures():
    out = subprocess.run([sys.executable, str(SCRIPT)], check=True, capture_output=True,
                         text=True).stdout
    assert "3.000 nH" in out
    for temperature in ("-40", "27", "85"):
        assert any(line.split()[:1] == [temperature] for line in out.splitlines())
