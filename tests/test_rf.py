"""Tests of the RF measurements, on known answers and on ngspice runs."""

from __future__ import annotations

import math
from pathlib import Path

import numpy as np
import pytest

from pienotch.rawfile import read_figures, read_plot
from pienotch.rf import (
    BOLTZMANN,
    NoCompressionError,
    db10,
    db20,
    ip1db_dbm,
    least_rejection_at,
    least_rejection_db,
    max_in_band_db,
    min_in_band,
    min_in_band_db,
    noise_figure_db,
    noise_figure_db_from_spectrum,
    pick_max,
    pick_min,
    rejection_curve_db,
    rollett_k,
    stability_delta,
    tone_amplitude,
    tone_phasor,
    value_at,
)

CASES = Path(__file__).resolve().parent / "cases"
Z0 = 50.0
F0 = 2.44e9
BAND = (2.40e9, 2.48e9)


# ------------------------------------------------------------ helpers


def fill_template(name: str, **fields: object) -> str:
    """Text of tests/cases/<name> with every @KEY@ replaced by fields[KEY];
    a field left over or not used is an error."""
    text = (CASES / name).read_text()
    for key, value in fields.items():
        marker = f"@{key}@"
        if marker not in text:
            raise KeyError(f"{name} has no field {marker}")
        text = text.replace(marker, str(value))
    if "@" in text:
        raise KeyError(f"{name} still has an unfilled field after filling")
    return text


def pi_attenuator(loss_db: float, z0: float = Z0) -> tuple[float, float]:
    """(shunt, series) resistors of a pi attenuator matched to z0."""
    k = 10 ** (loss_db / 20)
    return z0 * (k + 1) / (k - 1), z0 * (k * k - 1) / (2 * k)


def s_from_abcd(a, b, c, d, z0: float = Z0) -> np.ndarray:
    """S matrix of a two-port from its ABCD matrix, both ports at z0."""
    den = a + b / z0 + c * z0 + d
    return np.array(
        [
            [(a + b / z0 - c * z0 - d) / den, 2 * (a * d - b * c) / den],
            [2 / den, (-a + b / z0 - c * z0 + d) / den],
        ]
    )


def s_from_y(y: np.ndarray, z0: float = Z0) -> np.ndarray:
    """S matrix from an admittance matrix, both ports at z0."""
    yn = z0 * np.asarray(y, dtype=float)
    eye = np.eye(2)
    return (eye - yn) @ np.linalg.inv(eye + yn)


def run_sp(run_ngspice, template: str, swapped: bool, **fields):
    ports = {"P1": "b", "P2": "a"} if swapped else {"P1": "a", "P2": "b"}
    folder = run_ngspice(fill_template(template, **ports, **fields))
    plot = read_plot(folder / "sp.raw", "sp analysis")
    freq = plot.scale
    np.testing.assert_allclose(freq, np.linspace(2.0e9, 2.8e9, 9))
    return freq, plot


def check_s(freq, plot, expected: np.ndarray) -> None:
    """Simulated S against expected: |S| in dB within 0.01 dB where |S| is
    not small, and each complex entry within 1e-4."""
    for i in range(2):
        for j in range(2):
            name = f"s_{i + 1}_{j + 1}"
            sim = plot[name]
            want = expected[i, j]
            np.testing.assert_allclose(sim, want, atol=1e-4, err_msg=name)
            if abs(want) > 1e-2:
                got_db = value_at(freq, db20(sim), F0)
                assert got_db == pytest.approx(db20(want), abs=0.01), name


# ------------------------------------------------------------ case 1: .sp


@pytest.mark.parametrize("loss_db", [6.0, 10.0])
@pytest.mark.parametrize("swapped", [False, True], ids=["forward", "swapped"])
def test_pi_attenuator_sp(run_ngspice, loss_db, swapped):
    shunt, series = pi_attenuator(loss_db)
    freq, plot = run_sp(
        run_ngspice, "pi_attenuator.spice", swapped, R_SHUNT=shunt, R_SERIES=series
    )
    s21_db = value_at(freq, db20(plot["s_2_1"]), F0)
    assert s21_db == pytest.approx(-loss_db, abs=0.01)
    assert max_in_band_db(freq, plot["s_1_1"], BAND) < -60
    assert max_in_band_db(freq, plot["s_2_2"], BAND) < -60
    a = 1 + series / shunt
    expected = s_from_abcd(a, series, (2 * shunt + series) / shunt**2, a)
    check_s(freq, plot, expected)


