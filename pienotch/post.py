"""Post-processing of the transient decks: tone powers read from their raw files."""

from __future__ import annotations

import os
import re
import sys
from pathlib import Path

import numpy as np

from . import rf, sim
from .rawfile import read_plot

F0 = 2.44e9
FUNCTION_PIN_DBM = -40.0


def logged(folder: Path, name: str) -> float:
    log = (folder / "run.log").read_text(errors="replace")
    match = re.search(rf"^{name}\s*=\s*(\S+)\s*$", log, re.MULTILINE)
    if not match:
        raise ValueError(f"{folder / 'run.log'}: no {name} line, the deck did not finish")
    return float(match.group(1))


def finished(folder: Path, name: str) -> int:
    value = logged(folder, name)
    if value != int(value) or value < 1:
        raise ValueError(f"{folder / 'run.log'}: {name} = {value} is not a count")
    return int(value)


def tone_dbm(path: Path, cycles: int) -> float:
    plot = read_plot(path)
    amplitude = rf.tone_amplitude(plot.scale, plot["v(rfout)"], F0, cycles)
    return float(10 * np.log10(amplitude**2 / (2 * 50) / 1e-3))


def compression(folder: Path) -> tuple[np.ndarray, np.ndarray]:
    """Available input power and output tone power of each step of a p1db deck."""
    count = finished(folder, "p1db_steps")
    pin = logged(folder, "p1db_first_dbm") + logged(folder, "p1db_step_db") * np.arange(count)
    pout = np.array([tone_dbm(folder / f"p1db_step{step}.raw", 20) for step in range(count)])
    return pin, pout


def p1db(folder: Path) -> None:
    pin, pout = compression(folder)
    print(f"gain_small_db = {pout[0] - pin[0]:.6g}")
    print(f"ip1db_dbm = {rf.ip1db_dbm(pin, pout):.6g}")


def function(folder: Path) -> None:
    finished(folder, "function_runs")
    print(f"gain_db = {tone_dbm(folder / 'function.raw', 200) - FUNCTION_PIN_DBM:.6g}")


if __name__ == "__main__":
    step = {"p1db": p1db, "function": function}[sys.argv[1]]
    sim.command(f"post {sys.argv[1]}", lambda: step(Path(os.environ["SIGNOFF_DIR"])) or 0)
