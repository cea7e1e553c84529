"""The filter model against circuits with known answers."""

import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))
import gmc_bpf_model as model  # noqa: E402

GM = 0.25e-3
G = 8 * GM
C = 1.5e-12
C_COUPLE = 5e-12
C_GATE = 0.2e-12


def unit(gm=GM, **changes):
    values = dict(gm=gm, cgd=0.0, g_in=0.0, c_in=0.0, g_reverse=0.0, c_reverse=0.0, g_out=0.0, c_out=0.0)
    values.update(changes)
    return model.Transconductor(**values)


def gyrator(g1=0.0, g2=0.0, c1=C, c2=C, scaled_gm=0.45 * GM, **changes):
    """OTA_a and OTA_b of 8 units, gm2's damping cancelled, node conductances g1 and g2."""
    passive_g = np.zeros((3, 3))
    passive_g[1, 1] = g1 - GM
    passive_g[2, 2] = g2
    passive_c = np.diag([C_COUPLE + C_GATE, c1, c2])
    values = dict(unit=unit(), scaled=unit(scaled_gm), passive_g=passive_g, passive_c=passive_c,
                  pad_g=np.zeros(3), pad_c=np.array([C_COUPLE, 0.0, 0.0]), load_g=0.0, load_c=0.0)
    values.update(changes)
    return model.Filter(**values)


# resonance
def test_lossless_gyrator_rings_at_g_over_c():
    found = model.natural(gyrator())
    print(f"f0 {found['f0'] / 1e6:.3f} MHz against {G / (2 * math.pi * C) / 1e6:.3f} MHz")
    assert found["f0"] == pytest.approx(G / (2 * math.pi * C), rel=1e-3)
    assert found["q"] > 1e6


def test_unequal_nodes_ring_at_the_geometric_mean():
    found = model.natural(gyrator(c1=C, c2=2 * C))
    assert found["f0"] == pytest.approx(G / (2 * math.pi * C * math.sqrt(2)), rel=1e-3)


@pytest.mark.parametrize("g1, g2", [(G / 8, 0.0), (0.0, G / 8), (G / 16, G / 16)])
def test_q_is_g_over_net_conductance(g1, g2):
    filter_ = gyrator(g1=g1, g2=g2)
    found = model.resonance(filter_)
    print(f"G1 {g1 * 1e6:.0f} uS, G2 {g2 * 1e6:.0f} uS: Q {found['q']:.4f}")
    exact = math.sqrt(G ** 2 + g1 * g2) / (g1 + g2)
    assert found["q"] == pytest.approx(exact, rel=5e-3)
    assert found["q"] == pytest.approx(8.0, rel=5e-3)
    assert model.natural(filter_)["q"] == pytest.approx(exact, rel=1e-6)


def test_q_halves_when_the_loss_doubles():
    assert model.resonance(gyrator(g1=G / 4))["q"] == pytest.approx(4.0, rel=5e-3)


def test_gain_follows_the_closed_form():
    filter_ = gyrator(g1=G / 8)
    k_in = C_COUPLE / (C_COUPLE + C_GATE)
    g_input = 4 * GM + 0.45 * GM
    expected = model.closed_form(G, C, G / 8, 0.0, g_input, k_in)
    found = model.resonance(filter_)
    print(f"gain {found['gain_db']:.3f} dB against {20 * math.log10(expected['gain']):.3f} dB")
    assert found["gain_db"] == pytest.approx(20 * math.log10(expected["gain"]), abs=0.02)
    assert found["f0"] == pytest.approx(expected["f0"], rel=2e-3)


def test_closed_forms_read_from_the_nodal_equations():
    found = model.closed_form_of(gyrator(g1=G / 16, g2=G / 16))
    assert found["f0"] == pytest.approx(G / (2 * math.pi * C), rel=1e-9)
    assert found["q"] == pytest.approx(8.0, rel=1e-9)
    assert found["gain"] == pytest.approx(C_COUPLE / (C_COUPLE + C_GATE) * 4.45 * GM / (G / 8), rel=1e-9)


