"""RF measurements on numpy arrays.

A NaN or infinite input, a grid that does not cover what is asked or an empty
collection raises ValueError, so no undecided result is returned.
"""

from __future__ import annotations

import math
from collections.abc import Mapping
from typing import Any

import numpy as np
import skrf

__all__ = [
    "BOLTZMANN",
    "NoCompressionError",
    "db10",
    "db20",
    "ip1db_dbm",
    "least_rejection_at",
    "least_rejection_db",
    "max_in_band_db",
    "min_in_band",
    "min_in_band_db",
    "noise_figure_db",
    "noise_figure_db_from_spectrum",
    "pick_max",
    "pick_min",
    "rejection_curve_db",
    "rollett_k",
    "stability_delta",
    "tone_amplitude",
    "tone_phasor",
    "value_at",
]

#: Boltzmann constant, J/K (exact in the 2019 SI). ngspice 45 uses the
#: CODATA 2014 value 1.38064852e-23, 3.5e-7 lower: 1.5e-6 dB in a noise figure.
BOLTZMANN = 1.380649e-23


class NoCompressionError(ValueError):
    """No step of a power sweep compresses the gain by 1 dB."""


# ---------------------------------------------------------------- checks


def _finite_array(name: str, values: Any) -> np.ndarray:
    array = np.asarray(values)
    if array.ndim != 1:
        raise ValueError(f"{name} must be 1-D, got shape {array.shape}")
    if not np.all(np.isfinite(array)):
        bad = int(np.flatnonzero(~np.isfinite(array))[0])
        raise ValueError(f"{name} has a non-finite value at index {bad}")
    return array


def _grid(freq: Any, *others: tuple[str, Any]) -> tuple[np.ndarray, ...]:
    f = _finite_array("freq", freq).astype(float)
    if len(f) < 2:
        raise ValueError("freq needs at least 2 points")
    if np.any(np.diff(f) <= 0):
        raise ValueError("freq must be strictly increasing")
    arrays = [f]
    for name, values in others:
        array = _finite_array(name, values)
        if len(array) != len(f):
            raise ValueError(
                f"{name} has {len(array)} points, freq has {len(f)}"
            )
        arrays.append(array)
    return tuple(arrays)


def _band(band: tuple[float, float]) -> tuple[float, float]:
    low, high = (float(b) for b in band)
    if not (math.isfinite(low) and math.isfinite(high) and low < high):
        raise ValueError(f"band must be (low, high) with low < high, got {band}")
    return low, high


def _covers(freq: np.ndarray, low: float, high: float, what: str) -> None:
    if low < freq[0] or high > freq[-1]:
        raise ValueError(
            f"grid {freq[0]:.6g}..{freq[-1]:.6g} Hz does not cover {what} "
            f"{low:.6g}..{high:.6g} Hz"
        )


def _finite_db(name: str, values: np.ndarray) -> np.ndarray:
    with np.errstate(divide="ignore"):
        db = db20(values)
    if not np.all(np.isfinite(db)):
        bad = int(np.flatnonzero(~np.isfinite(db))[0])
        raise ValueError(f"{name} is zero at index {bad}; its dB is not finite")
    return db


# ---------------------------------------------------------------- basics


def db20(x: Any) -> np.ndarray:
    """20·log10|x| of a voltage-like quantity (S-parameter, gain)."""
    return 20.0 * np.log10(np.abs(np.asarray(x)))


def db10(x: Any) -> np.ndarray:
    """10·log10|x| of a power-like quantity (noise factor, power ratio)."""
    return 10.0 * np.log10(np.abs(np.asarray(x)))


def value_at(freq: Any, y: Any, f0: float) -> float | complex:
    """y at f0 by linear interpolation on the grid (real and imaginary parts
    apart for a complex y). Raises ValueError when f0 is off the grid."""
    f, values = _grid(freq, ("y", y))
    f0 = float(f0)
    if not (f[0] <= f0 <= f[-1]):
        raise ValueError(f"f0 = {f0:.6g} Hz lies outside {f[0]:.6g}..{f[-1]:.6g} Hz")
    if np.iscomplexobj(values):
        return complex(
            np.interp(f0, f, values.real), np.interp(f0, f, values.imag)
        )
    return float(np.interp(f0, f, values))


