"""The model bench's reducers and model/vco.sv: known answers, worst picks in both orders, and
missing or garbled inputs that must fail."""

import math
import pathlib
import re
import subprocess
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import model  # noqa: E402
from measure import BenchError  # noqa: E402

L = 3.0e-9
R = 4.6


def write_ac(path, capacitance, conductance=1e-3, inductance=L, resistance=R):
    """Impedance across the tank of the coil's winding in parallel with C and G."""
    freq = np.linspace(2.0e9, 3.0e9, 11)
    omega = 2 * np.pi * freq
    y = 1 / (resistance + 1j * omega * inductance) + conductance + 1j * omega * capacitance
    z = 1 / y
    lines = ["frequency zre zim"] + [f"{f:.6e} {v.real:.9e} {v.imag:.9e}" for f, v in zip(freq, z)]
    path.write_text("\n".join(lines) + "\n")
    return path


def test_tank_capacitance_known(tmp_path):
    c = model.tank_capacitance(write_ac(tmp_path / "ac.txt", 1.2e-12), L, R)
    assert c == pytest.approx(1.2e-12, rel=1e-4)


def test_tank_capacitance_keeps_the_winding_out(tmp_path):
    # with the winding left in, the tank reads as negative capacitance and is refused
    with pytest.raises(BenchError):
        model.tank_capacitance(write_ac(tmp_path / "ac.txt", 1.2e-12), 1e-3, 0)


@pytest.mark.parametrize("text", ["", "frequency zre zim\n2e9 1 x\n3e9 1 1\n"])
def test_tank_capacitance_garbled_fails(tmp_path, text):
    path = tmp_path / "ac.txt"
    path.write_text(text)
    with pytest.raises(BenchError):
        model.tank_capacitance(path, L, R)


def test_tank_capacitance_missing_fails(tmp_path):
    with pytest.raises(BenchError):
        model.tank_capacitance(tmp_path / "none.txt", L, R)


def test_bank_unit_known_and_sign():
    assert model.bank_unit(1.0e-12, 1.56e-12) == pytest.approx(80e-15)
    with pytest.raises(BenchError):
        model.bank_unit(1.56e-12, 1.0e-12)


def test_cv_table_sorted_and_needs_eight(tmp_path):
    levels = [0.3, -0.2, 0.0, 0.1, -0.1, 0.2, 0.5, 0.4]
    for v in levels[:7]:
        write_ac(tmp_path / f"model_cv_{v:.2f}.txt", 1e-12 + v * 1e-13)
    with pytest.raises(BenchError):
        model.cv_table(tmp_path, L, R)
    write_ac(tmp_path / f"model_cv_{levels[7]:.2f}.txt", 1e-12 + levels[7] * 1e-13)
    table = model.cv_table(tmp_path, L, R)
    assert [v for v, _ in table] == sorted(levels)
    assert table[0][1] == pytest.approx(1e-12 - 0.2e-13, rel=1e-4)


def write_running(path, f=2.5e9, amp=0.8, gate_amp=0.3, shift=0.05, level=0.2, common=0.55):
    time = np.arange(0, 37e-9, 2e-12)
    vtank = amp * np.sin(2 * np.pi * f * time)
    # the gates start at their operating level and move to a shifted mean with the swing
    gate = level + shift * (time > 1e-9) + gate_amp * np.sin(2 * np.pi * f * time)
    columns = {"time": time, "vtank": vtank,
               "vcm": common + 0.02 * np.cos(4 * np.pi * f * time),
               "g0p": gate, "g0n": 2 * level - gate + 2 * shift * (time > 1e-9),
               "g1p": gate + 0.3, "g1n": 2 * level - gate + 0.3 + 2 * shift * (time > 1e-9)}
    lines = [" ".join(columns)] + [" ".join(f"{columns[name][i]:.9e}" for name in columns)
                                   for i in range(len(time))]
    path.write_text("\n".join(lines) + "\n")
    return path