def test_drain_gate_capacitance_lowers_the_damping():
    plain = model.resonance(gyrator(g1=G / 8))["q"]
    phased = model.resonance(gyrator(g1=G / 8, unit=unit(cgd=5e-15)))["q"]
    assert phased > plain


def test_closed_form_refuses_negative_damping():
    with pytest.raises(model.ModelError):
        model.closed_form(G, C, -1e-6, 0.0, GM, 1.0)


# noise
def test_input_noise_is_independent_of_q():
    density = 4e-23
    noisy = unit(noise=density)
    results = []
    for g1 in (G / 8, G / 4):
        filter_ = gyrator(g1=g1, unit=noisy, scaled=unit(0.45 * GM, noise=0.45 * density))
        results.append(model.input_noise(filter_, model.resonance(filter_)["f0"]))
    k_in = C_COUPLE / (C_COUPLE + C_GATE)
    expected = math.sqrt((21 + 0.45) * density) / (k_in * 4.45 * GM)
    print(f"input noise {results[0] * 1e9:.3f} and {results[1] * 1e9:.3f} nV/rtHz against {expected * 1e9:.3f}")
    assert results[0] == pytest.approx(expected, rel=0.01)
    assert results[1] == pytest.approx(expected, rel=0.01)


# intermodulation
@pytest.mark.parametrize("alpha3", [-0.05 * GM, 0.1 * GM])
def test_im3_of_one_cubic_matches_the_closed_form(alpha3):
    filter_ = gyrator(g1=G / 8, unit=unit(alpha3=alpha3), cubic_parts={"ota_a"})
    f0 = model.natural(filter_)["f0"]
    tone = 2e-3
    node1 = abs(model.node_voltages(filter_, [f0], tone)[model.NODE1, 0])
    found = model.intermodulation(filter_, f0, f0 * 1.0005, tone)
    expected = model.im3_closed_form(GM, alpha3, 8.0, node1)
    print(f"alpha3 {alpha3 / GM:+.2f} gm: IM3 {found:.2f} dBc against {expected:.2f} dBc")
    assert found == pytest.approx(expected, abs=0.5)


def test_im3_rises_two_db_per_db_of_tone():
    filter_ = gyrator(g1=G / 8, unit=unit(alpha3=-0.05 * GM), cubic_parts=model.UNIT_PARTS)
    low = model.intermodulation(filter_, 200e6, 202e6, 0.005)
    high = model.intermodulation(filter_, 200e6, 202e6, 0.01)
    assert high - low == pytest.approx(20 * math.log10(4), abs=0.01)


def test_core_cubic_matches_the_unit_cubic_it_stands_for():
    alpha3 = -0.05 * GM
    by_unit = gyrator(g1=G / 8, unit=unit(alpha3=alpha3), cubic_parts={"ota_a"})
    by_node = gyrator(g1=G / 8, current_cubic=[[0, 0, 0, 0], [8 * alpha3, 0, 0, 0]])
    assert model.intermodulation(by_node, 200e6, 202e6, 0.01) == pytest.approx(
        model.intermodulation(by_unit, 200e6, 202e6, 0.01), abs=1e-6)


def test_falling_node_capacitance_raises_f0_with_swing():
    filter_ = gyrator(g1=G / 8, charge_cubic=[[-1e-12, 0, 0, 0], [0, 0, 0, -1e-12]])
    small = model.swing_capacitance(filter_, 0.0, 0.0)
    large = model.swing_capacitance(filter_, 0.1, 0.1)
    assert large[0, 0] - small[0, 0] == pytest.approx(-3e-14, rel=1e-9)
    assert large[1, 1] - small[1, 1] == pytest.approx(-3e-14, rel=1e-9)
    assert -80 < model.intermodulation(filter_, 200e6, 202e6, 0.01) < -20