@pytest.mark.parametrize("swapped", [False, True], ids=["forward", "swapped"])
def test_l_pad_sp(run_ngspice, swapped):
    """Series 100 ohm then shunt 50 ohm: S21 = 2/7, S11 = 3/7, S22 = -1/7."""
    series, shunt = 100.0, 50.0
    freq, plot = run_sp(
        run_ngspice, "l_pad.spice", swapped, R_SERIES=series, R_SHUNT=shunt
    )
    forward = s_from_abcd(1 + series / shunt, series, 1 / shunt, 1.0)
    np.testing.assert_allclose(forward, [[3 / 7, 2 / 7], [2 / 7, -1 / 7]], atol=1e-12)
    expected = forward[::-1, ::-1] if swapped else forward
    check_s(freq, plot, expected)
    s11_db = value_at(freq, db20(plot["s_1_1"]), F0)
    assert s11_db == pytest.approx(db20(1 / 7 if swapped else 3 / 7), abs=0.01)
    assert value_at(freq, db20(plot["s_2_1"]), F0) == pytest.approx(db20(2 / 7), abs=0.01)


@pytest.mark.parametrize("swapped", [False, True], ids=["forward", "swapped"])
def test_nonreciprocal_sp(run_ngspice, swapped):
    """gm 0.1 S forward, 0.004 S back: S21 and S12 differ by 28 dB, so a
    swapped port shows in S21 itself."""
    gf, gr = 0.1, 0.004
    freq, plot = run_sp(run_ngspice, "vccs_twoport.spice", swapped, GM_FWD=gf, GM_REV=gr)
    forward = s_from_y(np.array([[1 / Z0, gr], [gf, 1 / Z0]]))
    expected = forward[::-1, ::-1] if swapped else forward
    check_s(freq, plot, expected)
    s21_db = value_at(freq, db20(plot["s_2_1"]), F0)
    assert s21_db == pytest.approx(db20(expected[1, 0]), abs=0.01)
    assert abs(db20(forward[1, 0]) - db20(forward[0, 1])) > 20
    # K from the simulation against the textbook formula on the known S.
    k = rollett_k(plot["s_1_1"], plot["s_1_2"], plot["s_2_1"], plot["s_2_2"])
    assert k == pytest.approx(textbook_k(*forward.ravel()), rel=1e-5)


# ------------------------------------------------------------ stability


def textbook_k(s11, s12, s21, s22):
    delta = s11 * s22 - s12 * s21
    return (1 - abs(s11) ** 2 - abs(s22) ** 2 + abs(delta) ** 2) / (2 * abs(s12 * s21))


def test_rollett_k_known_answers():
    # Worked by hand: delta = 0.2 - 0.15 = 0.05, K = 0.5925 / 0.3.
    k = rollett_k(0.5, 0.05, 3.0, 0.4)
    assert k == pytest.approx([1.975], abs=1e-12)
    assert stability_delta(0.5, 0.05, 3.0, 0.4) == pytest.approx([0.05], abs=1e-12)
    # More feedback: delta = 0.2 - 0.6 = -0.4, K = 0.75 / 1.2 < 1.
    k = rollett_k(0.5, 0.2, 3.0, 0.4)
    assert k == pytest.approx([0.625], abs=1e-12)


def test_rollett_k_against_formula_on_complex_values():
    rng = np.random.default_rng(20240601)
    n = 50
    s = [rng.uniform(0.05, 0.9, n) * np.exp(2j * np.pi * rng.uniform(size=n)) for _ in range(4)]
    s[2] = s[2] * 8  # some gain in S21
    k = rollett_k(*s)
    want = textbook_k(*s)
    np.testing.assert_allclose(k, want, rtol=1e-12)
    assert np.any(k > 1) and np.any(k < 1)


