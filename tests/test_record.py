"""Tests of runs/record.py's reading of signoff's figure lines."""

import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "runs"))
import record  # noqa: E402

NAMES = ("settle_enable_ns", "settle_bands_100_111_ns")


def test_figures_known_values_in_either_order():
    for line in ("settle_enable_ns=18.25, settle_bands_100_111_ns=0.9",
                 "settle_bands_100_111_ns=0.9, settle_enable_ns=18.25"):
        values = record.figure_values([line], NAMES)
        assert values["settle_enable_ns"] == pytest.approx(18.25)
        assert values["settle_bands_100_111_ns"] == pytest.approx(0.9)


def test_figures_missing_name_fails():
    with pytest.raises(ValueError, match="settle_bands_100_111_ns"):
        record.figure_values(["settle_enable_ns=18.25"], NAMES)


def test_figures_garbled_value_fails():
    for line in ("settle_enable_ns=fast, settle_bands_100_111_ns=0.9",
                 "settle_enable_ns=nan, settle_bands_100_111_ns=0.9",
                 "settle_enable_ns 18.25, settle_bands_100_111_ns=0.9"):
        with pytest.raises(ValueError):
            record.figure_values([line], NAMES)


def test_figures_no_line_fails():
    with pytest.raises(ValueError):
        record.figure_values([], NAMES)


LIMITS = (2.35, 2.65)


def test_edge_margins_known_answer_either_order():
    runs = [("a", ["f_min_ghz=2.300, f_max_ghz=2.700"]),
            ("b", ["f_max_ghz=2.690, f_min_ghz=2.330"])]
    for order in (runs, runs[::-1]):
        (low, low_at), (high, high_at) = record.edge_margins(order, LIMITS)
        assert low == pytest.approx(20.0) and low_at == "b"
        assert high == pytest.approx(40.0) and high_at == "b"


def test_edge_margins_sign_outside_limit():
    (low, _), (high, _) = record.edge_margins([("a", ["f_min_ghz=2.36, f_max_ghz=2.64"])], LIMITS)
    assert low == pytest.approx(-10.0) and high == pytest.approx(-10.0)


def test_edge_margins_missing_or_garbled_fails():
    for runs in ([], [("a", ["f_min_ghz=2.3"])], [("a", ["f_min_ghz=low, f_max_ghz=2.7"])]):
        with pytest.raises(ValueError):
            record.edge_margins(runs, LIMITS)


def test_band_limits_from_the_lock():
    assert record.band_limits() == (2.35, 2.65)


def test_slope_worst_known_answer_either_order():
    runs = [("tt", "band=0, slope_max_mhz_per_v=-130, peak_mhz_per_v=250"),
            ("ss_hot", "band=7, slope_max_mhz_per_v=-26.5, peak_mhz_per_v=140"),
            ("ss_cold", "band=6, slope_max_mhz_per_v=-31, peak_mhz_per_v=150")]
    for order in (runs, runs[::-1]):
        assert record.slope_worst(order) == (pytest.approx(-26.5), "ss_hot, band 111")


def test_slope_worst_rising_step_wins():
    runs = [("a", "band=1, slope_max_mhz_per_v=-60"), ("b", "band=4, slope_max_mhz_per_v=3.5")]
    assert record.slope_worst(runs) == (pytest.approx(3.5), "b, band 100")


def test_slope_worst_missing_or_garbled_fails():
    for runs in ([], [("a", "band=1")], [("a", "band=1, slope_max_mhz_per_v=steep")]):
        with pytest.raises(ValueError):
            record.slope_worst(runs)


def test_kvco_falls_limit_from_the_configuration():
    assert record.kvco_falls_limit() == -20