def test_running_point_known(tmp_path):
    run = model.running_point(write_running(tmp_path / "run.txt"))
    assert set(run) == {"amplitude", "fundamental", "harmonics", "common", "gate_amp", "gate_shift"}
    assert run["amplitude"] == pytest.approx(0.8, rel=1e-3)
    assert run["fundamental"] == pytest.approx(0.8, rel=1e-3)
    assert [order for order, _, _ in run["harmonics"]] == [3, 5]
    assert all(size < 1e-4 for _, size, _ in run["harmonics"])
    assert run["common"] == pytest.approx(0.55, abs=1e-4)
    assert run["gate_amp"] == pytest.approx(0.3, rel=1e-3)
    assert run["gate_shift"] == pytest.approx(0.05, abs=1e-3)


def test_running_point_harmonics_and_a_raised_crest(tmp_path):
    # 0.8 sin(w t) - 0.04 sin(3 w t): the crest is 0.84, the fundamental 0.8, and the third
    # harmonic 5% of it at +90 degrees, 0.04 cos(3 w t + 90 deg)
    path = tmp_path / "run.txt"
    write_running(path)
    table = path.read_text().splitlines()
    names = table[0].split()
    rows = []
    for line in table[1:]:
        values = [float(field) for field in line.split()]
        t = values[0]
        values[names.index("vtank")] -= 0.04 * math.sin(3 * 2 * math.pi * 2.5e9 * t)
        rows.append(" ".join(f"{value:.9e}" for value in values))
    path.write_text("\n".join([table[0]] + rows) + "\n")
    run = model.running_point(path)
    assert run["fundamental"] == pytest.approx(0.8, rel=1e-3)
    assert run["amplitude"] == pytest.approx(0.84, rel=2e-3)
    (third, size, phase), (fifth, size5, _) = run["harmonics"]
    assert (third, fifth) == (3, 5)
    assert size == pytest.approx(0.05, rel=1e-3)
    assert phase == pytest.approx(90.0, abs=0.2)
    assert size5 < 1e-4


def test_running_point_too_short_fails(tmp_path):
    with pytest.raises(BenchError):
        model.running_point(write_running(tmp_path / "run.txt"), stop=40e-9)


def test_running_point_without_gates_fails(tmp_path):
    path = tmp_path / "run.txt"
    time = np.arange(0, 37e-9, 2e-12)
    lines = ["time vtank vcm"] + [f"{t:.9e} {0.8 * math.sin(2 * math.pi * 2.5e9 * t):.9e} 0.5"
                                  for t in time]
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(BenchError):
        model.running_point(path)


def test_running_point_without_common_mode_fails(tmp_path):
    path = write_running(tmp_path / "run.txt")
    lines = [line.split() for line in path.read_text().splitlines()]
    index = lines[0].index("vcm")
    path.write_text("\n".join(" ".join(fields[:index] + fields[index + 1:]) for fields in lines) + "\n")
    with pytest.raises(BenchError):
        model.running_point(path)


# the describing function: a sine across the tank and the current that it draws

DF_F = 2.48e9
DF_A = 0.9
DF_C = 1.45e-12                 # 22.6 mS of susceptance at DF_F, far from |G| in either part
DF_G = -2.1e-3


DF_WAVE = [(3, 0.057, -143.7), (5, 0.005, 176.7)]    # band 000's at ss_hot


