"""tools/grid_study.py's reading of candidate grids, on made-up surfaces.

Hand check: f = 0.1 (ln x)^2 ns, the same at every load, on a dense grid
of 1 to 100 with 10 in the middle.  The candidate with one step on each
side holds x = 1, 10 and 100; read bilinearly at 10^0.25 = 1.7783 it
gives 0 + 0.7783 / 9 x 0.53019 = 0.045848 ns against 0.1 x 0.57565^2 =
0.033137 ns, 12.7 ps off, 6.356 times the 2 ps that stand in for 5% of
so small a figure.  No other reading is as far off (at 10^0.75: 1.73
times; at 10^1.25: 3.88 times).
"""

import math

import pytest

import grid_study as study


def dense_axis(first, mid, last):
    return study.axis(first, mid, last, study.DENSE_STEPS, study.DENSE_STEPS)


def test_axis_keeps_the_ends_and_the_middle():
    got = study.axis(0.01, 0.1225, 1.5, 4, 10)
    assert len(got) == 15 and (got[0], got[4], got[-1]) == (0.01, 0.1225, 1.5)
    assert got[2] == pytest.approx(math.sqrt(0.01 * 0.1225))


def test_cubic_is_exact_for_a_cubic_in_log():
    xs = dense_axis(1.0, 10.0, 100.0)
    f = lambda x: 1 + 2 * math.log(x) - 0.5 * math.log(x) ** 2 + 0.1 * math.log(x) ** 3
    for x in (1.3, 7.7, 55.0, 100.0):
        assert study.cubic(xs, [f(v) for v in xs], x) == pytest.approx(f(x), rel=1e-9)


def test_bilinear_by_hand():
    # rows 1 2 / 3 5 at a quarter of the slews and three quarters of the loads
    assert study.bilinear([0.1, 0.3], [0.01, 0.02], [[1, 2], [3, 5]], 0.15, 0.0175) == pytest.approx(2.4375)


def test_between_takes_four_steps_of_each_interval():
    assert study.between([1.0, 16.0]) == pytest.approx([1.0, 2.0, 4.0, 8.0, 16.0])


def test_worst_of_a_bilinear_surface_is_nothing():
    xs, ys = dense_axis(0.01, 0.1, 1.5), dense_axis(0.0005, 0.008, 0.13)
    rows = [[0.02 + 0.3 * x + 4 * y + 10 * x * y for y in ys] for x in xs]
    assert study.worst(xs, ys, rows, (2, 2, 2, 2))[0] == pytest.approx(0, abs=1e-6)


def test_worst_by_hand():
    xs, ys = dense_axis(1.0, 10.0, 100.0), dense_axis(0.001, 0.01, 0.1)
    rows = [[0.1 * math.log(x) ** 2 for _ in ys] for x in xs]
    share, x, _ = study.worst(xs, ys, rows, (1, 1, 1, 1))
    assert (share, x) == (pytest.approx(6.356, rel=1e-3), pytest.approx(10 ** 0.25))


@pytest.mark.parametrize("one, other", [([[1.0, 4.0]], [[2.0, 3.0]]), ([[2.0, 3.0]], [[1.0, 4.0]])])
def test_slowest_side_state_in_either_order(one, other):
    assert study.slowest(one, other) == [[2.0, 4.0]]


def test_missing_netlist_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(study, "ROOT", tmp_path)
    (tmp_path / "cells").mkdir()
    (tmp_path / "signoff").mkdir()
    root = study.Path(study.__file__).resolve().parents[1]
    for part in ("cells/ndl__clamplo_1.toml", "signoff/nodomainleak.limits.toml"):
        (tmp_path / part).write_text((root / part).read_text())
    with pytest.raises(FileNotFoundError, match="build/extracted/ndl__clamplo_1.spice"):
        study.dense("ndl__clamplo_1", "tt_025C_1v80", "SLEEP->X", 0)
