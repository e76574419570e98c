"""Small-signal networks of lumped elements, their port admittance, and least-squares fits."""

from __future__ import annotations

from dataclasses import dataclass, field

import numpy as np
from scipy.optimize import least_squares

GROUND = "0"
INNER_LEAK = 1e-12


class FitError(ValueError):
    """A fit could not run or its data are unusable."""


@dataclass(frozen=True)
class Element:
    """A two-terminal R, G, C or L between nodes[0] and nodes[1], or a
    transconductance ("gm") whose current value * (v(nodes[2]) - v(nodes[3]))
    flows from nodes[0] to nodes[1] through the element. A transcapacitance
    ("cm") is the same with value * d/dt, the charge that a MOS model
    moves into its drain when the gate moves."""

    kind: str
    nodes: tuple[str, ...]
    value: str

    def __post_init__(self) -> None:
        count = 4 if self.kind in ("gm", "cm") else 2
        if self.kind not in ("R", "G", "C", "L", "gm", "cm"):
            raise ValueError(f"unknown element kind {self.kind!r}")
        if len(self.nodes) != count:
            raise ValueError(f"a {self.kind} element takes {count} nodes, got {self.nodes}")


@dataclass
class Network:
    """Elements joined at named nodes; ports are nodes driven against ground."""

    ports: tuple[str, ...]
    elements: list[Element] = field(default_factory=list)

    def add(self, kind: str, nodes: str, value: str) -> "Network":
        self.elements.append(Element(kind, tuple(nodes.split()), value))
        return self

    @property
    def nodes(self) -> list[str]:
        seen = dict.fromkeys(self.ports)
        for element in self.elements:
            seen.update(dict.fromkeys(node for node in element.nodes if node != GROUND))
        return list(seen)

    def admittance(self, freq: np.ndarray, values: dict[str, float]) -> np.ndarray:
        """Port admittance matrix at each frequency, shape (len(freq), ports, ports)."""
        freq = np.asarray(freq, dtype=float)
        omega = 2 * np.pi * freq
        nodes = self.nodes
        index = {node: position for position, node in enumerate(nodes)}
        size = len(nodes)
        matrix = np.zeros((len(freq), size, size), dtype=complex)

        def stamp(row: str, column: str, admittance: np.ndarray) -> None:
            if row != GROUND and column != GROUND:
                matrix[:, index[row], index[column]] += admittance

        for element in self.elements:
            value = values[element.value]
            if element.kind in ("gm", "cm"):
                gain = np.full(len(freq), value, dtype=complex)
                if element.kind == "cm":
                    gain = 1j * omega * value
                out_p, out_n, control_p, control_n = element.nodes
                for row, sign in ((out_p, 1), (out_n, -1)):
                    stamp(row, control_p, sign * gain)
                    stamp(row, control_n, -sign * gain)
                continue
            if element.kind == "R":
                admittance = np.full(len(freq), 1 / value, dtype=complex)
            elif element.kind == "G":
                admittance = np.full(len(freq), value, dtype=complex)
            elif element.kind == "C":
                admittance = 1j * omega * value
            else:
                admittance = 1 / (1j * omega * value)
            a, b = element.nodes
            stamp(a, a, admittance)
            stamp(b, b, admittance)
            stamp(a, b, -admittance)
            stamp(b, a, -admittance)

        # Kron reduction onto the ports. A tiny conductance on every inner node
        # keeps a floating node from making the matrix singular mid-fit.
        ports = [index[port] for port in self.ports]
        inner = [position for position in range(size) if position not in ports]
        for position in inner:
            matrix[:, position, position] += INNER_LEAK
        y_pp = matrix[:, ports][:, :, ports]
        if not inner:
            return y_pp
        y_pi = matrix[:, ports][:, :, inner]
        y_ip = matrix[:, inner][:, :, ports]
        y_ii = matrix[:, inner][:, :, inner]
        return y_pp - y_pi @ np.linalg.solve(y_ii, y_ip)


@dataclass
class Parameter:
    name: str
    start: float
    low: float
    high: float

    def __post_init__(self) -> None:
        if not (self.low <= self.start <= self.high) or self.start == 0:
            raise ValueError(f"parameter {self.name}: start {self.start} must be non-zero and inside [{self.low}, {self.high}]")


@dataclass
class FitResult:
    values: dict[str, float]
    error_pct: float   # rms residual in percent of the rms data
    worst_pct: float   # largest residual in percent of the rms data


def fit(parameters: list[Parameter], residual, what: str) -> FitResult:
    """Levenberg-Marquardt on parameters scaled to their start values.

    A parameter whose lower bound is positive is fitted on a log scale, so it
    keeps its sign; the others on a linear one. Bounds are plausibility limits:
    a fit that ends outside them raises FitError. residual(values) returns the
    weighted complex residual and the weighted complex data, both 1-D, so that
    the error is in percent of the data's rms size."""
    start = np.array([parameter.start for parameter in parameters])
    logarithmic = np.array([parameter.low > 0 for parameter in parameters])

    def named(x: np.ndarray) -> dict[str, float]:
        values = np.where(logarithmic, start * np.exp(np.clip(x, -60, 60)), start * x)
        return {parameter.name: float(value) for parameter, value in zip(parameters, values)}

    def flat(x: np.ndarray) -> np.ndarray:
        error, _ = residual(named(x))
        return np.concatenate([error.real, error.imag])

    initial = np.where(logarithmic, 0.0, 1.0)
    if not np.all(np.isfinite(flat(initial))):
        raise FitError(f"{what}: the residual is not finite at the start values")
    solution = least_squares(flat, initial, method="lm")
    values = named(solution.x)
    outside = [f"{parameter.name} = {values[parameter.name]:.4g}" for parameter in parameters
               if not parameter.low <= values[parameter.name] <= parameter.high]
    if outside:
        raise FitError(f"{what}: the fit left the plausible range: {', '.join(outside)}")
    error, data = residual(values)
    size = np.sqrt(np.mean(np.abs(data) ** 2))
    if not np.isfinite(size) or size == 0:
        raise FitError(f"{what}: the data are zero or not finite")
    return FitResult(values,
                     float(100 * np.sqrt(np.mean(np.abs(error) ** 2)) / size),
                     float(100 * np.max(np.abs(error)) / size))
