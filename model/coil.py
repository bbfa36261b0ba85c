#!/usr/bin/env python3
"""Square spiral coil on TopMetal2: modified-Wheeler inductance and lumped pi model."""

import argparse
import dataclasses
import math
import numbers
import sys

import numpy as np

MU0 = 4e-7 * math.pi
EPSILON0 = 8.8541878128e-12
UM = 1e-6
NOMINAL_TEMPERATURE = 27.0   # C, where the kit measures its process parameters

# modified-Wheeler constants, square spiral
# Li and Qian take equation (1) from Mohan et al., "Simple Accurate Expressions
# for Planar Spiral Inductors" (their reference [10]), which gives these two
# for a square spiral; with them Li and Qian's Table 1 errors come out as printed.
K1_SQUARE = 2.34
K2_SQUARE = 2.75

# layout grid slack on d_out - d_in = 2*(n*w + (n-1)*s)
DIAMETER_TOLERANCE = 0.01 * UM


class GeometryError(ValueError):
    """A coil that cannot be drawn, or breaks a rule of its metal."""


@dataclasses.dataclass(frozen=True)
class Stack:
    """Winding metal, oxide and substrate under it, and the metal's spacing rules."""
    name: str
    resistivity: float            # ohm m at the nominal temperature
    thickness: float              # m
    oxide_height: float           # m, winding bottom to silicon
    oxide_permittivity: float     # relative
    underpass_gap: float          # m, winding bottom to underpass top
    substrate_resistivity: float  # ohm m
    substrate_thickness: float    # m
    silicon_permittivity: float   # relative
    tc1: float                    # 1/K, resistivity
    min_width: float              # m
    min_space: float              # m
    wide_width: float = math.inf  # m, lines wider than this ...
    wide_run: float = math.inf    # m, ... running parallel longer than this ...
    wide_space: float = 0.0       # m, ... need this space
    wide_rule: str = ""


# IHP SG13G2 TopMetal2, from the kit's documents on this machine:
#   SG13G2 Process Specification Rev. 1.2, section 2.13: RSTM2 = 11 mohm/sq
#     (7.5 to 14.5), TC1RSTM2 = 3800 ppm/K, RSBLK = 50 ohm cm;
#   section 2.16: TTM2 = 3000 nm, TILTM2 = 2800 nm (TopMetal2 to TopMetal1);
#   section 1.1, Fig. 1.1.2: Si bulk 750 um, 50 ohm cm, eps 11.9, oxides eps 4.1;
#   section 1.2: parameters measured at 27 C;
#   libs.tech/klayout/tech/d25 (2.5D view) and libs.tech/parasitics/itf
#     (extraction stack): TopMetal2 bottom 11.23 um over silicon, oxide ER 4.1;
#   SG13G2 Layout Rules Rev. 0.4, section 5.25: TM2.a, TM2.b, TM2.bR.
# The 3.75 um epi at 20 ohm cm adds 0.2 % to the substrate path and is left out.
# TM2.bR is a recommended rule that the kit's DRC skips inside IND regions; a
# coil held only as a model meets no DRC at all, so it is enforced here.
TOPMETAL2 = Stack(
    name="TopMetal2",
    resistivity=0.011 * 3.0 * UM,
    thickness=3.0 * UM,
    oxide_height=11.23 * UM,
    oxide_permittivity=4.1,
    underpass_gap=2.8 * UM,
    substrate_resistivity=0.50,
    substrate_thickness=750 * UM,
    silicon_permittivity=11.9,
    tc1=3800e-6,
    min_width=2.0 * UM,
    min_space=2.0 * UM,
    wide_width=5.0 * UM,
    wide_run=50.0 * UM,
    wide_space=5.0 * UM,
    wide_rule="TM2.bR",
)


@dataclasses.dataclass(frozen=True)
class Geometry:
    turns: int
    width: float      # m
    spacing: float    # m
    d_out: float      # m
    d_in: float       # m


