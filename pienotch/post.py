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
P1DB_FIRST_DBM, P1DB_STEP_DB = -40.0, 2.0
FUNCTION_PIN_DBM = -40.0


def finished(folder: Path, name: str) -> int:
    log = (folder / "run.log").read_text(errors="replace")
    match = re.search(rf"^{name}\s*=\s*(\d+)\s*$", log, re.MULTILINE)
    if not match:
        raise ValueError(f"{folder / 'run.log'}: no {name} line, the deck did not finish")
    return int(match.group(1))


def tone_dbm(path: Path, cycles: int) -> float:
    plot = read_plot(path)
    amplitude = rf.tone_amplitude(plot.scale, plot["v(rfout)"], F0, cycles)
    return float(10 * np.log10(amplitude**2 / (2 * 50) / 1e-3))


def p1db(folder: Path) -> None:
    count = finished(folder, "p1db_steps")
    pin = P1DB_FIRST_DBM + P1DB_STEP_DB * np.arange(count)
    pout = np.array([tone_dbm(folder / f"p1db_step{step:02d}.raw", 20) for step in range(count)])
    print(f"gain_small_db = {pout[0] - pin[0]:.6g}")
    print(f"ip1db_dbm = {rf.ip1db_dbm(pin, pout):.6g}")


def function(folder: Path) -> None:
    finished(folder, "function_runs")
    print(f"gain_db = {tone_dbm(folder / 'function.raw', 200) - FUNCTION_PIN_DBM:.6g}")


if __name__ == "__main__":
    step = {"p1db": p1db, "function": function}[sys.argv[1]]
    sim.command(f"post {sys.argv[1]}", lambda: step(Path(os.environ["SIGNOFF_DIR"])) or 0)
