"""DAC bench measurement tests"""

import numpy as np
import pytest

from benches import dac
from model import tuning

PS = 1e-12
LSB = 50e-9
BASE = 100e-6


def linear_currents(bad=None):
    """DC table of a linear DAC, with an optional (code, current error)."""
    table = {code: (BASE + LSB * code, 1.1) for code in range(tuning.TOP_CODE + 1)}
    if bad is not None:
        code, error = bad
        table[code] = (table[code][0] + error, 1.1)
    return table


def square_root_fit():
    """Fit for f proportional to the square root of I."""
    x = np.log([100e-6, 110e-6, 120e-6, 130e-6])
    return np.polynomial.Polynomial.fit(x, 0.5 * x, 3)


def test_steps_known_answer():
    # one LSB of 50 nA at 100 uA moves a 20 ns window end by 5 ps under f ~ I^0.5
    steps, moves = dac.code_steps(linear_currents(), [(0, 1)], square_root_fit())
    assert steps[0] == pytest.approx(1.0, rel=1e-9)
    assert moves[0] == pytest.approx(20e-9 * 0.5 * LSB / BASE, rel=1e-3)
    assert moves[0] == pytest.approx(5 * PS, rel=1e-3)


def test_steps_catch_a_double_and_a_reversed_carry():
    high = linear_currents(bad=(512, LSB))
    low = linear_currents(bad=(512, -2 * LSB))
    steps_high, _ = dac.code_steps(high, [(511, 512)], square_root_fit())
    steps_low, moves_low = dac.code_steps(low, [(511, 512)], square_root_fit())
    assert steps_high[0] == pytest.approx(2.0, rel=1e-2)
    assert steps_low[0] == pytest.approx(-1.0, rel=1e-2)
    assert moves_low[0] < 0


def test_steps_keep_pair_order_for_the_worst():
    # the smallest step must be found whether it comes first or last
    table = linear_currents(bad=(32, -LSB / 2))
    for pairs in ([(31, 32), (991, 992)], [(991, 992), (31, 32)]):
        steps, moves = dac.code_steps(table, pairs, square_root_fit())
        assert min(steps) == pytest.approx(0.5, rel=1e-2)
        assert max(steps) == pytest.approx(1.0, rel=1e-2)
        assert min(moves) < max(moves)


def test_steps_divide_a_wide_pair():
    steps, _ = dac.code_steps(linear_currents(), [(0, 4)], square_root_fit())
    assert steps[0] == pytest.approx(1.0, rel=1e-9)


def test_steps_fail_on_a_missing_code():
    table = linear_currents()
    del table[512]
    with pytest.raises(ValueError, match="512"):
        dac.code_steps(table, [(511, 512)], square_root_fit())


def test_steps_fail_without_the_span():
    table = linear_currents()
    del table[tuning.TOP_CODE]
    with pytest.raises(ValueError):
        dac.code_steps(table, [(0, 1)], square_root_fit())


def test_steps_fail_on_a_falling_span():
    table = {code: (BASE - LSB * code, 1.1) for code in range(tuning.TOP_CODE + 1)}
    with pytest.raises(ValueError, match="does not rise"):
        dac.code_steps(table, [(0, 1)], square_root_fit())


def test_steps_fail_on_a_garbled_pair():
    with pytest.raises(ValueError, match="does not rise"):
        dac.code_steps(linear_currents(), [(32, 31)], square_root_fit())
