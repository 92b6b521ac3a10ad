import numpy as np
import pytest

from trim.search import nearest_code, step_pct


def falling(f0_at_zero, ratio):
    """f0 of a bank whose capacitance grows by ratio a code, counting the calls."""
    calls = []

    def f0_of(code):
        calls.append(code)
        return f0_at_zero / (1 + ratio * code)
    return f0_of, calls


@pytest.mark.parametrize("f0_at_zero", [6.4e6, 5.8e6, 5.02e6, 5.06e6, 7.3e6, 7.45e6])
def test_nearest_code(f0_at_zero):
    f0_of, calls = falling(f0_at_zero, 0.008)
    codes = np.arange(64)
    best = int(codes[np.argmin(np.abs(f0_at_zero / (1 + 0.008 * codes) - 5e6))])
    assert nearest_code(f0_of) == best
    assert len(set(calls)) <= 9


def test_nearest_code_out_of_range():
    assert nearest_code(falling(4.5e6, 0.008)[0]) == 0
    assert nearest_code(falling(9e6, 0.008)[0]) == 63


def test_nearest_code_picks_the_closer_neighbour():
    table = {code: 6e6 - code * 0.1e6 for code in range(64)}
    table[10] = 5.04e6
    table[11] = 4.99e6
    for code in range(11):
        table[code] = max(table[code], 5.04e6 + (10 - code) * 1e3)
    for code in range(12, 64):
        table[code] = min(table[code], 4.99e6 - (code - 11) * 1e3)
    assert nearest_code(table.__getitem__) == 11
    table[10], table[11] = 5.005e6, 4.96e6
    assert nearest_code(table.__getitem__) == 10


@pytest.mark.parametrize("below, above, expected", [(5.10e6, 4.98e6, 2.0), (5.01e6, 4.90e6, 2.0)])
def test_step_takes_the_larger_side(below, above, expected):
    table = {19: below, 20: 5.0e6, 21: above}
    assert step_pct(table.__getitem__, 20) == pytest.approx(expected)


def test_step_at_the_ends():
    table = {0: 6.0e6, 1: 5.94e6, 62: 4.02e6, 63: 4.0e6}
    assert step_pct(table.__getitem__, 0) == pytest.approx(1.0)
    assert step_pct(table.__getitem__, 63) == pytest.approx(0.5)
