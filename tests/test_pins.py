"""Pin impedance measurements against known answers."""

import numpy as np
import pytest

import pins


FREQ = np.array([190e6, 200e6, 210e6])


def driven(impedance, drive=1.0):
    """Node voltages of a balanced differential load behind 50 ohm a side."""
    half = impedance / 2
    v_inp = 0.5 * drive * half / (half + pins.SOURCE_OHM)
    return 0.5 * drive, -0.5 * drive, v_inp, -v_inp


def capacitor(farad):
    return 1 / (2j * np.pi * FREQ * farad)


def test_input_impedance_of_a_known_load():
    load = capacitor(130e-15) + 2e3
    assert pins.input_impedance(FREQ, *driven(load)) == pytest.approx(load)


def test_input_impedance_keeps_its_sign_when_the_drive_reverses():
    load = capacitor(130e-15)
    assert pins.input_impedance(FREQ, *driven(load, drive=-1.0)) == pytest.approx(load)


def test_input_impedance_refuses_a_drive_with_no_current():
    with pytest.raises(ValueError):
        pins.input_impedance(FREQ, *[np.full(3, 0.5 + 0j)] * 4)


@pytest.mark.parametrize("conductance", [20e-6, -8e-6])
def test_parallel_gc_recovers_both_parts(conductance):
    impedance = 1 / (conductance + 2j * np.pi * FREQ * 130e-15)
    found_g, found_c = pins.parallel_gc(FREQ, impedance)
    assert found_g == pytest.approx(np.full(3, conductance))
    assert found_c == pytest.approx(np.full(3, 130e-15))


@pytest.mark.parametrize("impedance", [np.array([1e3, 0, 1e3]), np.array([1e3, np.nan, 1e3])])
def test_parallel_gc_refuses_a_garbled_impedance(impedance):
    with pytest.raises(ValueError):
        pins.parallel_gc(FREQ, impedance)


def test_at_picks_the_point_and_refuses_a_missing_one():
    assert pins.at(FREQ, np.array([1.0, 2.0, 3.0]), 200e6) == 2.0
    with pytest.raises(ValueError):
        pins.at(FREQ, np.array([1.0, 2.0, 3.0]), 205e6)
