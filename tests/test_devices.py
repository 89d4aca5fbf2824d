from pathlib import Path

import pytest

from tobel import devices

CASES = Path(__file__).parent / "cases" / "devices"


def test_count_through_the_hierarchy():
    # leaf: 1 + 1 + 2 MOS; top: two leaves and a wrapper holding a leaf twice
    found = devices.read_subcircuits([CASES / "top.spice"])
    assert devices.count_mos("leaf", found) == 4
    assert devices.count_mos("wrap", found) == 8
    assert devices.count_mos("top", found) == 16


def test_first_definition_wins_in_any_case():
    found = devices.read_subcircuits([CASES / "cells.spice", CASES / "top.spice"])
    assert devices.count_mos("TOP", found) == 4


@pytest.mark.parametrize("name", ["no_ends.spice", "absent.spice"])
def test_unreadable_netlists_fail(name):
    with pytest.raises(devices.NetlistError):
        devices.read_subcircuits([CASES / name])


@pytest.mark.parametrize("name", ["unknown.spice", "bad_multiplier.spice"])
def test_uncountable_netlists_fail(name):
    found = devices.read_subcircuits([CASES / name])
    with pytest.raises(devices.NetlistError):
        devices.count_mos("top", found)
