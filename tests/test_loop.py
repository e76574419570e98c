import numpy as np
import pytest

from pienotch import rf, sim


def test_crossing_found_between_grid_points():
    freq = np.array([1.0e9, 1.1e9, 1.2e9, 1.3e9])
    z = np.array([5 - 3j, 4 - 1j, 2 + 1j, 1 + 4j])
    ((frequency, real),) = sim.loop_crossings(freq, z)
    assert frequency == pytest.approx(1.15e9)
    assert real == pytest.approx(3.0)


def test_every_crossing_is_kept_and_the_least_real_part_wins():
    freq = np.linspace(0.1e9, 3.0e9, 30)
    imag = np.sin(2 * np.pi * freq / 1.0e9)
    real_low_first = np.where(freq < 1.5e9, -2.0, 7.0)
    for real in (real_low_first, real_low_first[::-1]):
        crossings = sim.loop_crossings(freq, real + 1j * imag)
        assert len(crossings) == 5
        margins = {index: value for index, (_, value) in enumerate(crossings)}
        assert rf.pick_min(margins)[1] == pytest.approx(-2.0)


def test_no_crossing_gives_an_empty_list():
    freq = np.linspace(1e9, 2e9, 11)
    assert sim.loop_crossings(freq, 3 + 1j * np.ones(11)) == []


def test_header_without_temperature_fails(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* corner\n.param vdd=1.8\n")
    bench = sim.Bench("tt", "tt", 27, 1.8, "", header, tmp_path / "cells.spice", tmp_path)
    with pytest.raises(sim.SimulationError, match="header.spice"):
        sim.header_at(bench, -20, 1.71, "copy.spice")


def test_header_copy_changes_temperature_and_supply(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* corner\n.temp 85\n.param vdd=1.71\n")
    bench = sim.Bench("ss_hot", "ss", 85, 1.71, "", header, tmp_path / "cells.spice", tmp_path)
    text = sim.header_at(bench, 27, 1.8, "copy.spice").read_text()
    assert ".temp 27\n" in text and ".param vdd=1.8\n" in text and "85" not in text
