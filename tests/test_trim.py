import itertools
import math

import numpy as np
import pytest

from pienotch import rf, trim

PAIR, DEFAULT = (2, 9), (4, 0)
COLD, HOT = (-20.0, 1.71), (85.0, 1.89)
FREQ = np.linspace(1.3e9, 2.6e9, 261)
ALL_F, ALL_Q = range(0, 8), range(0, 16)


def sweeps(cold, hot):
    return {COLD: {PAIR: {"ir_db": cold}, DEFAULT: {"ir_db": 40.0}},
            HOT: {PAIR: {"ir_db": hot}, DEFAULT: {"ir_db": 41.0}}}


# WORST CONDITION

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


# SYNTHETIC PARTS

class Part:
    """S21 of a part whose notch falls by step_hz for each F code and whose depth peaks at best_q.

    The notch is a dip in dB, Gaussian in frequency, on a gain that rises towards
    the band, so the least in-band rejection peaks where the notch covers the image
    band best. best_f may lie between codes, and tilt_hz moves the notch with Q.
    """

    def __init__(self, best_f, best_q, depth_db=30.0, step_hz=60e6, width_hz=200e6, tilt_hz=0.0,
                 q_loss_db=3.5):
        self.best_f, self.best_q, self.depth_db = best_f, best_q, depth_db
        self.step_hz, self.width_hz, self.tilt_hz, self.q_loss_db = step_hz, width_hz, tilt_hz, q_loss_db
        self.calls = []

    def notch_hz(self, pair):
        fcode, qcode = pair
        return sum(trim.IMAGE) / 2 + (self.best_f - fcode) * self.step_hz + (qcode - 8) * self.tilt_hz

    def s21(self, pair):
        fcode, qcode = pair
        depth = self.depth_db - self.q_loss_db * ((qcode - self.best_q) / 8) ** 2
        gain_db = 20.0 - 12.0 * ((FREQ - 2.44e9) / 1.1e9) ** 2
        dip_db = depth * np.exp(-((FREQ - self.notch_hz(pair)) / self.width_hz) ** 2)
        return 10 ** ((gain_db - dip_db) / 20) * np.exp(-2j * np.pi * FREQ * 0.3e-9)

    def measure(self, pair):
        self.calls.append(pair)
        return FREQ.copy(), self.s21(pair)

    def exhaustive(self, allowed_f=ALL_F, allowed_q=ALL_Q):
        table = {pair: rf.least_rejection_db(FREQ, self.s21(pair), band=trim.BAND)
                 for pair in itertools.product(allowed_f, allowed_q)}
        return rf.pick_max(table)


def run(part, allowed_f=ALL_F, allowed_q=ALL_Q, pass_limit=None):
    result = trim.search(part.measure, allowed_f, allowed_q, "corner tt, sample 3", pass_limit)
    best_pair, best_db = part.exhaustive(allowed_f, allowed_q)
    assert len(part.calls) == len(set(part.calls)) == result.measurements <= trim.MAX_MEASUREMENTS
    assert result.pair in part.calls
    assert all(f in allowed_f and q in allowed_q for f, q in part.calls)
    assert result.ir_db == pytest.approx(rf.least_rejection_db(FREQ, part.s21(result.pair), band=trim.BAND))
    return result, best_pair, best_db


# PICK

@pytest.mark.parametrize("best_f", [0, 3, 7])
@pytest.mark.parametrize("best_q", [0, 8, 15])
def test_pick_matches_the_exhaustive_best(best_f, best_q):
    part = Part(best_f, best_q)
    result, best_pair, best_db = run(part, pass_limit=trim.PASS_LIMIT_DB)
    assert best_pair == (best_f, best_q)
    assert result.ir_db >= best_db - 0.5
    assert result.pair == best_pair


@pytest.mark.parametrize("best_f", np.arange(-0.4, 7.45, 0.3))
@pytest.mark.parametrize("best_q", [0, 2, 5, 8, 11, 15])
@pytest.mark.parametrize("tilt_hz", [-3e6, -1.5e6, 0.0, 1.5e6, 3e6])
def test_pick_between_codes(best_f, best_q, tilt_hz):
    result, _, best_db = run(Part(best_f, best_q, tilt_hz=tilt_hz))
    assert result.ir_db >= best_db - 0.5


@pytest.mark.parametrize("step_hz", [30e6, 45e6, 90e6])
@pytest.mark.parametrize("best_f", [0.2, 3.5, 6.8])
def test_pick_with_other_bank_steps(step_hz, best_f):
    result, _, best_db = run(Part(best_f, 8, step_hz=step_hz))
    assert result.ir_db >= best_db - 0.5


SMALLER = [
    (range(1, 7), range(2, 14), 3, 8),
    (range(1, 7), range(2, 14), 2.4, 3),
    (range(1, 7), range(2, 14), 4.6, 14),
    (range(2, 6), range(0, 9), 3, 8),
    (range(2, 6), range(0, 9), 2.4, 3),
    (range(2, 6), range(0, 9), 4.6, 14),
    (range(2, 6), range(0, 9), 5.6, 8),
    (range(3, 4), range(0, 16), 3.2, 8),
    (range(0, 8), range(5, 6), 2.4, 3),
    (range(0, 8), range(5, 6), 4.6, 14),
    (range(2, 5), range(10, 16), 1.7, 8),
    (range(2, 5), range(10, 16), 4.6, 3),
]


@pytest.mark.parametrize("allowed_f, allowed_q, best_f, best_q", SMALLER)
def test_pick_stays_inside_a_smaller_range(allowed_f, allowed_q, best_f, best_q):
    result, _, best_db = run(Part(best_f, best_q), allowed_f, allowed_q)
    assert result.ir_db >= best_db - 0.5


