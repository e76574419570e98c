"""Reader for ngspice ASCII raw files and for figures printed in a log.

Every defect raises RawFileError naming the file, and nothing is skipped.
Note that ngspice ends every point with a newline, so a last line without one
marks a file cut mid-number.
"""

from __future__ import annotations

import math
import re
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

__all__ = [
    "Plot",
    "RawFileError",
    "read_figures",
    "read_plot",
    "read_raw",
]

_REAL = re.compile(r"[+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?")
_NON_FINITE = {"nan", "inf", "infinity"}
_REQUIRED_KEYS = ("Title", "Plotname", "Flags", "No. Variables", "No. Points")
# A figure line: a name at the start of the line, then "=", then the value.
_FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_.#()\[\]:+-]*)\s*=\s*(.*?)\s*$")


class RawFileError(ValueError):
    """A simulator output file is missing, truncated or garbled."""

    def __init__(self, path: str | Path, message: str) -> None:
        self.path = str(path)
        super().__init__(f"{self.path}: {message}")


@dataclass
class Plot:
    """One plot of a raw file.

    ``names`` are the variable names, lower-cased, in file order; ``data``
    maps each name to a numpy array (complex128 in a complex plot, float64
    otherwise); ``scale`` is the first vector (time, frequency, ...) as real.
    """

    path: str
    title: str
    name: str
    flags: str
    names: list[str]
    kinds: list[str]
    data: dict[str, np.ndarray]
    header: dict[str, str] = field(default_factory=dict)

    @property
    def is_complex(self) -> bool:
        return self.flags == "complex"

    @property
    def npoints(self) -> int:
        return len(self.data[self.names[0]])

    @property
    def scale(self) -> np.ndarray:
        scale = self.data[self.names[0]]
        return np.real(scale).astype(float) if np.iscomplexobj(scale) else scale

    def __getitem__(self, name: str) -> np.ndarray:
        key = name.lower()
        if key not in self.data:
            raise KeyError(
                f"{self.path}: plot {self.name!r} has no vector {name!r}; "
                f"it has {', '.join(self.names)}"
            )
        return self.data[key]

    def __contains__(self, name: object) -> bool:
        return isinstance(name, str) and name.lower() in self.data


def _read_text(path: Path) -> str:
    if not path.is_file():
        raise RawFileError(path, "file not found")
    # latin-1 decodes any byte, so a binary raw file reaches the header check.
    text = path.read_bytes().decode("latin-1")
    if not text.strip():
        raise RawFileError(path, "file is empty")
    return text


def _parse_real(path: Path, token: str, where: str) -> float:
    if _REAL.fullmatch(token):
        value = float(token)
        if math.isfinite(value):
            return value
        raise RawFileError(path, f"value {token!r} overflows ({where})")
    if token.lower().lstrip("+-") in _NON_FINITE:
        raise RawFileError(path, f"non-finite value {token!r} ({where})")
    raise RawFileError(path, f"unparsable number {token!r} ({where})")


def _parse_count(path: Path, header: dict[str, str], key: str) -> int:
    text = header[key]
    if not re.fullmatch(r"\d+", text):
        raise RawFileError(path, f"header field '{key}:' is not a count: {text!r}")
    count = int(text)
    if count < 1:
        raise RawFileError(path, f"header field '{key}:' is {count}; no data")
    return count


def _parse_variable(path: Path, line: str, index: int) -> tuple[str, str]:
    fields = [f for f in line.split("\t") if f.strip()] if "\t" in line else []
    if len(fields) < 3:
        fields = line.split()
    if len(fields) < 3:
        raise RawFileError(path, f"garbled variable line {line!r}")
    if fields[0].strip() != str(index):
        raise RawFileError(
            path, f"variable line {line!r} should start with index {index}"
        )
    name = fields[1].strip().lower()
    kind = fields[2].split()[0].lower()
    return name, kind


