"""Decks that must agree with each other: the start-up kick rung in the factor bench."""

import os
import re

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def deck(name):
    with open(os.path.join(ROOT, "benches", name)) as handle:
        return handle.read()


def kick_settings(text):
    """The kick's charges (set charges = ( ... )) and Vtune of one deck."""
    charges = re.findall(r"^\s*set charges = \(([^)]*)\)", text, re.M)
    vtune = re.findall(r"^\s*(?:\.param|alterparam)\s+vtune_v\s*=\s*([0-9.]+)", text, re.M)
    assert len(charges) == 1, "one list of kick charges"
    return [float(value) for value in charges[0].split()], float(vtune[-1])


def test_factor_rings_the_startup_kick():
    assert kick_settings(deck("factor.sp")) == kick_settings(deck("startup.sp"))


def test_kick_settings_read_a_changed_charge():
    changed = deck("factor.sp").replace("2.1e-15", "4.2e-15")
    assert kick_settings(changed) != kick_settings(deck("startup.sp"))