def test_rollett_k_rejects_nan():
    with pytest.raises(ValueError, match="non-finite"):
        rollett_k([0.1, np.nan], [0.1, 0.1], [2.0, 2.0], [0.1, 0.1])


# ------------------------------------------------------------ interpolation


def test_value_at():
    freq = np.array([1e9, 2e9, 4e9])
    y = np.array([0.0, 10.0, 30.0])
    assert value_at(freq, y, 1.5e9) == pytest.approx(5.0)
    assert value_at(freq, y, 4e9) == pytest.approx(30.0)
    assert value_at(freq, y, 3e9) == pytest.approx(20.0)
    assert value_at(freq, y + 1j * y, 3e9) == pytest.approx(20 + 20j)
    for f0 in (0.999e9, 4.001e9):
        with pytest.raises(ValueError, match="outside"):
            value_at(freq, y, f0)
    with pytest.raises(ValueError, match="non-finite"):
        value_at(freq, [0.0, np.nan, 1.0], 1.5e9)
    with pytest.raises(ValueError, match="strictly increasing"):
        value_at([1e9, 1e9, 2e9], y, 1.5e9)


def test_db():
    assert db20(10.0) == pytest.approx(20.0)
    assert db20(-0.1j) == pytest.approx(-20.0)
    assert db10(10.0) == pytest.approx(10.0)
    np.testing.assert_allclose(db20([0.5, 2.0]), [-6.0206, 6.0206], atol=1e-4)


# ------------------------------------------------------------ case 2: worst cases

# A grid that puts neither band edge nor its image on a grid point.
FREQ = np.arange(1.3e9, 2.6e9, 7e6)


def s_from_db(db):
    return 10 ** (np.asarray(db) / 20)


def test_grid_misses_the_edges():
    for edge in (BAND[0], BAND[1], BAND[0] - 1e9, BAND[1] - 1e9):
        assert np.min(np.abs(FREQ - edge)) > 1e5


@pytest.mark.parametrize("slope_sign", [1.0, -1.0], ids=["worst_first", "worst_last"])
def test_least_rejection_at_an_edge(slope_sign):
    """Gain linear in f (dB), image flat at -20 dB: the rejection is least at
    the low edge for a rising gain and at the high edge for a falling one.
    Linear in dB, so interpolation at the edges is exact."""
    gain_db = np.where(
        FREQ > 2.0e9, 15.0 + slope_sign * (FREQ - F0) / 1e8, -20.0
    )
    f_worst, rej = least_rejection_at(FREQ, s_from_db(gain_db), BAND, 1e9)
    if slope_sign > 0:
        assert f_worst == BAND[0]
        assert rej == pytest.approx(15.0 - 0.4 + 20.0, abs=1e-9)
    else:
        assert f_worst == BAND[1]
        assert rej == pytest.approx(15.0 - 0.4 + 20.0, abs=1e-9)
    assert least_rejection_db(FREQ, s_from_db(gain_db), BAND, 1e9) == rej
    points, curve = rejection_curve_db(FREQ, s_from_db(gain_db), BAND, 1e9)
    assert points[0] == BAND[0] and points[-1] == BAND[1]
    assert np.all((points >= BAND[0]) & (points <= BAND[1]))
    assert np.min(curve) == rej


@pytest.mark.parametrize("image_peak", [1.41e9, 1.48e9], ids=["early", "late"])
def test_least_rejection_follows_the_image(image_peak):
    """Flat 15 dB gain, an image response of -30 dB with one grid point at
    -5 dB: the least rejection is 20 dB, at the band point imaged onto it.
    An offset of 142 grid steps (994 MHz) images grid points onto grid
    points, so the peak is not smeared by interpolation."""
    offset = 142 * 7e6
    peak = FREQ[np.argmin(np.abs(FREQ - image_peak))]
    assert BAND[0] < peak + offset < BAND[1]
    gain_db = np.where(FREQ > 2.0e9, 15.0, -30.0)
    gain_db = np.where(FREQ == peak, -5.0, gain_db)
    f_worst, rej = least_rejection_at(FREQ, s_from_db(gain_db), BAND, offset)
    assert rej == pytest.approx(20.0, abs=1e-6)
    assert f_worst == pytest.approx(peak + offset, abs=1.0)