def write_df(path, c=DF_C, g=DF_G, f=DF_F, amp=DF_A, stop=20e-9, wave=DF_WAVE, harmonics=True,
             winding=True):
    """vtank the drive, A (sin(w t) + sum h_n cos(n w t + phase_n)) of `wave`; itank the
    winding's current (L, R) plus G vtank + C dvtank/dt at every harmonic and, with
    `harmonics`, third- and second-harmonic currents of a nonlinear core; on an uneven time
    grid, as a simulator writes."""
    rng = np.random.default_rng(1)
    steps = rng.uniform(1.0e-12, 3.0e-12, int(stop / 1e-12))
    time = np.concatenate([[0.0], np.cumsum(steps)])
    time = time[time <= stop]
    omega = 2 * np.pi * f
    parts = [(1, -1j * amp)] + [(order, amp * size * np.exp(1j * np.radians(phase)))
                                for order, size, phase in wave]
    vtank = sum((phasor * np.exp(1j * order * omega * time)).real for order, phasor in parts)
    current = sum((phasor * (g + 1j * order * omega * c) * np.exp(1j * order * omega * time)).real
                  for order, phasor in parts)
    if winding:
        current += sum((phasor / (R + 1j * order * omega * L) * np.exp(1j * order * omega * time)).real
                       for order, phasor in parts)
    if harmonics:
        current += 3e-3 * np.sin(3 * omega * time + 0.3) + 1e-3 * np.cos(2 * omega * time)
    lines = ["time vtank itank"] + [f"{t:.12e} {v:.12e} {i:.12e}" for t, v, i in zip(time, vtank, current)]
    path.write_text("\n".join(lines) + "\n")
    return path


def test_describing_function_known(tmp_path):
    c, g = model.describing_function(write_df(tmp_path / "df.txt"), DF_F, DF_A, L, R, DF_WAVE)
    assert c == pytest.approx(DF_C, rel=2e-4)
    assert g == pytest.approx(DF_G, rel=2e-3)


def test_describing_function_pure_sine(tmp_path):
    c, g = model.describing_function(write_df(tmp_path / "df.txt", wave=[]), DF_F, DF_A, L, R)
    assert c == pytest.approx(DF_C, rel=2e-4)
    assert g == pytest.approx(DF_G, rel=2e-3)


@pytest.mark.parametrize("c, g", [(0.8e-12, 1.5e-3), (2.2e-12, -4.0e-3)])
def test_describing_function_tracks_c_and_g(tmp_path, c, g):
    found = model.describing_function(write_df(tmp_path / "df.txt", c=c, g=g), DF_F, DF_A, L, R, DF_WAVE)
    assert found[0] == pytest.approx(c, rel=2e-4)
    assert found[1] == pytest.approx(g, rel=2e-3)


def test_describing_function_takes_the_winding_out(tmp_path):
    # a current without the winding's reads as the tank less the winding's susceptance
    c, g = model.describing_function(write_df(tmp_path / "df.txt", winding=False), DF_F, DF_A, L, R,
                                     DF_WAVE)
    winding = 1 / (R + 2j * math.pi * DF_F * L)
    assert c == pytest.approx(DF_C - winding.imag / (2 * math.pi * DF_F), rel=2e-4)
    assert g == pytest.approx(DF_G - winding.real, rel=2e-3)


def test_describing_function_through_ngspice(tmp_path):
    """The deck's own drive and its vtank and itank lines on a tank of known C and G beside the
    coil's winding: catches a current read the wrong way round, a part swapped or a harmonic's
    phase read differently from the drive's."""
    deck = (ROOT / "benches" / "model_df.sp").read_text()
    drive = re.findall(r"^bdf .*$", deck, re.M)
    reads = re.findall(r"^\s*(let (?:vtank|itank) = .*)$", deck, re.M)
    assert len(drive) == 1 and len(reads) == 2, "model_df.sp: one drive, one vtank and one itank line"
    values = {"df_amp": DF_A, "df_freq": DF_F}
    for order, size, phase in DF_WAVE:
        values.update({f"df_h{order}": size, f"df_p{order}": phase})
    assert set(re.findall(r"\bdf_\w+", drive[0])) == set(values), "the drive's parameters"
    c, g, shunt, to_ground = 1.1e-12, 0.6e-3, 60e-15, 20e3
    (tmp_path / "df.sp").write_text(f"""describing function of a known tank
.param {" ".join(f"{name}={value}" for name, value in values.items())}
.subckt tank ref
lwinding tankp winding {L}
rwinding winding tankn {R}
ctank tankp tankn {c}
rtank tankp tankn {1 / g}
cshuntp tankp ref {shunt}
cshuntn tankn ref {shunt}
rgroundp tankp ref {to_ground}
rgroundn tankn ref {to_ground}
.ends tank
xdut 0 tank
{drive[0]}
.control
set wr_singlescale
set wr_vecnames
tran 1p 20n 0 1p
{reads[0]}
{reads[1]}
wrdata df.txt vtank itank
.endc
.end
""")
    try:
        result = subprocess.run(["ngspice", "-b", "df.sp"], cwd=tmp_path, capture_output=True,
                                text=True, timeout=120)
    except FileNotFoundError:
        pytest.fail("ngspice is not installed")
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]
    found = model.describing_function(tmp_path / "df.txt", DF_F, DF_A, L, R, DF_WAVE)
    assert found[0] == pytest.approx(c + shunt / 2, rel=1e-3)
    assert found[1] == pytest.approx(g + 1 / (2 * to_ground), rel=1e-2)