def _band_points(freq: np.ndarray, low: float, high: float) -> np.ndarray:
    inside = freq[(freq > low) & (freq < high)]
    return np.concatenate(([low], inside, [high]))


# ---------------------------------------------------------------- stability


def _two_port(s11: Any, s12: Any, s21: Any, s22: Any) -> skrf.Network:
    params = [np.atleast_1d(np.asarray(p, dtype=complex)) for p in (s11, s12, s21, s22)]
    for name, p in zip(("s11", "s12", "s21", "s22"), params):
        _finite_array(name, p)
    n = len(params[0])
    if any(len(p) != n for p in params):
        raise ValueError("s11, s12, s21 and s22 must have the same length")
    s = np.empty((n, 2, 2), dtype=complex)
    s[:, 0, 0], s[:, 0, 1], s[:, 1, 0], s[:, 1, 1] = params
    # The frequency axis does not enter K or the determinant; a dummy one will do.
    frequency = skrf.Frequency.from_f(np.arange(1.0, n + 1.0), unit="hz")
    return skrf.Network(frequency=frequency, s=s, z0=50.0)


def rollett_k(s11: Any, s12: Any, s21: Any, s22: Any) -> np.ndarray:
    """Rollett stability factor K = (1 - |S11|² - |S22|² + |Δ|²) / (2|S12·S21|)
    with Δ = S11·S22 - S12·S21, per frequency point (scikit-rf's
    ``Network.stability``). K is +inf where S12·S21 = 0.

    K > 1 is unconditional stability only together with |Δ| < 1
    (:func:`stability_delta`)."""
    k = np.asarray(_two_port(s11, s12, s21, s22).stability, dtype=float)
    if np.any(np.isnan(k)):
        raise ValueError("K is undefined (NaN) at some frequency")
    return k


def stability_delta(s11: Any, s12: Any, s21: Any, s22: Any) -> np.ndarray:
    """|Δ| = |S11·S22 - S12·S21| per frequency point."""
    s = _two_port(s11, s12, s21, s22).s
    return np.abs(s[:, 0, 0] * s[:, 1, 1] - s[:, 0, 1] * s[:, 1, 0])


# ---------------------------------------------------------------- band figures


def rejection_curve_db(
    freq: Any,
    s21: Any,
    band: tuple[float, float] = (2.40e9, 2.48e9),
    offset: float = 1e9,
) -> tuple[np.ndarray, np.ndarray]:
    """Image rejection dB(S21(f)) - dB(S21(f - offset)) at the points of the
    band (grid points inside it and both edges). S21 is interpolated in dB.
    Returns (f, rejection_db). Raises ValueError unless the grid covers both
    the band and the band shifted by -offset."""
    f, s = _grid(freq, ("s21", s21))
    low, high = _band(band)
    offset = float(offset)
    _covers(f, low, high, "band")
    _covers(f, low - offset, high - offset, "image band")
    s_db = _finite_db("s21", s)
    points = _band_points(f, low, high)
    rejection = np.interp(points, f, s_db) - np.interp(points - offset, f, s_db)
    return points, rejection


def least_rejection_at(
    freq: Any,
    s21: Any,
    band: tuple[float, float] = (2.40e9, 2.48e9),
    offset: float = 1e9,
) -> tuple[float, float]:
    """(f, rejection_db) of the point of least rejection in the band."""
    points, rejection = rejection_curve_db(freq, s21, band, offset)
    worst = int(np.argmin(rejection))
    return float(points[worst]), float(rejection[worst])


def least_rejection_db(
    freq: Any,
    s21: Any,
    band: tuple[float, float] = (2.40e9, 2.48e9),
    offset: float = 1e9,
) -> float:
    """Least image rejection over the band, dB (see rejection_curve_db)."""
    return least_rejection_at(freq, s21, band, offset)[1]


def _band_db(freq: Any, s: Any, band: tuple[float, float]) -> np.ndarray:
    f, values = _grid(freq, ("s", s))
    low, high = _band(band)
    _covers(f, low, high, "band")
    return np.interp(_band_points(f, low, high), f, _finite_db("s", values))


def max_in_band_db(freq: Any, s: Any, band: tuple[float, float]) -> float:
    """Largest dB|s| in the band, edges included (interpolated in dB)."""
    return float(np.max(_band_db(freq, s, band)))