@dataclasses.dataclass(frozen=True)
class PiModel:
    """Series L and R across the ports, Cm across them, and per port Cox to R||C substrate."""
    inductance: float
    resistance: float           # ohm at the model frequency and nominal temperature
    tc1: float
    turn_capacitance: float
    oxide_capacitance: float
    substrate_capacitance: float
    substrate_resistance: float

    def resistance_at(self, temperature):
        """Series resistance as a SPICE resistor with tc1 and tnom 27 gives it.
        The skin depth grows with resistivity, so the RF resistance really rises
        by about two thirds of TC1: this is pessimistic when hot."""
        return self.resistance * (1 + self.tc1 * (temperature - NOMINAL_TEMPERATURE))

    def z11(self, frequency, temperature=NOMINAL_TEMPERATURE):
        """Input impedance with the other port grounded (Li and Qian, equations (11) to (13))."""
        omega = 2 * math.pi * np.asarray(frequency, dtype=float)
        winding = self.resistance_at(temperature) + 1j * omega * self.inductance
        substrate = 1 / (1 / self.substrate_resistance + 1j * omega * self.substrate_capacitance)
        shunt = 1 / (1j * omega * self.oxide_capacitance) + substrate
        admittance = 1 / winding + 1j * omega * self.turn_capacitance + 1 / shunt
        return 1 / admittance

    def quality(self, frequency, temperature=NOMINAL_TEMPERATURE):
        """Q = Im(Z11) / Re(Z11) (Li and Qian, equation (14))."""
        z = self.z11(frequency, temperature)
        return z.imag / z.real


# checks

def _number(name, value):
    if isinstance(value, bool) or not isinstance(value, numbers.Real):
        raise GeometryError(f"{name} must be a number, got {value!r}")
    if not math.isfinite(value):
        raise GeometryError(f"{name} must be finite, got {value!r}")
    return float(value)


def check_geometry(turns, width, spacing, d_out, d_in, stack=TOPMETAL2):
    """A drawable spiral on the stack's metal, or GeometryError saying why not."""
    if isinstance(turns, bool) or not isinstance(turns, numbers.Real):
        raise GeometryError(f"turns must be a positive integer, got {turns!r}")
    if not math.isfinite(turns) or turns != int(turns) or turns < 1:
        raise GeometryError(f"turns must be a positive integer, got {turns!r}")
    turns = int(turns)
    width = _number("width", width)
    spacing = _number("spacing", spacing)
    d_out = _number("d_out", d_out)
    d_in = _number("d_in", d_in)
    if d_in <= 0:
        raise GeometryError(f"d_in must be positive, got {d_in / UM:g} um")
    if d_out <= d_in:
        raise GeometryError(f"d_out ({d_out / UM:g} um) must exceed d_in ({d_in / UM:g} um)")
    if width < stack.min_width:
        raise GeometryError(
            f"width {width / UM:g} um is below the {stack.name} minimum of {stack.min_width / UM:g} um")
    if turns > 1 and spacing < stack.min_space:
        raise GeometryError(
            f"spacing {spacing / UM:g} um is below the {stack.name} minimum of {stack.min_space / UM:g} um")
    drawn = 2 * (turns * width + (turns - 1) * spacing)
    if abs((d_out - d_in) - drawn) > DIAMETER_TOLERANCE:
        raise GeometryError(
            f"diameters do not fit the turns: d_out - d_in = {(d_out - d_in) / UM:g} um, "
            f"but 2*(n*w + (n-1)*s) = {drawn / UM:g} um")
    # the innermost pair of turns runs parallel for about d_in
    parallel_run = d_in
    if (turns > 1 and width > stack.wide_width and parallel_run > stack.wide_run
            and spacing < stack.wide_space):
        raise GeometryError(
            f"spacing {spacing / UM:g} um breaks the {stack.name} wide-line rule {stack.wide_rule}: "
            f"lines wider than {stack.wide_width / UM:g} um whose parallel run exceeds "
            f"{stack.wide_run / UM:g} um need at least {stack.wide_space / UM:g} um space "
            f"(these turns are {width / UM:g} um wide and run parallel for about "
            f"{parallel_run / UM:g} um)")
    return Geometry(turns, width, spacing, d_out, d_in)


