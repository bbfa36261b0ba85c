"""The model bench's reducers and model/vco.sv: known answers, worst picks in both orders, and
missing or garbled inputs that must fail."""

import math
import pathlib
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


def write_running(path, f=2.5e9, amp=0.8, gate_amp=0.3, shift=0.05, level=0.2):
    time = np.arange(0, 37e-9, 2e-12)
    vtank = amp * np.sin(2 * np.pi * f * time)
    # the gates start at their operating level and move to a shifted mean with the swing
    gate = level + shift * (time > 1e-9) + gate_amp * np.sin(2 * np.pi * f * time)
    columns = {"time": time, "vtank": vtank, "g0p": gate, "g0n": 2 * level - gate + 2 * shift * (time > 1e-9),
               "g1p": gate + 0.3, "g1n": 2 * level - gate + 0.3 + 2 * shift * (time > 1e-9)}
    lines = [" ".join(columns)] + [" ".join(f"{columns[name][i]:.9e}" for name in columns)
                                   for i in range(len(time))]
    path.write_text("\n".join(lines) + "\n")
    return path


def test_running_point_known(tmp_path):
    f, amp, swing, shift = model.running_point(write_running(tmp_path / "run.txt"))
    assert f == pytest.approx(2.5e9, rel=1e-4)
    assert amp == pytest.approx(0.8, rel=1e-3)
    assert swing == pytest.approx(0.3, rel=1e-3)
    assert shift == pytest.approx(0.05, abs=1e-3)


def test_running_point_without_gates_fails(tmp_path):
    path = tmp_path / "run.txt"
    time = np.arange(0, 37e-9, 2e-12)
    lines = ["time vtank"] + [f"{t:.9e} {0.8 * math.sin(2 * math.pi * 2.5e9 * t):.9e}" for t in time]
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(BenchError):
        model.running_point(path)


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
    import subprocess
    binary = tmp_path / "m.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(binary), f"-Pvco_points_tb.PARAMS=\"{path}\"",
                    f"-Pvco_points_tb.POINTS=\"{listing}\"", str(ROOT / "model/vco.sv"),
                    str(ROOT / "model/vco_points_tb.sv")], check=True)
    out = subprocess.run(["vvp", "-n", str(binary)], capture_output=True, text=True, check=True).stdout
    fields = next(line for line in out.splitlines() if line.startswith("point")).split()
    f, amplitude, jitter = float(fields[3]), float(fields[4]), float(fields[5])
    assert jitter == pytest.approx(math.sqrt(1e-11 * 1e12 / f ** 3), rel=1e-3)
    assert amplitude == pytest.approx(1.0)