@pytest.mark.parametrize("frequency, amplitude, wave", [
    (DF_F * 1.01, DF_A, DF_WAVE), (DF_F, DF_A * 2, DF_WAVE), (DF_F, DF_A / 2, DF_WAVE),
    (DF_F, DF_A, []), (DF_F, DF_A, [(3, 0.057, 36.3), (5, 0.005, 176.7)]),
    (DF_F, DF_A, [(3, 0.028, -143.7), (5, 0.005, 176.7)])])
def test_describing_function_refuses_another_drive(tmp_path, frequency, amplitude, wave):
    # another frequency, amplitude, or waveform than the run's
    with pytest.raises(BenchError):
        model.describing_function(write_df(tmp_path / "df.txt"), frequency, amplitude, L, R, wave)


def test_describing_function_needs_whole_periods(tmp_path):
    with pytest.raises(BenchError):
        model.describing_function(write_df(tmp_path / "df.txt", stop=2e-9), DF_F, DF_A, L, R, DF_WAVE)


@pytest.mark.parametrize("name", ["df_no_current.txt", "df_garbled.txt", "none.txt"])
def test_describing_function_damaged_fails(name):
    with pytest.raises(BenchError):
        model.describing_function(ROOT / "tests" / "cases" / name, DF_F, DF_A, L, R, DF_WAVE)


def test_fundamental_known_and_whole_periods():
    time = np.linspace(0, 4e-9, 4001)
    signal = 0.3 * np.cos(2 * np.pi * 2.5e9 * time + 0.4) + 0.1 * np.sin(2 * np.pi * 5e9 * time)
    x = model.fundamental(time, signal, 2.5e9, 0.0, 4e-9)
    assert abs(x) == pytest.approx(0.3, rel=1e-4)
    assert np.angle(x) == pytest.approx(0.4, abs=1e-5)
    with pytest.raises(BenchError):
        model.fundamental(time, signal, 2.5e9, 0.0, 3.9e-9)


def test_capacitance_for_inverts_the_model_frequency():
    c = 1.3e-12
    f = math.sqrt(1 - R * R * c / L) / (2 * math.pi * math.sqrt(L * c))
    assert model.capacitance_for(f, L, R) == pytest.approx(c, rel=1e-9)
    assert model.capacitance_for(2 * f, L, R) == pytest.approx(c / 4, rel=0.01)


@pytest.mark.parametrize("order", [1, -1])
def test_agreement_worst_in_both_orders(order):
    keys = [(0, 0.2), (7, 1.0)][::order]
    transistor = {keys[0]: 2.0e9, keys[1]: 3.0e9}
    model_f = {keys[0]: 2.01e9, keys[1]: 2.94e9}       # +0.5% and -2%
    worst, where, errors = model.agreement(model_f, transistor)
    assert worst == pytest.approx(2.0)
    assert where == keys[1]
    assert errors[keys[0]] == pytest.approx(0.5)


def test_agreement_different_points_fail():
    with pytest.raises(BenchError):
        model.agreement({(0, 0.2): 1.0}, {(0, 0.6): 1.0})


# model/vco.sv through the bench's own runner

