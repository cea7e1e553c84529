"""Both trim procedures against a stand-in filter of known Q, and the Monte Carlo weights."""

import math
import sys
from pathlib import Path

import numpy as np
import pytest

import filter_bench

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))
import gmc_bpf_model as model  # noqa: E402
import records  # noqa: E402

CORNER_TEMP = 85.0
CORNER_VDD = 3.0


def linear_q(code, temp, vdd):
    """Q that rises with the code, and falls with temperature and supply away from the trim point."""
    return 6.0 + 0.25 * code - 0.01 * (temp - 27.0) - 0.5 * (vdd - 3.3)


class StandIn:
    """The Filter interface of the trim procedure, over a known Q(code, temperature, supply)."""

    def __init__(self, q_law, offset_after_corner=0.0):
        self.q_law = q_law
        self.params = {}
        self.temp = None
        self.evaluations = 0
        self.sets = []
        self.tunes = []
        self.offset_after_corner = offset_after_corner
        self.corner_seen = False

    def condition(self):
        temp = CORNER_TEMP if self.temp is None else self.temp
        return temp, self.params["vdd"], self.params["code"]

    def set(self, temp=None, **params):
        self.params.update(params)
        self.temp = temp
        self.sets.append((temp, dict(self.params)))
        if temp is None:
            self.corner_seen = True

    def response(self):
        self.evaluations += 1
        temp, vdd, code = self.condition()
        q = self.q_law(code, temp, vdd)
        return {"q": q, "gain_db": 20 * math.log10(abs(q)) - 6.7, "f0": 200e6}

    def tune(self, near=None):
        self.tunes.append(self.condition())
        self.params["vtune_v"] = 1.5
        return 1.5, self.response()

    def delta(self):
        return 0.01 * self.params["code"]

    def offset(self):
        return 2e-6 + (self.offset_after_corner if self.corner_seen else 0.0)


def run_trim(q_law, **options):
    stand_in = StandIn(q_law, **options)
    return filter_bench.trim(stand_in, CORNER_VDD), stand_in


def test_search_runs_only_at_the_trim_condition():
    figures, stand_in = run_trim(linear_q)
    search, corner = stand_in.tunes[:-1], stand_in.tunes[-1]
    assert len(search) >= 4
    assert all(temp == 27.0 and vdd == 3.3 for temp, vdd, _ in search)
    assert corner == (CORNER_TEMP, CORNER_VDD, 8)
    assert figures["code"] == 8
    assert figures["trim_q"] == pytest.approx(8.0)
    assert figures["q"] == pytest.approx(linear_q(8, CORNER_TEMP, CORNER_VDD))


def test_corner_keeps_the_trim_code_and_only_moves_vtune():
    _, stand_in = run_trim(linear_q)
    last_search = [params for temp, params in stand_in.sets if temp == 27.0][-1]
    corner = [params for temp, params in stand_in.sets if temp is None][0]
    assert corner["code"] == last_search["code"]
    assert corner["vdd"] == CORNER_VDD


@pytest.mark.parametrize("above, expected", [(0.11, 7), (0.09, 8)])
def test_nearest_code_on_both_sides_of_the_midpoint(above, expected):
    # code 7 lies 0.10 below the target; code 8 lies 'above' over it, so the nearer one is kept
    target = filter_bench.TARGET_Q

    def q_law(code, temp, vdd):
        if code <= 7:
            return target - 0.1 - 0.2 * (7 - code)
        return target + above + 0.2 * (code - 8)

    figures, _ = run_trim(q_law)
    assert figures["code"] == expected


def test_a_nan_q_stops_the_trim():
    def q_law(code, temp, vdd):
        return math.nan if code == 8 else linear_q(code, temp, vdd)

    with pytest.raises(filter_bench.SearchError):
        run_trim(q_law)


def test_a_changed_mismatch_draw_stops_the_trim():
    with pytest.raises(filter_bench.SimulationError):
        run_trim(linear_q, offset_after_corner=5e-6)


def test_a_kept_draw_reports_its_repeat():
    figures, _ = run_trim(linear_q)
    assert figures["repeat_q_change"] == pytest.approx(0.0)
    assert figures["repeat_offset_uv"] == pytest.approx(figures["trim_offset_uv"])


# the model's trim, with tune and natural replaced by a known Q(code)

def model_trim(monkeypatch, q_of_code):
    calls = []

    def tune(family, law, code, target_f0=200e6):
        calls.append(code)
        return 1.4 + 0.01 * code, code

    monkeypatch.setattr(model, "tune", tune)
    monkeypatch.setattr(model, "natural", lambda code: {"f0": 200e6, "q": q_of_code(code)})
    return model.trim(None, None), calls


@pytest.mark.parametrize("above, expected", [(0.11, 7), (0.09, 8)])
def test_model_trim_nearest_on_both_sides(monkeypatch, above, expected):
    target = model.TARGET_Q

    def q_of_code(code):
        return target - 0.1 - 0.2 * (7 - code) if code <= 7 else target + above + 0.2 * (code - 8)

    (code, rail, q), _ = model_trim(monkeypatch, q_of_code)
    assert code == expected
    assert rail == pytest.approx(1.4 + 0.01 * expected)
    assert q == pytest.approx(q_of_code(expected))


def test_model_and_bench_trim_to_one_target():
    assert model.TARGET_Q == filter_bench.TARGET_Q


def test_model_trim_bisects(monkeypatch):
    _, calls = model_trim(monkeypatch, lambda code: 6.0 + 0.25 * code)
    assert len(calls) <= 6
    assert len(set(calls)) == len(calls)


def test_model_trim_counts_oscillating_codes_as_above(monkeypatch):
    (code, _, q), _ = model_trim(monkeypatch, lambda code: 7.5 + 0.1 * code if code < 6 else -3.0)
    assert code == 5
    assert q == pytest.approx(8.0)


def test_model_trim_stops_on_a_nan_q(monkeypatch):
    with pytest.raises(model.ModelError):
        model_trim(monkeypatch, lambda code: math.nan if code == 8 else 6.0 + 0.25 * code)


# Monte Carlo weights

def test_weights_reproduce_the_sample_mean_and_covariance():
    samples = np.array([[1.0, 2.0], [3.0, 1.0], [2.0, 5.0], [6.0, 3.0], [4.0, 4.0]])
    rng = np.random.default_rng(7)
    draws = np.array([records.sample_weights(rng, len(samples)) @ samples for _ in range(40000)])
    assert draws.mean(axis=0) == pytest.approx(samples.mean(axis=0), abs=0.05)
    assert np.cov(draws.T) == pytest.approx(np.cov(samples.T), rel=0.05, abs=0.05)


def test_weights_sum_to_one():
    rng = np.random.default_rng(3)
    for count in (2, 5, 10):
        assert records.sample_weights(rng, count).sum() == pytest.approx(1.0)
