"""Code-load settling measurements against known answers."""

import math

import numpy as np
import pytest

import code_settling


def test_q_band_from_the_slope_between_two_codes():
    assert code_settling.q_band(8.0, 7.6, -1.7, -1.9) == pytest.approx(0.025)
    assert code_settling.q_band(7.6, 8.0, -1.9, -1.7) == pytest.approx(0.025)
    assert code_settling.q_band(16.0, 13.0, 0.1, -0.3) == pytest.approx(0.05 * 0.4 / 3)


@pytest.mark.parametrize("q_new, q_side", [(-20.0, 13.0), (13.0, -20.0), (None, 8.0)])
def test_q_band_is_undefined_where_a_code_oscillates(q_new, q_side):
    assert code_settling.q_band(q_new, q_side, 0.1, -0.3) is None


def test_q_band_refuses_two_equal_codes():
    with pytest.raises(ValueError):
        code_settling.q_band(8.0, 8.0, -1.7, -1.9)


def record(step=3e-3, tau=0.2e-6, tune=1.53):
    time = np.linspace(0, 12e-6, 12001)
    after = np.clip(time - code_settling.STEP_AT, 0, None)
    aux = 1.5 + step * (1 - np.exp(-after / tau))
    return time, aux, np.full_like(time, tune)


def finals(step=3e-3, tune=1.53):
    """rail_aux and delta in % at the new code's operating point."""
    return 1.5 + step, 100 * ((1.5 + step) / tune - 1)


def test_settle_times_of_an_exponential_step():
    time, aux, tune = record()
    final = aux[-1]

    # rail within 0.1 % of 1.503 V, delta within 0.01 % of its final value
    rail_expected = 0.2e-6 * math.log(3e-3 / (1e-3 * final))
    delta_expected = 0.2e-6 * math.log(3e-3 / (1e-4 * 1.53))
    rail, q = code_settling.settle_times(time, aux, tune, *finals(), 0.01)
    assert rail == pytest.approx(rail_expected, abs=2e-9)
    assert q == pytest.approx(delta_expected, abs=2e-9)


def test_settle_times_follow_the_time_constant():
    time, aux, tune = record(tau=0.2e-6)
    slow_time, slow_aux, slow_tune = record(tau=0.4e-6)
    fast = code_settling.settle_times(time, aux, tune, *finals(), 0.01)
    slow = code_settling.settle_times(slow_time, slow_aux, slow_tune, *finals(), 0.01)
    assert slow[0] == pytest.approx(2 * fast[0], rel=0.01)
    assert slow[1] == pytest.approx(2 * fast[1], rel=0.01)


def test_settle_times_without_a_q_band():
    time, aux, tune = record(step=-3e-3)
    rail, q = code_settling.settle_times(time, aux, tune, *finals(step=-3e-3), None)
    assert rail > 0 and q is None


def test_settle_times_refuse_a_record_that_has_not_settled():
    time, aux, tune = record(tau=5e-6)
    with pytest.raises(ValueError):
        code_settling.settle_times(time, aux, tune, *finals(), 0.01)


def test_settle_times_refuse_a_record_that_ends_at_another_code():
    time, aux, tune = record()
    with pytest.raises(ValueError):
        code_settling.settle_times(time, aux, tune, *finals(step=6e-3), None)


def test_settle_times_refuse_a_garbled_record():
    time, aux, tune = record()
    aux[100] = np.nan
    with pytest.raises(ValueError):
        code_settling.settle_times(time, aux, tune, *finals(), 0.01)
