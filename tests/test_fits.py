"""Admittance and polynomial fits of the model bench against known circuits."""

import itertools

import numpy as np
import pytest

import filter_bench

FREQ = np.linspace(50e6, 400e6, 8)
OMEGA = 2 * np.pi * FREQ
TERMS = ((3, 0), (2, 1), (1, 2), (0, 3))


# G + j w C
@pytest.mark.parametrize("conductance, capacitance", [(1e-4, 1e-12), (-2e-5, 3e-14), (2e-3, -1e-13)])
def test_admittance_fit_recovers_g_and_c(conductance, capacitance):
    g, c, misfit = filter_bench.admittance_fit(FREQ, conductance + 1j * OMEGA * capacitance)
    print(f"G {g:.4g} S, C {c:.4g} F, misfit {misfit:.2g}")
    assert g == pytest.approx(conductance, rel=1e-9)
    assert c == pytest.approx(capacitance, rel=1e-9)
    assert misfit < 1e-9


def test_admittance_fit_reports_a_resonant_admittance_as_misfit():
    inductor = 1 / (1j * OMEGA * 1e-6)
    _, _, misfit = filter_bench.admittance_fit(FREQ, 1e-4 + 1j * OMEGA * 1e-12 + inductor)
    assert misfit > 0.05


@pytest.mark.parametrize("damage", ["nan", "short", "zero", "negative"])
def test_admittance_fit_refuses_bad_input(damage):
    freq, admittance = FREQ.copy(), 1e-4 + 1j * OMEGA * 1e-12
    if damage == "nan":
        admittance[2] = np.nan
    elif damage == "short":
        admittance = admittance[:-1]
    elif damage == "zero":
        admittance = np.zeros_like(admittance)
    elif damage == "negative":
        freq[0] = -freq[0]
    with pytest.raises(ValueError):
        filter_bench.admittance_fit(freq, admittance)


# odd polynomial of a transconductor
def test_power_fit_recovers_a_cubic_and_its_sign():
    x = np.linspace(-0.1, 0.1, 21)
    for alpha3 in (-0.4, 0.8):
        fit = filter_bench.power_fit(x, 2e-4 * x + alpha3 * 2e-4 * x ** 3 + 1e-7, (0, 1, 2, 3, 4, 5))
        assert fit[1] == pytest.approx(2e-4, rel=1e-9)
        assert fit[3] / fit[1] == pytest.approx(alpha3, rel=1e-6)
        assert fit[0] == pytest.approx(1e-7, rel=1e-6)


@pytest.mark.parametrize("damage", ["nan", "flat", "few"])
def test_power_fit_refuses_bad_input(damage):
    x = np.linspace(-0.1, 0.1, 21)
    y = x ** 3
    if damage == "nan":
        y[3] = np.inf
    elif damage == "flat":
        x = np.zeros_like(x)
    elif damage == "few":
        x, y = x[:4], y[:4]
    with pytest.raises(ValueError):
        filter_bench.power_fit(x, y, (0, 1, 2, 3, 4, 5))


# cubic charge of two nodes from capacitance matrices
def slopes_of(coefficients, constants, v1, v2):
    out = np.array(constants, dtype=float)
    for node in range(2):
        for (a, b), value in zip(TERMS, coefficients[node]):
            if a:
                out[node, 0] += value * a * v1 ** (a - 1) * v2 ** b
            if b:
                out[node, 1] += value * b * v1 ** a * v2 ** (b - 1)
    return out


@pytest.mark.parametrize("coefficients", [
    [[-9e-13, 2e-14, 4e-15, -1.3e-13], [1e-13, 3e-14, -5e-15, -7e-13]],
    [[9e-13, -2e-14, -4e-15, 1.3e-13], [-1e-13, -3e-14, 5e-15, 7e-13]],
])
def test_cubic_fit_recovers_known_terms(coefficients):
    constants = [[1.44e-12, 7.4e-14], [-1.04e-13, 1.2e-12]]
    levels = (-0.1, 0.0, 0.1)
    points = list(itertools.product(levels, levels))
    v1 = np.array([p[0] for p in points])
    v2 = np.array([p[1] for p in points])
    slopes = [slopes_of(coefficients, constants, a, b) for a, b in points]
    fit = filter_bench.cubic_fit(v1, v2, slopes, TERMS)
    assert np.allclose(fit, coefficients, rtol=1e-6, atol=1e-20)


def test_cubic_fit_refuses_a_single_line_of_points():
    v1 = np.linspace(-0.1, 0.1, 9)
    v2 = np.zeros(9)
    slopes = [np.eye(2) * 1e-12] * 9
    with pytest.raises(ValueError):
        filter_bench.cubic_fit(v1, v2, slopes, TERMS)


def test_cubic_fit_refuses_garbled_matrices():
    v1 = np.linspace(-0.1, 0.1, 9)
    v2 = np.linspace(0.1, -0.1, 9)
    with pytest.raises(ValueError):
        filter_bench.cubic_fit(v1, v2, [np.eye(3)] * 9, TERMS)
    with pytest.raises(ValueError):
        filter_bench.cubic_fit(v1, v2, [np.full((2, 2), np.nan)] * 9, TERMS)


# worst of several errors
@pytest.mark.parametrize("values, expected", [([0.5, -1.5, 1.0], -1.5), ([1.0, -1.5, 0.5], -1.5),
                                              ([-0.2, 0.3], 0.3), ([0.3, -0.2], 0.3)])
def test_worst_keeps_the_largest_magnitude_and_its_sign(values, expected):
    assert filter_bench.worst(values) == expected


@pytest.mark.parametrize("values", [[], [1.0, np.nan], [np.inf]])
def test_worst_refuses_empty_or_garbled_values(values):
    with pytest.raises(ValueError):
        filter_bench.worst(values)