# elements

def inductance(geometry):
    """Modified Wheeler (Li and Qian, equations (1) to (3))."""
    d_avg = (geometry.d_out + geometry.d_in) / 2
    fill = (geometry.d_out - geometry.d_in) / (geometry.d_out + geometry.d_in)
    return K1_SQUARE * MU0 * geometry.turns ** 2 * d_avg / (1 + K2_SQUARE * fill)


def winding_length(geometry):
    """Total line length (Li and Qian, equation (10))."""
    n = geometry.turns
    return 4 * n * (geometry.d_out - n * (geometry.width + geometry.spacing))


def resistivity(stack, temperature=NOMINAL_TEMPERATURE):
    return stack.resistivity * (1 + stack.tc1 * (temperature - NOMINAL_TEMPERATURE))


def skin_depth(rho, frequency):
    return math.sqrt(rho / (math.pi * frequency * MU0))


def series_resistance(geometry, stack, frequency=0.0, temperature=NOMINAL_TEMPERATURE):
    """rho*l/(w*t) at DC (Li and Qian, equation (9)); current in one skin depth
    above the substrate at RF (Haobijam, Section 2.4.1, equation (2.9), with the
    exponent negative as in Section 1.3, equation (1.7))."""
    rho = resistivity(stack, temperature)
    thickness = stack.thickness
    if frequency > 0:
        depth = skin_depth(rho, frequency)
        thickness = depth * (1 - math.exp(-stack.thickness / depth))
    return rho * winding_length(geometry) / (geometry.width * thickness)


def turn_capacitance(geometry, stack):
    """Underpass overlap across the ports (Li and Qian, equation (7))."""
    return (geometry.turns * geometry.width ** 2 * stack.oxide_permittivity * EPSILON0
            / stack.underpass_gap)


def oxide_capacitance(geometry, stack):
    """Half the winding area to silicon, per port (Li and Qian, equation (8))."""
    area = geometry.width * winding_length(geometry)
    return area * stack.oxide_permittivity * EPSILON0 / (2 * stack.oxide_height)


def substrate_capacitance(geometry, stack):
    """Li and Qian, equation (5); Haobijam, Section 2.4.1, equation (2.15)."""
    area = geometry.width * winding_length(geometry)
    return area * stack.silicon_permittivity * EPSILON0 / (2 * stack.substrate_thickness)


def substrate_resistance(geometry, stack):
    """Half the winding area through the substrate, per port (Haobijam, Section
    2.4.1, equation (2.14), with G_sub = 1/(rho_Si t_Si)). Li and Qian's
    equation (6) prints t_Si rho_Si/(2 w l), a quarter of this; the form here
    keeps R_Si C_Si = rho_Si eps_Si as equation (5) implies."""
    area = geometry.width * winding_length(geometry)
    return 2 * stack.substrate_thickness * stack.substrate_resistivity / area


def pi_model(geometry, stack, frequency):
    """Pi model with the series resistance taken at frequency, nominal temperature."""
    return PiModel(
        inductance=inductance(geometry),
        resistance=series_resistance(geometry, stack, frequency),
        tc1=stack.tc1,
        turn_capacitance=turn_capacitance(geometry, stack),
        oxide_capacitance=oxide_capacitance(geometry, stack),
        substrate_capacitance=substrate_capacitance(geometry, stack),
        substrate_resistance=substrate_resistance(geometry, stack),
    )


