"""Measurement code against signals with known answers."""

import numpy as np
import pytest

import filter_bench

F0, Q, K = 200e6, 8.0, 4.0


def bandpass(freq, f0=F0, q=Q, k=K):
    s = 2j * np.pi * freq
    w0 = 2 * np.pi * f0
    return k * (s * w0 / q) / (s ** 2 + s * w0 / q + w0 ** 2)


def sweep():
    return np.linspace(100e6, 400e6, 601)


# resonance of an ideal biquad
def test_resonance_known_biquad():
    freq = sweep()
    found = filter_bench.resonance(freq, bandpass(freq))
    assert found["f0"] == pytest.approx(F0, rel=2e-4)
    assert found["q"] == pytest.approx(Q, rel=5e-3)
    assert found["gain_db"] == pytest.approx(20 * np.log10(K), abs=0.01)


def test_resonance_catches_half_gain_and_double_q():
    freq = sweep()
    assert filter_bench.resonance(freq, bandpass(freq, k=2))["gain_db"] == pytest.approx(6.02, abs=0.01)
    assert filter_bench.resonance(freq, bandpass(freq, q=16))["q"] == pytest.approx(16, rel=1e-2)


def test_resonance_gives_negative_q_for_negative_damping():
    freq = sweep()
    found = filter_bench.resonance(freq, bandpass(freq, q=-8))
    assert found["q"] == pytest.approx(-8, rel=5e-3)


@pytest.mark.parametrize("damage", ["edge", "nan", "short", "narrow"])
def test_resonance_refuses_bad_input(damage):
    freq = sweep()
    response = bandpass(freq)
    if damage == "edge":
        response = bandpass(freq, f0=90e6)
    elif damage == "nan":
        response[10] = np.nan
    elif damage == "short":
        freq = freq[:-1]
    elif damage == "narrow":
        freq, response = freq[300:302 + 5], response[300:302 + 5]
    with pytest.raises(ValueError):
        filter_bench.resonance(freq, response)


# Tian's method on a loop solved by hand
def tian_runs(freq, a0=10.0, pole=1e6, r_out=1e3, r_load=1e3, c_load=1e-12):
    s = 2j * np.pi * freq
    gain = a0 / (1 + s / (2 * np.pi * pole))
    z_load = r_load / (1 + s * r_load * c_load)
    v_drive = -1 / (1 + gain + r_out / z_load)
    v_amp = 1 + v_drive
    v_node = 1 / ((1 + gain) / r_out + 1 / z_load)
    i_return = -(1 + gain) * v_node / r_out
    expected = gain * z_load / (r_out + z_load)
    return v_amp, v_drive, i_return, expected


def test_loop_gain_matches_hand_solution():
    freq = np.logspace(3, 9, 61)
    v_amp, v_drive, i_return, expected = tian_runs(freq)
    assert np.allclose(filter_bench.loop_gain(v_amp, v_drive, i_return), expected, rtol=1e-9)
    assert filter_bench.loop_gain(*tian_runs(np.array([1.0, 2.0, 3.0]), pole=1e12)[:3])[0] == pytest.approx(5.0)


def test_loop_gain_refuses_runs_of_unequal_length():
    v_amp, v_drive, i_return, _ = tian_runs(np.logspace(3, 9, 61))
    with pytest.raises(ValueError):
        filter_bench.loop_gain(v_amp, v_drive, i_return[:-1])


# phase margin of a two-pole loop
def two_pole(freq, a0=1000.0, p1=1e4, p2=2e7):
    s = 2j * np.pi * freq
    return a0 / ((1 + s / (2 * np.pi * p1)) * (1 + s / (2 * np.pi * p2)))


def test_phase_margin_two_pole():
    freq = np.logspace(2, 10, 2001)
    margin, crossover = filter_bench.phase_margin(freq, two_pole(freq))
    exact = 180 + np.degrees(np.angle(two_pole(np.array([crossover]))[0]))
    assert abs(two_pole(np.array([crossover]))[0]) == pytest.approx(1, rel=2e-2)
    assert margin == pytest.approx(exact, abs=0.3)
    assert 45 < margin < 75


@pytest.mark.parametrize("phases, worst", [((-120.0, -150.0), 30.0), ((-150.0, -120.0), 30.0)])
def test_phase_margin_takes_worst_crossing_in_either_order(phases, worst):
    freq = np.logspace(3, 9, 601)
    position = np.linspace(0, 1, freq.size)
    # magnitude falls through 1, rises above it and falls again
    magnitude_db = np.interp(position, [0, 0.3, 0.5, 0.7, 1.0], [20, -10, 10, -10, -20])
    phase = np.interp(position, [0, 0.15, 0.45, 0.55, 1.0], [0, phases[0], phases[0], phases[1], phases[1]])
    gain = 10 ** (magnitude_db / 20) * np.exp(1j * np.radians(phase))
    margin, crossover = filter_bench.phase_margin(freq, gain)
    assert margin == pytest.approx(worst, abs=0.5)
    assert crossover == pytest.approx(freq[np.argmin(np.abs(position - 0.2))], rel=0.05)