def _parse_plot(path: Path, lines: list[str], start: int) -> tuple[Plot, int]:
    """Parse the plot whose "Title:" line is lines[start]; return it and the
    index of the first line after its values."""
    header: dict[str, str] = {}
    i = start
    while True:
        if i >= len(lines):
            raise RawFileError(path, "header ends before 'Variables:'")
        line = lines[i]
        i += 1
        if not line.strip():
            continue
        key, sep, value = line.partition(":")
        if not sep:
            raise RawFileError(path, f"garbled header line {line!r}")
        key = key.strip()
        if key == "Variables":
            break
        if key in ("Values", "Binary"):
            raise RawFileError(path, f"'{key}:' before 'Variables:'")
        if key in header:
            raise RawFileError(path, f"header field '{key}:' given twice")
        header[key] = value.strip()
    for key in _REQUIRED_KEYS:
        if key not in header:
            raise RawFileError(path, f"missing header field '{key}:'")
    flags_words = header["Flags"].lower().split()
    if "complex" in flags_words:
        flags = "complex"
    elif "real" in flags_words:
        flags = "real"
    else:
        raise RawFileError(path, f"garbled 'Flags:' {header['Flags']!r}")
    nvars = _parse_count(path, header, "No. Variables")
    npoints = _parse_count(path, header, "No. Points")

    names: list[str] = []
    kinds: list[str] = []
    for index in range(nvars):
        while i < len(lines) and not lines[i].strip():
            i += 1
        if i >= len(lines) or lines[i].startswith(("Values:", "Binary:")):
            raise RawFileError(
                path, f"header announces {nvars} variables, found {index}"
            )
        name, kind = _parse_variable(path, lines[i], index)
        if name in names:
            raise RawFileError(path, f"variable {name!r} listed twice")
        names.append(name)
        kinds.append(kind)
        i += 1
    while i < len(lines) and not lines[i].strip():
        i += 1
    if i >= len(lines):
        raise RawFileError(path, "file ends before 'Values:'")
    if lines[i].startswith("Binary:"):
        raise RawFileError(
            path, "binary raw file; write it after 'set filetype=ascii'"
        )
    if not lines[i].startswith("Values:"):
        raise RawFileError(
            path, f"expected 'Values:' after {nvars} variables, got {lines[i]!r}"
        )
    i += 1

    tokens: list[str] = []
    while i < len(lines) and not lines[i].startswith("Title:"):
        tokens.extend(lines[i].split())
        i += 1

    plotname = header["Plotname"]
    expected = npoints * (nvars + 1)
    if len(tokens) < expected:
        complete = len(tokens) // (nvars + 1)
        raise RawFileError(
            path,
            f"truncated plot {plotname!r}: header announces {npoints} points of "
            f"{nvars} variables, only {complete} complete points found",
        )
    if len(tokens) > expected:
        raise RawFileError(
            path,
            f"plot {plotname!r} has {len(tokens) - expected} values more than "
            f"its header announces ({npoints} points of {nvars} variables)",
        )

    dtype = complex if flags == "complex" else float
    table = np.empty((npoints, nvars), dtype=dtype)
    pos = 0
    for point in range(npoints):
        index_token = tokens[pos]
        pos += 1
        if index_token != str(point):
            raise RawFileError(
                path,
                f"plot {plotname!r}: point {point} is numbered {index_token!r}",
            )
        for var in range(nvars):
            token = tokens[pos]
            pos += 1
            where = f"plot {plotname!r}, point {point}, variable {names[var]!r}"
            if flags == "complex":
                parts = token.split(",")
                if len(parts) != 2:
                    raise RawFileError(
                        path, f"expected 're,im', got {token!r} ({where})"
                    )
                table[point, var] = complex(
                    _parse_real(path, parts[0], where),
                    _parse_real(path, parts[1], where),
                )
            else:
                table[point, var] = _parse_real(path, token, where)

    if flags == "complex" and np.any(np.imag(table[:, 0]) != 0.0):
        raise RawFileError(
            path, f"plot {plotname!r}: scale {names[0]!r} is not real"
        )
    data = {name: table[:, var].copy() for var, name in enumerate(names)}
    plot = Plot(
        path=str(path),
        title=header["Title"],
        name=plotname,
        flags=flags,
        names=names,
        kinds=kinds,
        data=data,
        header=header,
    )
    return plot, i


