"""Measurement code of the datasheet curves against known answers."""

import numpy as np
import pytest

import filter_bench


# noise shares by block
POWERS = {"xdut.xcore.xota_a1.m1": 6e-18, "xdut.xcoupler.r1": 1e-18, "xload.xgm1_1.m2": 2e-18,
          "xdut.xreg_tune.m3": 1e-18}
BLOCKS = {"core": ("xdut.xcore.",), "coupler": ("xdut.xcoupler.",), "rails": ("xdut.xreg_",)}


def test_block_shares_known():
    shares = filter_bench.block_shares(POWERS, BLOCKS)
    assert shares == pytest.approx({"core": 60.0, "coupler": 10.0, "rails": 10.0, "other": 20.0})


def test_block_shares_refuses_a_device_in_two_blocks():
    with pytest.raises(ValueError):
        filter_bench.block_shares(POWERS, {**BLOCKS, "all": ("xdut.",)})


@pytest.mark.parametrize("powers", [{}, {"a": -1.0}, {"a": float("nan")}, {"a": 0.0}])
def test_block_shares_refuses_bad_input(powers):
    with pytest.raises(ValueError):
        filter_bench.block_shares(powers, BLOCKS)


# crossing of a level
def test_level_crossing_known():
    vtune = np.linspace(1.2, 1.8, 13)
    f0 = 90 + 330 * (vtune - 1.2)
    assert filter_bench.level_crossing(vtune, f0, 200.0) == pytest.approx(1.2 + 110 / 330, abs=1e-9)
    assert filter_bench.level_crossing(vtune, f0, 90.0) == pytest.approx(1.2)


@pytest.mark.parametrize("damage", ["outside", "falling_x", "nan"])
def test_level_crossing_refuses_bad_input(damage):
    x = np.linspace(1.2, 1.8, 7)
    y = 100 + 200 * (x - 1.2)
    level = 150.0
    if damage == "outside":
        level = 300.0
    elif damage == "falling_x":
        x = x[::-1]
    else:
        y[3] = np.nan
    with pytest.raises(ValueError):
        filter_bench.level_crossing(x, y, level)


# code window
def test_code_window_known():
    codes = np.arange(16)
    q = 5.0 + 0.4 * codes
    first, last, oscillating = filter_bench.code_window(codes, q, 6.5, 9.5)
    assert (first, last, oscillating) == (4, 11, [])


def test_code_window_marks_negative_q():
    codes = np.arange(16)
    inverse = 0.2 - 0.014 * codes
    first, last, oscillating = filter_bench.code_window(codes, 1 / inverse, 6.5, 9.5)
    assert (first, last) == (4, 6)
    assert oscillating == [15]


@pytest.mark.parametrize("damage", ["none_inside", "falling", "short", "zero"])
def test_code_window_refuses_bad_input(damage):
    codes = np.arange(16, dtype=float)
    q = 5.0 + 0.4 * codes
    if damage == "none_inside":
        q = q + 20
    elif damage == "falling":
        q = q[::-1]
    elif damage == "short":
        codes = codes[:-1]
    else:
        q[3] = 0.0
    with pytest.raises(ValueError):
        filter_bench.code_window(codes, q, 6.5, 9.5)


# slope of IM3 against level
def test_log_slope_of_a_third_order_product():
    level = np.array([5.0, 10.0, 20.0, 40.0])
    im3 = -40 + 2 * 20 * np.log10(level / 20)
    assert filter_bench.log_slope(level, im3) == pytest.approx(2.0, abs=1e-9)
    assert filter_bench.log_slope(level[::-1], im3[::-1]) == pytest.approx(2.0, abs=1e-9)


@pytest.mark.parametrize("level", [[5.0, 5.0, 5.0], [0.0, 10.0, 20.0], [5.0, 10.0]])
def test_log_slope_refuses_bad_input(level):
    with pytest.raises(ValueError):
        filter_bench.log_slope(np.array(level), np.linspace(-60, -40, len(level)))


# point tables
def test_points_round_trip(tmp_path):
    path = tmp_path / "law_points.txt"
    filter_bench.write_points(path, ("vtune_v", "f0_mhz"), [(1.2, 88.5), (1.8, 288.2)])
    points = filter_bench.read_points(path, ("f0_mhz", "vtune_v"))
    assert points["f0_mhz"] == pytest.approx([88.5, 288.2])
    assert points["vtune_v"] == pytest.approx([1.2, 1.8])


def test_write_points_refuses_rows_that_do_not_fit(tmp_path):
    with pytest.raises(ValueError):
        filter_bench.write_points(tmp_path / "a.txt", ("x", "y"), [(1.0, 2.0, 3.0)])
    with pytest.raises(ValueError):
        filter_bench.write_points(tmp_path / "b.txt", ("x", "y"), [(1.0, float("nan"))])


@pytest.mark.parametrize("text", ["", "1 2\n", "# x y\n", "# x y\n1 2\n3\n", "# x y\n1 two\n", "# x z\n1 2\n"])
def test_read_points_refuses_garbled_tables(tmp_path, text):
    path = tmp_path / "points.txt"
    path.write_text(text)
    with pytest.raises(ValueError):
        filter_bench.read_points(path, ("x", "y"))


def test_read_points_fails_on_a_missing_table(tmp_path):
    with pytest.raises(OSError):
        filter_bench.read_points(tmp_path / "none.txt", ("x",))
