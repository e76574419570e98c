"""Shared test set-up: the package on sys.path and an ngspice runner."""

from __future__ import annotations

import shutil
import subprocess
import sys
from pathlib import Path

import pytest

# The tests import the package from the checkout they sit in.
_ROOT = str(Path(__file__).resolve().parent.parent)
if _ROOT not in sys.path:
    sys.path.insert(0, _ROOT)


@pytest.fixture
def run_ngspice(tmp_path: Path):
    """Run a deck with ``ngspice -b`` in a fresh folder; return the folder.

    The deck's own .control block sets num_threads=1. A non-zero exit or a
    missing ngspice fails the test (never a skip)."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    counter = {"n": 0}

    def run(deck_text: str) -> Path:
        counter["n"] += 1
        folder = tmp_path / f"run{counter['n']}"
        folder.mkdir()
        (folder / "deck.spice").write_text(deck_text)
        if "set num_threads=1" not in deck_text:
            pytest.fail("deck does not set num_threads=1")
        with open(folder / "ngspice.log", "w") as log:
            result = subprocess.run(
                ["ngspice", "-b", "deck.spice"],
                cwd=folder,
                stdin=subprocess.DEVNULL,
                stdout=log,
                stderr=subprocess.STDOUT,
                check=False,
            )
        if result.returncode != 0:
            pytest.fail(
                f"ngspice exited {result.returncode} in {folder}:\n"
                + (folder / "ngspice.log").read_text()[-3000:]
            )
        return folder

    return run