def test_least_rejection_needs_the_grid():
    s = np.ones_like(FREQ)
    with pytest.raises(ValueError, match="image band"):
        least_rejection_db(FREQ, s, BAND, 1.2e9)  # image below 1.3 GHz
    with pytest.raises(ValueError, match="cover band"):
        least_rejection_db(FREQ, s, (2.40e9, 2.7e9), 1e9)
    bad = s.copy()
    bad[5] = np.nan
    with pytest.raises(ValueError, match="non-finite"):
        least_rejection_db(FREQ, bad, BAND, 1e9)
    zero = s.copy()
    zero[5] = 0.0
    with pytest.raises(ValueError, match="not finite"):
        least_rejection_db(FREQ, zero, BAND, 1e9)


@pytest.mark.parametrize("slope_sign", [1.0, -1.0], ids=["worst_last", "worst_first"])
def test_max_and_min_in_band(slope_sign):
    # Linear in dB in the band, a larger value out of band that must not count.
    s11_db = -15.0 + slope_sign * (FREQ - F0) / 1e7
    s11_db = np.where(np.abs(FREQ - F0) > 1e8, 0.0, s11_db)
    top = max_in_band_db(FREQ, s_from_db(s11_db), BAND)
    low = min_in_band_db(FREQ, s_from_db(s11_db), BAND)
    assert top == pytest.approx(-11.0, abs=1e-9)
    assert low == pytest.approx(-19.0, abs=1e-9)
    assert min_in_band(FREQ, s_from_db(s11_db), BAND) == low
    with pytest.raises(ValueError, match="cover band"):
        max_in_band_db(FREQ, s_from_db(s11_db), (2.5e9, 2.7e9))


def test_max_in_band_peak_between_grid_points():
    """A peak just outside the band is seen only through the band edge,
    interpolated in dB between the grid points around the edge."""
    freq = np.array([2.30e9, 2.42e9, 2.46e9, 2.50e9])
    db = np.array([-3.0, -20.0, -20.0, -30.0])
    # Edge 2.40 GHz interpolated between -3 (2.30) and -20 (2.42).
    edge = -3.0 + (-20.0 + 3.0) * (2.40 - 2.30) / (2.42 - 2.30)
    assert max_in_band_db(freq, s_from_db(db), BAND) == pytest.approx(edge, abs=1e-9)


@pytest.mark.parametrize("order", ["worst_first", "worst_last"])
def test_pick_min_and_max(order):
    values = {"a": 3.0, "b": -1.5, "c": 2.0, "d": 7.25}
    keys = ["b", "a", "c", "d"] if order == "worst_first" else ["a", "c", "d", "b"]
    assert pick_min({k: values[k] for k in keys}) == ("b", -1.5)
    keys = ["d", "a", "b", "c"] if order == "worst_first" else ["a", "b", "c", "d"]
    assert pick_max({k: values[k] for k in keys}) == ("d", 7.25)


@pytest.mark.parametrize("where", [0, 2], ids=["nan_first", "nan_last"])
def test_pick_refuses_nan_and_empty(where):
    values = [1.0, 2.0, 3.0]
    values[where] = float("nan")
    mapping = dict(zip("xyz", values))
    with pytest.raises(ValueError, match="NaN"):
        pick_min(mapping)
    with pytest.raises(ValueError, match="NaN"):
        pick_max(mapping)
    with pytest.raises(ValueError, match="empty"):
        pick_min({})
    with pytest.raises(ValueError, match="empty"):
        pick_max({})
    with pytest.raises(ValueError, match="not a real scalar"):
        pick_min({"x": np.array([1.0, 2.0])})


def two_port_with_k(k_target: float, n: int):
    """S over n points with S11 = S22 = 0, S21 = 2, S12 chosen for K:
    K = (1 + |S12 S21|^2) / (2 |S12 S21|), so |S12 S21| = K - sqrt(K^2 - 1)."""
    x = k_target - math.sqrt(k_target**2 - 1)
    zeros = np.zeros(n, dtype=complex)
    return zeros, np.full(n, x / 2, dtype=complex), np.full(n, 2.0 + 0j), zeros


