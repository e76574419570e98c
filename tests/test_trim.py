import math

import pytest

from pienotch import trim

PAIR, DEFAULT = (2, 9), (4, 0)
COLD, HOT = (-20.0, 1.71), (85.0, 1.89)


def sweeps(cold, hot):
    return {COLD: {PAIR: {"ir_db": cold}, DEFAULT: {"ir_db": 40.0}},
            HOT: {PAIR: {"ir_db": hot}, DEFAULT: {"ir_db": 41.0}}}


def test_worst_condition_is_found_in_either_order():
    assert trim.worst_over(sweeps(31.5, 44.0), PAIR) == (COLD, 31.5)
    assert trim.worst_over(sweeps(44.0, 31.5), PAIR) == (HOT, 31.5)


def test_each_pair_is_judged_on_its_own_figures():
    assert trim.worst_over(sweeps(31.5, 44.0), DEFAULT) == (COLD, 40.0)


def test_condition_without_the_pair_fails():
    broken = sweeps(31.5, 44.0)
    del broken[HOT][PAIR]
    with pytest.raises(KeyError):
        trim.worst_over(broken, PAIR)


def test_no_condition_fails():
    with pytest.raises(ValueError):
        trim.worst_over({}, PAIR)


def test_garbled_figure_fails():
    with pytest.raises(ValueError):
        trim.worst_over(sweeps(math.nan, 44.0), PAIR)