# design coil
# 5 um spacing for TM2.bR; 10.4 um width for a Q of 10 at 2.5 GHz, 27 C (12 um gave 11.2)
DESIGN = dict(turns=3, width=10.4 * UM, spacing=5 * UM, d_out=224.6 * UM, d_in=142.2 * UM)
DESIGN_FREQUENCY = 2.5e9
TEMPERATURES = (-40.0, 27.0, 85.0)


def design_coil():
    geometry = check_geometry(stack=TOPMETAL2, **DESIGN)
    return geometry, pi_model(geometry, TOPMETAL2, DESIGN_FREQUENCY)


# output

def _value(number):
    return f"{number:.5g}"


def spice_text(geometry, model, stack=TOPMETAL2, frequency=DESIGN_FREQUENCY):
    quality = float(model.quality(frequency))
    lines = [
        f"* coil: square spiral on {stack.name}, lumped pi model",
        "* generated by model/coil.py (make coil), do not edit",
        f"* {geometry.turns} turns, {geometry.width / UM:g} um width, "
        f"{geometry.spacing / UM:g} um spacing, {geometry.d_out / UM:g}/{geometry.d_in / UM:g} um "
        f"diameters; R at {frequency / 1e9:g} GHz, Q {quality:.2f} at 27 C",
        ".subckt coil tankp tankn vss",
        f".model coil_metal r (tc1={_value(stack.tc1)} tnom={NOMINAL_TEMPERATURE:g})",
        "* winding",
        f"Lwinding tankp winding {_value(model.inductance)}",
        f"Rwinding winding tankn {_value(model.resistance)} coil_metal",
        "* underpass overlap",
        f"Cturns tankp tankn {_value(model.turn_capacitance)}",
    ]
    for port in ("tankp", "tankn"):
        node = "substrate" + port[-1]
        lines += [
            f"* oxide and substrate, {port}",
            f"Coxide{port[-1]} {port} {node} {_value(model.oxide_capacitance)}",
            f"Csubstrate{port[-1]} {node} vss {_value(model.substrate_capacitance)}",
            f"Rsubstrate{port[-1]} {node} vss {_value(model.substrate_resistance)}",
        ]
    lines.append(".ends coil")
    return "\n".join(lines) + "\n"


def table_text(geometry, model, stack=TOPMETAL2, frequency=DESIGN_FREQUENCY):
    ghz = f"{frequency / 1e9:g} GHz"
    lines = [
        f"coil: {geometry.turns} turns, {geometry.width / UM:g} um width, "
        f"{geometry.spacing / UM:g} um spacing, {geometry.d_out / UM:g}/{geometry.d_in / UM:g} um, "
        f"{stack.name}",
        f"  L                    {model.inductance * 1e9:8.3f} nH",
        f"  C turns              {model.turn_capacitance * 1e15:8.2f} fF",
        f"  C oxide, each port   {model.oxide_capacitance * 1e15:8.2f} fF",
        f"  C substrate, each    {model.substrate_capacitance * 1e15:8.2f} fF",
        f"  R substrate, each    {model.substrate_resistance / 1e3:8.2f} kohm",
        f"  {'T/C':>6} {'R DC/ohm':>10} {'R ' + ghz + '/ohm':>16} {'Q ' + ghz:>10}",
    ]
    for temperature in TEMPERATURES:
        r_dc = series_resistance(geometry, stack, 0.0, temperature)
        lines.append(
            f"  {temperature:6.0f} {r_dc:10.3f} {model.resistance_at(temperature):16.3f} "
            f"{float(model.quality(frequency, temperature)):10.2f}")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--spice", metavar="PATH", help="write the design coil's subcircuit here")
    args = parser.parse_args(argv)
    geometry, model = design_coil()
    if args.spice:
        with open(args.spice, "w") as handle:
            handle.write(spice_text(geometry, model))
    else:
        sys.stdout.write(table_text(geometry, model))
    return 0


if __name__ == "__main__":
    sys.exit(main())