@pytest.mark.parametrize("order", ["worst_first", "worst_last"])
def test_least_k_over_codes(order):
    targets = {0: 1.8, 1: 1.05, 2: 3.0, 3: 1.4}
    codes = [1, 0, 2, 3] if order == "worst_first" else [0, 2, 3, 1]
    least = {}
    for code in codes:
        k = rollett_k(*two_port_with_k(targets[code], 5))
        # one frequency point of each code dips by 0.01
        k_dip = k.copy()
        k_dip[code % 5] -= 0.01
        least[code] = float(np.min(k_dip))
    code, value = pick_min(least)
    assert code == 1
    assert value == pytest.approx(1.04, abs=1e-9)


@pytest.mark.parametrize("order", ["worst_first", "worst_last"])
def test_largest_s11_over_codes(order):
    peaks = {"c0": -14.0, "c1": -9.5, "c2": -12.0}
    codes = ["c1", "c0", "c2"] if order == "worst_first" else ["c0", "c2", "c1"]
    worst = {}
    for code in codes:
        s11_db = np.full_like(FREQ, -25.0)
        s11_db[np.argmin(np.abs(FREQ - F0))] = peaks[code]
        worst[code] = max_in_band_db(FREQ, s_from_db(s11_db), BAND)
    assert pick_max(worst) == ("c1", pytest.approx(-9.5, abs=1e-9))


# ------------------------------------------------------------ compression


def cubic_amp(pin_dbm, a1=10.0, a3=2.0, r=50.0):
    """Output power of v_out = a1 v - a3 v^3 at the fundamental (3/4 a3 A^3),
    for a tone of available input power pin into r (A = sqrt(2 r P))."""
    amp = np.sqrt(2 * r * 1e-3 * 10 ** (np.asarray(pin_dbm) / 10))
    out = a1 * amp - 0.75 * a3 * amp**3
    return 10 * np.log10(out**2 / (2 * r) / 1e-3)


def test_ip1db_piecewise_known_point():
    """Compression 0.25 dB per dB above -20 dBm: 1 dB at -16 dBm exactly;
    the 0.7 dB steps straddle it and the crossing is linear."""
    pin = np.arange(-40.0, 0.0, 0.7)
    assert np.min(np.abs(pin - (-16.0))) > 0.1
    pout = pin + 12.0 - np.maximum(0.0, (pin + 20.0) * 0.25)
    assert ip1db_dbm(pin, pout) == pytest.approx(-16.0, abs=1e-9)


def test_ip1db_reference_is_the_mean_of_the_lowest_steps():
    """Lowest three gains 11.96, 12.00, 12.04 dB: the reference is 12 dB, so
    the gain reaches 11 dB at -16 dBm."""
    pin = np.arange(-40.0, 0.0, 1.0)
    gain = 12.0 - np.maximum(0.0, (pin + 20.0) * 0.25)
    gain[:3] = [11.96, 12.0, 12.04]
    assert ip1db_dbm(pin, pin + gain) == pytest.approx(-16.0, abs=1e-9)
    with pytest.raises(ValueError, match="does not start small-signal"):
        ip1db_dbm(pin, pin + gain, ref_tol_db=0.05)


def test_ip1db_cubic_known_point():
    """For a1 v - a3 v^3 the 1 dB point is at A^2 = 0.145 a1 / a3 (precisely
    (4/3)(1 - 10^(-1/20)) a1 / a3)."""
    a1, a3, r = 10.0, 2.0, 50.0
    amp2 = 4 / 3 * (1 - 10 ** (-1 / 20)) * a1 / a3
    p1db = 10 * np.log10(amp2 / (2 * r) / 1e-3)
    pin = np.arange(-40.0, p1db + 3.0, 0.25)
    got = ip1db_dbm(pin, cubic_amp(pin, a1, a3, r))
    assert got == pytest.approx(p1db, abs=0.01)


def test_ip1db_linear_raises():
    pin = np.arange(-40.0, 0.0, 1.0)
    with pytest.raises(NoCompressionError, match="no 1 dB point"):
        ip1db_dbm(pin, pin + 15.0)
    # 0.9 dB of compression is not 1 dB.
    with pytest.raises(NoCompressionError):
        ip1db_dbm(pin, pin + 15.0 - np.linspace(0, 0.9, len(pin)) ** 3)
    assert issubclass(NoCompressionError, ValueError)


