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