def min_in_band_db(freq: Any, s: Any, band: tuple[float, float]) -> float:
    """Least dB|s| in the band, edges included (interpolated in dB)."""
    return float(np.min(_band_db(freq, s, band)))


min_in_band = min_in_band_db


# ---------------------------------------------------------------- worst cases


def _checked_items(mapping: Mapping[Any, Any]) -> list[tuple[Any, float]]:
    if len(mapping) == 0:
        raise ValueError("nothing to pick from: the mapping is empty")
    items = []
    for key, value in mapping.items():
        if np.ndim(value) != 0 or np.iscomplexobj(value):
            raise ValueError(f"value of {key!r} is not a real scalar: {value!r}")
        number = float(value)
        if math.isnan(number):
            raise ValueError(f"value of {key!r} is NaN")
        items.append((key, number))
    return items


def pick_min(mapping: Mapping[Any, Any]) -> tuple[Any, float]:
    """(key, value) of the least value; the first such key on a tie."""
    items = _checked_items(mapping)
    return min(items, key=lambda item: item[1])


def pick_max(mapping: Mapping[Any, Any]) -> tuple[Any, float]:
    """(key, value) of the largest value; the first such key on a tie."""
    items = _checked_items(mapping)
    return max(items, key=lambda item: item[1])


# ---------------------------------------------------------------- compression


def ip1db_dbm(
    pin_dbm: Any,
    pout_dbm: Any,
    n_ref: int = 3,
    ref_tol_db: float = 0.1,
) -> float:
    """Input-referred 1 dB compression point of a stepped-power sweep, dBm.

    The small-signal gain is the mean gain of the ``n_ref`` lowest steps,
    which must agree within ``ref_tol_db`` (else the sweep starts too high
    and ValueError is raised). The result is the input power where the gain
    first falls 1 dB below it, interpolated linearly between the two steps
    around that crossing. Raises NoCompressionError when no step is
    compressed by 1 dB.
    """
    pin = _finite_array("pin_dbm", np.asarray(pin_dbm, dtype=float))
    pout = _finite_array("pout_dbm", np.asarray(pout_dbm, dtype=float))
    if len(pin) != len(pout):
        raise ValueError(f"pin_dbm has {len(pin)} steps, pout_dbm {len(pout)}")
    if n_ref < 1 or len(pin) < n_ref + 1:
        raise ValueError(f"need more than n_ref = {n_ref} steps, got {len(pin)}")
    if np.any(np.diff(pin) <= 0):
        raise ValueError("pin_dbm must be strictly increasing")
    gain = pout - pin
    reference = gain[:n_ref]
    spread = float(np.max(reference) - np.min(reference))
    if spread > ref_tol_db:
        raise ValueError(
            f"gain of the {n_ref} lowest steps spreads {spread:.3g} dB "
            f"(> {ref_tol_db} dB): the sweep does not start small-signal"
        )
    compression = float(np.mean(reference)) - gain
    over = np.flatnonzero(compression >= 1.0)
    if len(over) == 0:
        raise NoCompressionError(
            f"gain compresses at most {np.max(compression):.3g} dB up to "
            f"{pin[-1]:.4g} dBm; no 1 dB point in the sweep"
        )
    i = int(over[0])
    c0, c1 = compression[i - 1], compression[i]
    return float(pin[i - 1] + (1.0 - c0) * (pin[i] - pin[i - 1]) / (c1 - c0))


# ---------------------------------------------------------------- transient