def params(tmp_path, cv, **change):
    values = dict(vdd=1.2, temp=27, l_coil=L, r_coil=0.0, c_run=0.0, c_unit=80e-15, gate_amp=0.0,
                  gate_shift=0.0, amp_off=1.0, amp_on=0.8, pn_total_1mhz_dbc=-110.0)
    values.update(change)
    path = tmp_path / "params.txt"
    model.write_params(path, values, cv, "test set")
    return path


def lc(c, resistance=0.0):
    return math.sqrt(1 - resistance ** 2 * c / L) / (2 * math.pi * math.sqrt(L * c))


FLAT = [(v / 10, 1.0e-12) for v in range(-10, 21)]


def test_model_flat_cv_and_binary_bank(tmp_path):
    out = model.run_model(tmp_path, params(tmp_path, FLAT, c_run=0.1e-12), [(0, 0.2), (5, 0.6)], 1.2, 27)
    assert out[(0, 0.2)] == pytest.approx(lc(1.1e-12), rel=1e-6)
    assert out[(5, 0.6)] == pytest.approx(lc(1.1e-12 + 5 * 80e-15), rel=1e-6)


def test_model_loss_term(tmp_path):
    out = model.run_model(tmp_path, params(tmp_path, FLAT, r_coil=R), [(0, 0.6)], 1.2, 27)
    assert out[(0, 0.6)] == pytest.approx(lc(1.0e-12, R), rel=1e-6)
    assert out[(0, 0.6)] < lc(1.0e-12) * 0.999


def test_model_swing_averages_the_cv(tmp_path):
    # C = c0 + q v^2 averages to c0 + q ((v - shift)^2 + a^2 / 4) over the swing
    cv = [(v / 20, 1.0e-12 + 0.2e-12 * (v / 20) ** 2) for v in range(-30, 61)]
    out = model.run_model(tmp_path, params(tmp_path, cv, gate_amp=0.4, gate_shift=-0.1), [(0, 0.6)], 1.2, 27)
    expected = 1.0e-12 + 0.2e-12 * (0.7 ** 2 + 0.4 ** 2 / 4)
    assert out[(0, 0.6)] == pytest.approx(lc(expected), rel=2e-4)


@pytest.mark.parametrize("change", [dict(vdd=1.08), dict(temp=85)])
def test_model_refuses_another_supply_or_temperature(tmp_path, change):
    with pytest.raises(BenchError):
        model.run_model(tmp_path, params(tmp_path, FLAT, **change), [(0, 0.6)], 1.2, 27)


def test_model_refuses_a_level_outside_its_cv(tmp_path):
    with pytest.raises(BenchError):
        model.run_model(tmp_path, params(tmp_path, FLAT, gate_amp=1.5), [(0, 0.6)], 1.2, 27)


@pytest.mark.parametrize("damage", ["drop", "garble"])
def test_model_refuses_a_damaged_set(tmp_path, damage):
    path = params(tmp_path, FLAT)
    lines = path.read_text().splitlines()
    index = next(i for i, line in enumerate(lines) if line.startswith("c_unit"))
    if damage == "drop":
        del lines[index]
    else:
        lines[index] = "c_unit eighty"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(BenchError):
        model.run_model(tmp_path, path, [(0, 0.6)], 1.2, 27)


def test_model_period_jitter_known(tmp_path):
    path = params(tmp_path, FLAT, pn_total_1mhz_dbc=-110.0)
    listing = tmp_path / "points.txt"
    listing.write_text("0 0.6\n")
    binary = tmp_path / "m.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(binary), f"-Pvco_points_tb.PARAMS=\"{path}\"",
                    f"-Pvco_points_tb.POINTS=\"{listing}\"", str(ROOT / "model/vco.sv"),
                    str(ROOT / "model/vco_points_tb.sv")], check=True)
    out = subprocess.run(["vvp", "-n", str(binary)], capture_output=True, text=True, check=True).stdout
    fields = next(line for line in out.splitlines() if line.startswith("point")).split()
    f, amplitude, jitter = float(fields[3]), float(fields[4]), float(fields[5])
    assert jitter == pytest.approx(math.sqrt(1e-11 * 1e12 / f ** 3), rel=1e-3)
    assert amplitude == pytest.approx(1.0)