def read_raw(path: str | Path) -> list[Plot]:
    """Read every plot of an ngspice ASCII raw file, in file order."""
    path = Path(path)
    text = _read_text(path)
    if not text.endswith("\n"):
        # ngspice ends every point with a newline; a cut mid-line could
        # otherwise leave a last number that parses with digits missing.
        raise RawFileError(path, "file does not end with a newline: cut off?")
    lines = text.splitlines()
    plots: list[Plot] = []
    i = 0
    while i < len(lines):
        if not lines[i].strip():
            i += 1
            continue
        if not lines[i].startswith("Title:"):
            raise RawFileError(
                path, f"line {i + 1}: expected 'Title:', got {lines[i][:60]!r}"
            )
        plot, i = _parse_plot(path, lines, i)
        plots.append(plot)
    return plots


def read_plot(path: str | Path, name_contains: str | None = None) -> Plot:
    """Read the one plot of a raw file whose plotname contains
    ``name_contains`` (case-insensitive), or the only plot when it is None.

    Raises RawFileError when no plot or more than one plot qualifies.
    """
    plots = read_raw(path)
    if name_contains is None:
        chosen = plots
    else:
        chosen = [p for p in plots if name_contains.lower() in p.name.lower()]
    if len(chosen) != 1:
        wanted = "any plot" if name_contains is None else repr(name_contains)
        raise RawFileError(
            path,
            f"{len(chosen)} plots match {wanted}; the file has "
            + ", ".join(repr(p.name) for p in plots),
        )
    return chosen[0]


def _parse_figure(path: Path, lineno: int, token: str) -> float | complex:
    where = f"line {lineno}"
    parts = token.split(",")
    if len(parts) == 1:
        return _parse_real(path, token, where)
    if len(parts) == 2:
        return complex(
            _parse_real(path, parts[0], where), _parse_real(path, parts[1], where)
        )
    raise RawFileError(path, f"unparsable number {token!r} ({where})")


def read_figures(
    path: str | Path,
    required: tuple[str, ...] | list[str] = (),
    allow_repeats: bool = False,
) -> dict[str, float | complex]:
    """Collect the ``name = number`` lines of an ngspice log.

    These are what ``print scalar``, ``echo "name = $&vec"`` and ``meas``
    write (``meas`` may add ``at= ...`` after the number; text after the
    number is ignored). A complex scalar printed as ``re,im`` becomes a
    complex. Names are lower-cased.

    Raises RawFileError (naming the file) when the file is missing or empty,
    when a line starts like a figure but its number does not parse or is
    NaN, when a name appears twice (unless ``allow_repeats``, then the last
    one wins), when no figure is found, or when a name of ``required`` is
    absent.
    """
    path = Path(path)
    text = _read_text(path)
    figures: dict[str, float | complex] = {}
    for lineno, line in enumerate(text.splitlines(), start=1):
        match = _FIGURE.match(line)
        if match is None:
            continue
        name = match.group(1).lower()
        rest = match.group(2).split()
        if not rest:
            raise RawFileError(path, f"line {lineno}: {name!r} has no value")
        value = _parse_figure(path, lineno, rest[0])
        if name in figures and not allow_repeats:
            raise RawFileError(path, f"line {lineno}: {name!r} given twice")
        figures[name] = value
    if not figures:
        raise RawFileError(path, "no 'name = number' line found")
    missing = [name for name in required if name.lower() not in figures]
    if missing:
        raise RawFileError(path, f"missing figures: {', '.join(missing)}")
    return figures