def tone_phasor(
    t: Any,
    v: Any,
    f0: float,
    cycles: int,
    points_per_cycle: int = 64,
    min_samples_per_cycle: float = 20.0,
) -> complex:
    """Complex amplitude (peak) of the tone at f0 in a transient record.

    Uses the last ``cycles`` whole periods of the record: the samples are
    interpolated linearly onto a uniform grid over exactly that window
    (ngspice's time steps are uneven) and a single-bin DFT is taken at f0,
    so DC and the harmonics of f0 fall on other bins. The phase refers to
    t = 0. Raises ValueError when the record is shorter than the window or
    its time step anywhere in the window exceeds 1/(f0·min_samples_per_cycle).
    """
    time = _finite_array("t", np.asarray(t, dtype=float))
    values = _finite_array("v", np.asarray(v, dtype=float))
    if len(time) != len(values):
        raise ValueError(f"t has {len(time)} points, v has {len(values)}")
    if len(time) < 2 or np.any(np.diff(time) < 0) or time[-1] <= time[0]:
        raise ValueError("t must be increasing")
    f0 = float(f0)
    if not (math.isfinite(f0) and f0 > 0):
        raise ValueError(f"f0 must be positive, got {f0}")
    if int(cycles) != cycles or cycles < 1:
        raise ValueError(f"cycles must be a positive whole number, got {cycles}")
    cycles = int(cycles)
    period = 1.0 / f0
    window = cycles * period
    start = time[-1] - window
    if start < time[0]:
        raise ValueError(
            f"record of {time[-1] - time[0]:.6g} s is shorter than "
            f"{cycles} periods of {f0:.6g} Hz ({window:.6g} s)"
        )
    first = max(int(np.searchsorted(time, start, side="right")) - 1, 0)
    steps = np.diff(time[first:])
    if steps.size and np.max(steps) > period / min_samples_per_cycle:
        raise ValueError(
            f"time step up to {np.max(steps):.3g} s in the window; "
            f"at most {period / min_samples_per_cycle:.3g} s "
            f"({min_samples_per_cycle} samples a period) is needed"
        )
    n = max(cycles * int(points_per_cycle), 2 * (len(time) - first))
    grid = start + window * np.arange(n) / n
    uniform = np.interp(grid, time, values)
    return complex(2.0 / n * np.sum(uniform * np.exp(-2j * np.pi * f0 * grid)))


def tone_amplitude(
    t: Any,
    v: Any,
    f0: float,
    cycles: int,
    points_per_cycle: int = 64,
    min_samples_per_cycle: float = 20.0,
) -> float:
    """Peak amplitude of the tone at f0 (see tone_phasor)."""
    return abs(tone_phasor(t, v, f0, cycles, points_per_cycle, min_samples_per_cycle))


# ---------------------------------------------------------------- noise


def noise_figure_db(
    inoise_v2_per_hz: Any, rs: float = 50.0, t0: float = 290.0
) -> np.ndarray | float:
    """Noise figure 10·log10(F), F = S / (4·k·T0·Rs), of an input-referred
    noise power density S in V²/Hz.

    S is the density of an ideal voltage source in series with the source
    resistor Rs, all noise included, the source resistor's own noise at T0
    too; the load resistor must be noiseless (ngspice: ``noisy=0``) or it
    counts as amplifier noise. ngspice's ``inoise_spectrum`` is in V/sqrt(Hz):
    square it, or call noise_figure_db_from_spectrum.

    Raises ValueError on a non-finite or negative density, and when F < 1,
    which no noise density referred to a source at T0 can give (wrong units,
    or a source resistor that is not at T0).
    """
    density = np.asarray(inoise_v2_per_hz, dtype=float)
    if not np.all(np.isfinite(density)) or np.any(density < 0):
        raise ValueError("noise density must be finite and non-negative")
    if not (rs > 0 and t0 > 0):
        raise ValueError(f"rs and t0 must be positive, got rs={rs}, t0={t0}")
    factor = density / (4.0 * BOLTZMANN * t0 * rs)
    # ngspice's Boltzmann constant is 3.5e-7 lower than ours; allow 1e-6.
    if np.any(factor < 1.0 - 1e-6):
        raise ValueError(
            f"noise factor {np.min(factor):.6g} < 1: the density is not V²/Hz "
            f"referred to a {rs} ohm source at {t0} K"
        )
    nf = 10.0 * np.log10(factor)
    return float(nf) if nf.ndim == 0 else nf


def noise_figure_db_from_spectrum(
    inoise_v_per_rthz: Any, rs: float = 50.0, t0: float = 290.0
) -> np.ndarray | float:
    """Noise figure from ngspice's ``inoise_spectrum`` (V/sqrt(Hz))."""
    density = np.asarray(inoise_v_per_rthz, dtype=float)
    if np.any(density < 0):
        raise ValueError("a noise spectrum in V/sqrt(Hz) is never negative")
    return noise_figure_db(density**2, rs, t0)