# Listed misses: on a notch whose rejection falls about 11 dB for each F code off
# the best (twice what the amplifier shows) and that Q moves by 3 MHz a code
# (twice the amplifier's), the rejection forms a diagonal ridge with a second
# maximum, and the search can stop there, up to 2 dB short of the exhaustive pick.
@pytest.mark.xfail(reason="a steep diagonal ridge holds a second maximum that the search can stop on",
                   strict=True)
@pytest.mark.parametrize("best_f, best_q, tilt_hz", [(0.5, 5, -3e6), (0.8, 0, 3e6), (2.3, 0, -3e6),
                                                     (2.6, 5, 3e6)])
def test_pick_on_a_steep_ridge(best_f, best_q, tilt_hz):
    result, _, best_db = run(Part(best_f, best_q, tilt_hz=tilt_hz, width_hz=120e6))
    assert result.ir_db >= best_db - 0.5


def test_notch_direction_and_order_matter():
    # A swapped F direction or a code off by one loses several dB on these parts.
    for best_f in (1, 6):
        part = Part(best_f, 8)
        table = {fcode: rf.least_rejection_db(FREQ, part.s21((fcode, 8)), band=trim.BAND) for fcode in ALL_F}
        assert max(table[best_f - 1], table[best_f + 1]) < table[best_f] - 3.0
        result, _, _ = run(Part(best_f, 8))
        assert result.pair[0] == best_f


# PART REJECTED

@pytest.mark.parametrize("best_f, where", [(-3, "below"), (10.5, "above")])
def test_notch_outside_the_bank_is_rejected(best_f, where):
    part = Part(best_f, 8)
    with pytest.raises(trim.PartRejected, match=f"corner tt, sample 3.*{where} the image band") as caught:
        trim.search(part.measure, ALL_F, ALL_Q, "corner tt, sample 3")
    assert caught.value.pair in part.calls
    assert len(part.calls) <= trim.MAX_MEASUREMENTS


def test_part_between_20_db_and_the_pass_limit_is_rejected():
    # Scale the notch until the exhaustive best lies halfway between 20 dB and the limit.
    target = (20.0 + trim.PASS_LIMIT_DB) / 2
    depth = 30.0
    for _ in range(40):
        best_pair, best_db = Part(3, 8, depth_db=depth).exhaustive()
        depth += (target - best_db) * 1.2
    assert 20.0 < best_db < trim.PASS_LIMIT_DB - 1.0
    part = Part(3, 8, depth_db=depth)
    with pytest.raises(trim.PartRejected, match="corner tt, sample 3.*pass limit") as caught:
        trim.search(part.measure, ALL_F, ALL_Q, "corner tt, sample 3")
    assert caught.value.pair == best_pair
    assert caught.value.ir_db == pytest.approx(best_db)
    assert f"F = {best_pair[0]}, Q = {best_pair[1]}" in str(caught.value)


def test_rejected_part_is_a_simulation_failure():
    assert issubclass(trim.PartRejected, trim.sim.SimulationError)


# GARBLED MEASUREMENTS

def garbled(change, at_call):
    part = Part(3, 8)

    def measure(pair):
        freq, s21 = part.measure(pair)
        return change(freq, s21) if len(part.calls) == at_call else (freq, s21)
    return measure


def with_nan(freq, s21):
    s21[100] = complex(math.nan, 0.0)
    return freq, s21


GARBLED = {
    "nan": with_nan,
    "short": lambda freq, s21: (freq, s21[:-1]),
    "other grid": lambda freq, s21: (freq + 1e6, s21),
    "empty": lambda freq, s21: (freq[:0], s21[:0]),
    "two points": lambda freq, s21: (freq[:2], s21[:2]),
    "zero": lambda freq, s21: (freq, s21 * 0.0),
}


@pytest.mark.parametrize("at_call", [1, 4])
@pytest.mark.parametrize("name", GARBLED)
def test_garbled_measurement_fails(name, at_call):
    with pytest.raises(trim.GarbledMeasurement):
        trim.search(garbled(GARBLED[name], at_call), ALL_F, ALL_Q, "corner tt")


def test_garbled_measurement_fails_the_bench():
    assert issubclass(trim.GarbledMeasurement, ValueError)


# BUDGET

def test_seventeenth_measurement_fails():
    part = Part(3, 8)
    tester = trim.Tester(part.measure, set(itertools.product(ALL_F, ALL_Q)), trim.MAX_MEASUREMENTS)
    for pair in list(itertools.product(ALL_F, ALL_Q))[:trim.MAX_MEASUREMENTS]:
        tester.take(pair)
    with pytest.raises(trim.TooManyMeasurements):
        tester.take((7, 15))
    assert len(part.calls) == trim.MAX_MEASUREMENTS


def test_pair_outside_the_range_is_never_measured():
    part = Part(3, 8)
    tester = trim.Tester(part.measure, {(3, 8)}, trim.MAX_MEASUREMENTS)
    with pytest.raises(ValueError, match="outside the allowed range"):
        tester.take((3, 9))
    assert part.calls == []


def test_small_budget_returns_a_measured_pair():
    part = Part(3.4, 12)
    result = trim.search(part.measure, ALL_F, ALL_Q, "corner tt", pass_limit=None, budget=6)
    assert result.measurements == len(part.calls) <= 6
    assert result.pair in part.calls


def test_empty_range_fails():
    with pytest.raises(ValueError):
        trim.search(Part(3, 8).measure, range(0), ALL_Q)