def test_phase_margin_refuses_a_loop_that_never_crosses():
    freq = np.logspace(2, 4, 50)
    with pytest.raises(ValueError):
        filter_bench.phase_margin(freq, two_pole(freq))


# two-tone intermodulation
def two_tone(products=(1e-3, 5e-4), tones=(0.1, 0.1), seed=3):
    rng = np.random.default_rng(seed)
    time = np.sort(np.concatenate([[0.0, 800e-9], rng.uniform(0, 800e-9, 120000)]))
    f1, f2 = 200e6, 202e6
    signal = (0.9 + tones[0] * np.sin(2 * np.pi * f1 * time) + tones[1] * np.sin(2 * np.pi * f2 * time + 1)
              + products[0] * np.sin(2 * np.pi * (2 * f1 - f2) * time + 0.3)
              + products[1] * np.sin(2 * np.pi * (2 * f2 - f1) * time + 2))
    return time, signal


def test_intermodulation_known_products():
    time, signal = two_tone()
    im3, tone1, tone2 = filter_bench.intermodulation(time, signal, 200e6, 202e6, 200e-9, 500e-9)
    assert im3 == pytest.approx(-40.0, abs=0.1)
    assert tone1 == pytest.approx(0.1, rel=1e-2) and tone2 == pytest.approx(0.1, rel=1e-2)


@pytest.mark.parametrize("products", [(2e-3, 5e-4), (5e-4, 2e-3)])
def test_intermodulation_takes_worse_product_in_either_order(products):
    time, signal = two_tone(products)
    im3, _, _ = filter_bench.intermodulation(time, signal, 200e6, 202e6, 200e-9, 500e-9)
    assert im3 == pytest.approx(-33.98, abs=0.1)


def test_intermodulation_against_weaker_tone_and_swapped_tones():
    time, signal = two_tone(tones=(0.1, 0.05))
    im3, tone1, tone2 = filter_bench.intermodulation(time, signal, 200e6, 202e6, 200e-9, 500e-9)
    assert tone2 == pytest.approx(0.05, rel=1e-2)
    assert im3 == pytest.approx(-33.98, abs=0.1)
    im3_swapped, first, _ = filter_bench.intermodulation(time, signal, 202e6, 200e6, 200e-9, 500e-9)
    assert first == pytest.approx(0.05, rel=1e-2)
    assert im3_swapped == pytest.approx(im3, abs=0.1)


@pytest.mark.parametrize("damage", ["incoherent", "outside", "nan"])
def test_intermodulation_refuses_bad_input(damage):
    time, signal = two_tone()
    start, length = 200e-9, 500e-9
    if damage == "incoherent":
        length = 333e-9
    elif damage == "outside":
        start = 400e-9
    else:
        signal[5] = np.nan
    with pytest.raises(ValueError):
        filter_bench.intermodulation(time, signal, 200e6, 202e6, start, length)


# settling and peak
def test_settling_of_an_exponential():
    time = np.linspace(0, 50e-6, 20001)
    tau = 2e-6
    signal = 1.8 * (1 - np.exp(-np.maximum(time - 5e-6, 0) / tau))
    settle, peak = filter_bench.settling(time, signal, 1.8, 0.01, 5e-6)
    assert settle == pytest.approx(tau * np.log(100), rel=1e-3)
    assert peak == pytest.approx(1.8, rel=1e-3)


def test_settling_refuses_a_record_that_ends_unsettled():
    time = np.linspace(0, 1e-6, 101)
    with pytest.raises(ValueError):
        filter_bench.settling(time, time * 1e6, 2.0, 0.01, 0.0)


# noise share
def test_noise_share():
    contributions = {"xdut.xreg_tune.m1": 1e-18, "xdut.xcore.m1": 3e-18, "xdut.xreg_aux.m2": 1e-18}
    assert filter_bench.noise_share(contributions, ["xdut.xreg_"]) == pytest.approx(40.0)


@pytest.mark.parametrize("contributions", [{}, {"a": -1.0, "b": 2.0}, {"a": 0.0}, {"a": float("nan")}])
def test_noise_share_refuses_bad_input(contributions):
    with pytest.raises(ValueError):
        filter_bench.noise_share(contributions, ["a"])


def test_noise_share_refuses_a_prefix_that_matches_nothing():
    with pytest.raises(ValueError):
        filter_bench.noise_share({"xdut.xcore.m1": 1.0}, ["xdut.xreg_"])


def test_resonance_without_q_keeps_the_peak():
    freq = np.linspace(150e6, 210e6, 121)
    found = filter_bench.resonance(freq, bandpass(freq, f0=200e6, q=2), need_q=False)
    assert found["q"] is None
    assert found["f0"] == pytest.approx(200e6, rel=1e-3)
    with pytest.raises(ValueError):
        filter_bench.resonance(freq, bandpass(freq, f0=200e6, q=2))
