"""Searches against functions with known answers."""

import pytest

import filter_bench


def f0_of_vtune(vtune):
    return 200.0 + 150.0 * (vtune - 1.5) + 20.0 * (vtune - 1.5) ** 2


def test_solve_rising_finds_known_root():
    point, value, count = filter_bench.solve_rising(f0_of_vtune, 1.2, 1.8, 200.0, 0.01, 30)
    assert point == pytest.approx(1.5, abs=1e-4)
    assert value == pytest.approx(200.0, abs=0.01)
    assert count <= 10


def test_solve_rising_refuses_a_target_out_of_range():
    with pytest.raises(filter_bench.SearchError):
        filter_bench.solve_rising(f0_of_vtune, 1.2, 1.8, 300.0, 0.01, 30)


def test_solve_rising_stops_at_its_count():
    with pytest.raises(filter_bench.SearchError):
        filter_bench.solve_rising(lambda x: x ** 9, 0.0, 2.0, 1.0, 1e-12, 5)


def test_solve_secant_finds_known_root_from_a_near_point():
    point, value, count, slope = filter_bench.solve_secant(f0_of_vtune, 1.52, 120.0, 200.0, 0.01, 6,
                                                              (1.2, 1.8))
    assert point == pytest.approx(1.5, abs=1e-4)
    assert value == pytest.approx(200.0, abs=0.01)
    assert count <= 4
    assert slope == pytest.approx(150.0, rel=0.01)


def test_solve_secant_takes_one_evaluation_at_the_root():
    calls = []
    point, _, count, _ = filter_bench.solve_secant(lambda x: calls.append(x) or f0_of_vtune(x), 1.5, 150.0,
                                                200.0, 0.01, 6, (1.2, 1.8))
    assert (point, count, calls) == (1.5, 1, [1.5])


@pytest.mark.parametrize("start, slope, count", [(1.79, 1.0, 6), (1.5, -150.0, 6), (1.2, 150.0, 1)])
def test_solve_secant_gives_up(start, slope, count):
    # a step out of range, a falling slope, and a count spent before the tolerance
    with pytest.raises(filter_bench.SearchError):
        filter_bench.solve_secant(f0_of_vtune, start, slope, 190.0 if start == 1.5 else 200.0, 1e-9, count,
                                  (1.2, 1.8))


def inverse_q(code):
    return 0.2 - 0.01 * code


def test_nearest_code_known():
    code, q, seen = filter_bench.nearest_code(inverse_q, range(16), 8.0)
    assert code == 7
    assert q == pytest.approx(1 / 0.13)
    assert len(seen) <= 6


@pytest.mark.parametrize("target, expected", [(1 / 0.2, 0), (1 / 0.155, 4), (1 / 0.145, 5)])
def test_nearest_code_unequal_neighbours_both_ways(target, expected):
    assert filter_bench.nearest_code(inverse_q, range(16), target)[0] == expected


def test_nearest_code_skips_codes_past_oscillation():
    code, q, _ = filter_bench.nearest_code(lambda c: 0.13 - 0.02 * c, range(16), 8.0)
    assert code == 0
    assert q == pytest.approx(1 / 0.13)


def test_nearest_code_fails_when_every_code_oscillates():
    with pytest.raises(filter_bench.SearchError):
        filter_bench.nearest_code(lambda c: -0.01 - c, range(16), 8.0)


def test_crossing_value_between_codes():
    inverse = {code: inverse_q(code) for code in (6, 7, 8)}
    deltas = {code: -3.0 + 0.2 * code for code in inverse}
    # 1/Q = 0.125 lies half way from code 7 (0.13) to code 8 (0.12)
    assert filter_bench.crossing_value(inverse, deltas, 8.0) == pytest.approx(-1.5)


@pytest.mark.parametrize("order", [(9, 10), (10, 9)])
def test_crossing_value_unequal_steps_either_order(order):
    inverse = {order[0]: inverse_q(order[0]), order[1]: inverse_q(order[1])}
    deltas = {9: -1.0, 10: -0.4}
    # 1/Q of 0.1075 is a quarter of the way from code 9 (0.11) to code 10 (0.10)
    assert filter_bench.crossing_value(inverse, deltas, 1 / 0.1075) == pytest.approx(-0.85)


def test_crossing_value_extrapolates_past_the_end():
    inverse = {0: 0.11, 1: 0.10}
    deltas = {0: -4.0, 1: -3.6}
    assert filter_bench.crossing_value(inverse, deltas, 1 / 0.13) == pytest.approx(-4.8)


def test_crossing_value_needs_two_codes():
    with pytest.raises(filter_bench.SearchError):
        filter_bench.crossing_value({3: 0.12}, {3: -2.0}, 8.0)