def test_ip1db_sweep_starting_in_compression():
    pin = np.arange(-10.0, 10.0, 1.0)
    pout = pin + 12.0 - np.maximum(0.0, (pin + 20.0) * 0.25)
    with pytest.raises(ValueError, match="does not start small-signal"):
        ip1db_dbm(pin, pout)


def test_ip1db_refuses_nan():
    pin = np.arange(-40.0, 0.0, 1.0)
    pout = pin + 12.0 - np.maximum(0.0, (pin + 20.0) * 0.25)
    pout[-1] = np.nan
    with pytest.raises(ValueError, match="non-finite"):
        ip1db_dbm(pin, pout)


# ------------------------------------------------------------ tone amplitude


def uneven_grid(f0: float, periods: float, seed: int = 7) -> np.ndarray:
    period = 1 / f0
    rng = np.random.default_rng(seed)
    steps = rng.uniform(period / 400, period / 100, int(periods * 400))
    t = np.concatenate(([0.0], np.cumsum(steps)))
    return t[t <= periods * period * (1 + 1e-9)]


def test_tone_amplitude_uneven_grid():
    f0, amp = 2.44e9, 0.137
    t = uneven_grid(f0, 40.3)
    assert np.ptp(np.diff(t)) > 0  # uneven
    v = 0.3 + amp * np.sin(2 * np.pi * f0 * t + 0.7) + 0.05 * np.sin(2 * np.pi * 3 * f0 * t)
    got = tone_amplitude(t, v, f0, cycles=20)
    assert got == pytest.approx(amp, rel=1e-3)
    phasor = tone_phasor(t, v, f0, cycles=20)
    # sin(x + 0.7) = cos(x + 0.7 - pi/2)
    assert np.angle(phasor) == pytest.approx(0.7 - np.pi / 2, abs=2e-3)


def test_tone_amplitude_wrong_frequency_is_near_zero():
    f0 = 2.44e9
    t = uneven_grid(f0, 40.3)
    # 1.5 f0 makes 30 whole cycles in a window of 20 periods of f0.
    v = 0.2 * np.sin(2 * np.pi * 1.5 * f0 * t) + 0.2 * np.sin(2 * np.pi * 2 * f0 * t)
    assert tone_amplitude(t, v, f0, cycles=20) < 1e-3 * 0.2


def test_tone_amplitude_refuses_short_or_coarse_records():
    f0 = 1e9
    t = uneven_grid(f0, 10.0)
    v = np.sin(2 * np.pi * f0 * t)
    with pytest.raises(ValueError, match="shorter than"):
        tone_amplitude(t, v, f0, cycles=11)
    coarse = np.linspace(0, 10 / f0, 101)  # 10 samples a period
    with pytest.raises(ValueError, match="time step"):
        tone_amplitude(coarse, np.sin(2 * np.pi * f0 * coarse), f0, cycles=5)
    with pytest.raises(ValueError, match="whole number"):
        tone_amplitude(t, v, f0, cycles=2.5)


# ------------------------------------------------------------ noise figure


def test_noise_figure_known_answer():
    rs, t0 = 50.0, 290.0
    density = 4 * BOLTZMANN * t0 * rs * 10.0
    assert noise_figure_db(density) == pytest.approx(10.0, abs=1e-12)
    np.testing.assert_allclose(
        noise_figure_db(np.array([1.0, 2.0]) * 4 * BOLTZMANN * t0 * rs), [0.0, 3.0103], atol=1e-4
    )
    assert noise_figure_db_from_spectrum(math.sqrt(density)) == pytest.approx(10.0)
    with pytest.raises(ValueError, match="< 1"):
        noise_figure_db(0.5 * 4 * BOLTZMANN * t0 * rs)
    with pytest.raises(ValueError, match="finite"):
        noise_figure_db(float("nan"))