def test_charge_product_keeps_its_shape_when_the_node_scales():
    filter_ = gyrator(g1=G / 8, charge_cubic=[[-1e-12, 0, 0, 0], [0, 0, 0, -1e-12]])
    low = gyrator(g1=G / 8, c1=4 * C, c2=4 * C, charge_cubic=[[-4e-12, 0, 0, 0], [0, 0, 0, -4e-12]])
    # four times the capacitance, linear and cubic, puts f0 at a quarter with the same shape
    f0 = model.natural(filter_)["f0"]
    assert model.intermodulation(low, f0 / 4, f0 / 4 * 1.01, 0.01) == pytest.approx(
        model.intermodulation(filter_, f0, f0 * 1.01, 0.01), abs=0.01)


# garbled or missing parameters
@pytest.mark.parametrize("changes", [dict(gm=math.nan), dict(gm=-GM), dict(c_in=-1e-15), dict(noise=-1.0),
                                     dict(cgd=math.inf)])
def test_transconductor_refuses_bad_values(changes):
    with pytest.raises(model.ModelError):
        unit(**changes)


def test_transconductor_needs_every_parameter():
    with pytest.raises(TypeError):
        model.Transconductor(gm=GM, cgd=0.0)


@pytest.mark.parametrize("changes", [dict(passive_c=np.eye(2)), dict(pad_c=np.zeros(2)),
                                     dict(load_g=math.nan), dict(load_c=-1e-15), dict(unit=None),
                                     dict(cubic_parts={"ota_c"}), dict(charge_cubic=np.zeros((2, 3)))])
def test_filter_refuses_bad_values(changes):
    with pytest.raises(model.ModelError):
        gyrator(**changes)


def test_resonance_refuses_a_peak_outside_the_band():
    with pytest.raises(model.ModelError):
        model.resonance(gyrator(g1=G / 8, c1=C * 1e4, c2=C * 1e4))


def test_intermodulation_refuses_bad_tones():
    with pytest.raises(model.ModelError):
        model.intermodulation(gyrator(g1=G / 8), 200e6, 200e6, 0.01)


# rail law and families
def law_table():
    codes = np.arange(16)[:, None]
    return -0.04 + 0.0025 * codes + 0.01 * (np.array([1.2, 1.8])[None, :] - 1.5)


def test_rail_law_interpolates_in_rail_tune():
    law = model.RailLaw([1.2, 1.8], law_table())
    assert law(8, 1.5) == pytest.approx(-0.02, abs=1e-12)
    assert law(0, 1.8) == pytest.approx(-0.037, abs=1e-12)


@pytest.mark.parametrize("table", [np.zeros((16, 2)), law_table()[:15], law_table() * np.nan])
def test_rail_law_refuses_bad_tables(table):
    with pytest.raises(model.ModelError):
        model.RailLaw([1.2, 1.8], table)


def test_rail_law_refuses_an_unknown_code():
    with pytest.raises(model.ModelError):
        model.RailLaw([1.2, 1.8], law_table())(16, 1.5)


def family():
    rows = []
    for rail in (1.2, 1.8):
        scale = rail / 1.5
        rows.append([gyrator(g1=G / 8 + delta * 1e-3, unit=unit(GM * scale)) for delta in (-0.03, 0.0)])
    return model.Family([1.2, 1.8], [-0.03, 0.0], rows)


def test_family_blends_between_the_grid():
    middle = family().at(1.5, -0.015)
    assert middle.unit.gm == pytest.approx(GM, rel=1e-12)
    assert middle.passive_g[1, 1] == pytest.approx(G / 8 - 0.015e-3 - GM, rel=1e-9)
    assert family().at(1.8, 0.0).unit.gm == pytest.approx(1.2 * GM, rel=1e-12)


def test_family_refuses_a_rail_outside_the_grid():
    with pytest.raises(model.ModelError):
        family().at(1.9, 0.0)


def test_tune_finds_the_rail_for_the_target():
    law = model.RailLaw([1.2, 1.8], law_table())
    rail, filter_ = model.tune(family(), law, 8, target_f0=G / (2 * math.pi * C))
    print(f"rail {rail:.4f} V for f0 = g / C")
    assert rail == pytest.approx(1.5, abs=2e-3)
