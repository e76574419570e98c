"""Reading the compression steps that a p1db deck leaves in its folder."""

from pathlib import Path

import numpy as np
import pytest

from pienotch import post


def write_tone(path: Path, amplitude: float) -> None:
    period = 1 / post.F0
    time = np.linspace(0, 30 * period, 30 * 200 + 1)
    volts = amplitude * np.sin(2 * np.pi * post.F0 * time)
    lines = ["Title: tone", "Date: none", "Plotname: Transient Analysis", "Flags: real",
             "No. Variables: 2", f"No. Points: {len(time)}", "Variables:",
             "\t0\ttime\ttime", "\t1\tv(rfout)\tvoltage", "Values:"]
    for index, (t, v) in enumerate(zip(time, volts)):
        lines += [f" {index}\t{t:.15e}", f"\t{v:.15e}", ""]
    path.write_text("\n".join(lines) + "\n")


def dbm(amplitude: float) -> float:
    return 10 * np.log10(amplitude**2 / (2 * 50) / 1e-3)


def folder_with_steps(tmp_path: Path, log: str, amplitudes: list[float]) -> Path:
    (tmp_path / "run.log").write_text(log)
    for step, amplitude in enumerate(amplitudes):
        write_tone(tmp_path / f"p1db_step{step}.raw", amplitude)
    return tmp_path


def test_steps_follow_the_logged_start_and_stride(tmp_path):
    amplitudes = [0.01, 0.02, 0.04]
    log = "p1db_first_dbm = -30\np1db_step_db = 3\np1db_steps = 3\n"
    pin, pout = post.compression(folder_with_steps(tmp_path, log, amplitudes))
    assert list(pin) == [-30, -27, -24]
    assert pout == pytest.approx([dbm(value) for value in amplitudes], abs=0.01)


def test_missing_start_line_fails(tmp_path):
    log = "p1db_step_db = 2\np1db_steps = 2\n"
    with pytest.raises(ValueError, match="p1db_first_dbm"):
        post.compression(folder_with_steps(tmp_path, log, [0.01, 0.02]))


def test_count_that_is_not_whole_fails(tmp_path):
    log = "p1db_first_dbm = -40\np1db_step_db = 2\np1db_steps = 2.5\n"
    with pytest.raises(ValueError, match="not a count"):
        post.compression(folder_with_steps(tmp_path, log, [0.01, 0.02]))


def test_garbled_start_fails(tmp_path):
    log = "p1db_first_dbm = -4o\np1db_step_db = 2\np1db_steps = 2\n"
    with pytest.raises(ValueError):
        post.compression(folder_with_steps(tmp_path, log, [0.01, 0.02]))


def test_missing_step_file_fails(tmp_path):
    log = "p1db_first_dbm = -40\np1db_step_db = 2\np1db_steps = 3\n"
    with pytest.raises(ValueError, match="p1db_step2.raw"):
        post.compression(folder_with_steps(tmp_path, log, [0.01, 0.02]))