def nf_run(run_ngspice, loss_db: float, rtemp: str, temp: float):
    shunt, series = pi_attenuator(loss_db)
    folder = run_ngspice(
        fill_template(
            "noise_attenuator.spice",
            R_SHUNT=shunt,
            R_SERIES=series,
            RTEMP=rtemp,
            TEMP=temp,
        )
    )
    plot = read_plot(folder / "noise.raw", "noise spectral density")
    np.testing.assert_allclose(plot.scale, [2.40e9, 2.44e9, 2.48e9])
    # inoise_spectrum is V/sqrt(Hz) (see test_ngspice_noise_units).
    return noise_figure_db(plot["inoise_spectrum"] ** 2)


def test_ngspice_noise_units(run_ngspice):
    """inoise_spectrum is in V/sqrt(Hz): a lone 50 ohm source at 290 K gives
    sqrt(4 k T Rs) in, half of it out across a noiseless matched load."""
    folder = run_ngspice(fill_template("source_noise.spice"))
    plot = read_plot(folder / "noise.raw")
    assert plot.kinds[1:] == ["voltage-density", "voltage-density"]
    expected = math.sqrt(4 * BOLTZMANN * 290.0 * 50.0)
    # ngspice's Boltzmann constant is 3.5e-7 lower, so rtol 1e-6.
    np.testing.assert_allclose(plot["inoise_spectrum"], expected, rtol=1e-6)
    np.testing.assert_allclose(plot["onoise_spectrum"], expected / 2, rtol=1e-6)
    assert noise_figure_db(plot["inoise_spectrum"] ** 2) == pytest.approx(0.0, abs=1e-5)


# Listed miss: ngspice 45 takes the noise of a resistor with temp= at the wrong
# temperature (see the next tests), so the noise bench uses dtemp instead.
@pytest.mark.xfail(strict=True, reason="ngspice 45 takes instance temp= noise at temp + TNOM")
def test_nf_of_attenuator_with_instance_temp_equals_loss(run_ngspice):
    """Required case: every resistor at temp=16.85 (290 K), circuit at 85 C;
    NF must equal the 10 dB loss within 0.05 dB."""
    nf = nf_run(run_ngspice, 10.0, "temp=16.85", 85)
    assert nf == pytest.approx(10.0, abs=0.05), (
        f"NF {nf} dB, loss 10 dB: ngspice did not take the resistors' noise "
        f"at their instance temperature of 290 K"
    )


def test_nf_of_attenuator_at_85c_is_not_the_loss(run_ngspice):
    """No instance temperature: the source resistor is at 358.15 K too, and
    NF = loss + 10 log10(358.15 / 290) = loss + 0.92 dB."""
    nf = nf_run(run_ngspice, 10.0, "", 85)
    assert np.all(np.abs(nf - 10.0) > 0.5)
    assert nf == pytest.approx(10.0 + 10 * np.log10(358.15 / 290.0), abs=0.05)


def test_nf_of_attenuator_with_dtemp_equals_loss(run_ngspice):
    """dtemp = 290 K - 358.15 K on every resistor at a circuit temperature of
    85 C puts them at 290 K for noise: NF equals the loss."""
    nf = nf_run(run_ngspice, 10.0, "dtemp=-68.15", 85)
    assert nf == pytest.approx(10.0, abs=0.05)


def test_ngspice_resistor_noise_temperature_with_temp(run_ngspice):
    """What ngspice 45 does with temp=: the thermal noise of a resistor with
    an instance temperature is taken at that temperature in kelvin plus the
    nominal temperature in Celsius (27), whatever the circuit temperature:
    16.85 C gives 317 K, so NF = loss + 10 log10(317 / 290)."""
    for temp in (85, -40):
        nf = nf_run(run_ngspice, 10.0, "temp=16.85", temp)
        assert nf == pytest.approx(10.0 + 10 * np.log10(317.0 / 290.0), abs=0.01)


def test_ngspice_resistance_follows_instance_temp(run_ngspice):
    """Unlike its noise, a resistor's resistance does follow temp=."""
    folder = run_ngspice(fill_template("resistor_temp.spice"))
    figures = read_figures(folder / "ngspice.log", required=("i(vs)",))
    expected = 1 / (100 * (1 + 0.01 * (16.85 - 27))) + 1 / (100 * (1 + 0.01 * (85 - 27)))
    assert -figures["i(vs)"] == pytest.approx(expected, rel=1e-5)
