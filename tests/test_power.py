"""Pin currents of the power bench."""

import pytest

import power


def test_drawn_currents_flip_the_branch_sign():
    drawn = power.drawn_currents({"supply": -2.6e-3, "logic": -4e-9, "tune": -7.5e-6})
    assert drawn == pytest.approx({"supply": 2.6e-3, "logic": 4e-9, "tune": 7.5e-6})


def test_drawn_currents_keep_each_pin_apart():
    first = power.drawn_currents({"supply": -1e-3, "logic": -2e-9, "tune": -3e-6})
    second = power.drawn_currents({"supply": -3e-6, "logic": -2e-9, "tune": -1e-3})
    assert first["supply"] == second["tune"] == pytest.approx(1e-3)
    assert first["tune"] == second["supply"] == pytest.approx(3e-6)


@pytest.mark.parametrize("averages", [
    {"supply": -1e-3, "logic": -1e-9},
    {"supply": -1e-3, "logic": -1e-9, "tune": float("nan")},
    {"supply": 1e-3, "logic": -1e-9, "tune": -1e-6},
    {"supply": -1e-3, "logic": 1e-10, "tune": -1e-6},
])
def test_drawn_currents_refuse_a_missing_garbled_or_reversed_pin(averages):
    with pytest.raises(ValueError):
        power.drawn_currents(averages)


def test_drawn_currents_pass_a_residue_below_a_picoampere():
    drawn = power.drawn_currents({"supply": -1e-3, "logic": 1e-15, "tune": -1e-6})
    assert drawn["logic"] == pytest.approx(-1e-15)
