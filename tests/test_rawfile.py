"""Tests of the ngspice ASCII raw file and log figure reader."""

from __future__ import annotations

import math
import shutil
from pathlib import Path

import numpy as np
import pytest

from pienotch.rawfile import RawFileError, read_figures, read_plot, read_raw

CASES = Path(__file__).resolve().parent / "cases"


# ------------------------------------------------------------ a known file


def test_two_plots_by_hand():
    plots = read_raw(CASES / "two_plots.rawtext")
    assert [p.name for p in plots] == ["Transient Analysis", "AC Analysis"]
    tran, ac = plots

    assert tran.flags == "real" and not tran.is_complex
    assert tran.names == ["time", "v(out)", "i(v1)"]
    assert tran.kinds == ["time", "voltage", "current"]
    assert tran.npoints == 3
    assert tran.title == "two plots, written by hand in the ngspice ascii raw format"
    np.testing.assert_array_equal(tran.scale, [0.0, 1e-9, 3e-9])
    np.testing.assert_array_equal(tran["V(OUT)"], [1.0, 0.5, -0.25])
    assert tran["i(v1)"].dtype == np.float64
    assert "v(out)" in tran and "v(in)" not in tran

    assert ac.is_complex
    assert ac.names == ["frequency", "v(out)", "vdb(out)"]
    assert ac["v(out)"].dtype == np.complex128
    assert ac.scale.dtype == np.float64
    np.testing.assert_array_equal(ac.scale, [1e9, 2e9])
    np.testing.assert_array_equal(ac["v(out)"], [0.6 - 0.8j, -0.3 + 0.4j])
    np.testing.assert_array_equal(ac["vdb(out)"].real, [0.0, -6.020599913279624])


def test_missing_vector_names_file_and_plot():
    plot = read_plot(CASES / "two_plots.rawtext", "transient")
    with pytest.raises(KeyError) as info:
        plot["v(nowhere)"]
    assert "two_plots.rawtext" in str(info.value)
    assert "Transient Analysis" in str(info.value)


def test_read_plot_selection():
    path = CASES / "two_plots.rawtext"
    assert read_plot(path, "AC").name == "AC Analysis"
    assert read_plot(path, "transient").name == "Transient Analysis"
    with pytest.raises(RawFileError, match="0 plots match 'noise'"):
        read_plot(path, "noise")
    # Two plots and no name: ambiguous, never the first or the last silently.
    with pytest.raises(RawFileError, match="2 plots match any plot") as info:
        read_plot(path)
    assert str(path) in str(info.value)
    # "analysis" is in both plot names.
    with pytest.raises(RawFileError, match="2 plots match"):
        read_plot(path, "analysis")


# ------------------------------------------------------------ broken files

BROKEN = [
    ("empty.rawtext", "file is empty"),
    ("truncated_points.rawtext", "truncated plot 'AC Analysis'.*2 points.*only 1"),
    ("truncated_values.rawtext", "truncated plot 'AC Analysis'.*only 1 complete"),
    ("cut_mid_line.rawtext", "does not end with a newline"),
    ("garbled_count.rawtext", "'No. Variables:' is not a count"),
    ("missing_points_field.rawtext", "missing header field 'No. Points:'"),
    ("missing_plotname.rawtext", "missing header field 'Plotname:'"),
    ("garbled_flags.rawtext", "garbled 'Flags:'"),
    ("garbled_number.rawtext", "unparsable number '5.0000000000x0000e-01'.*point 1.*v\\(out\\)"),
    ("nan_value.rawtext", "non-finite value 'nan'.*point 1.*i\\(v1\\)"),
    ("inf_value.rawtext", "non-finite value '-inf'"),
    ("garbled_complex.rawtext", "expected 're,im'"),
    ("extra_values.rawtext", "1 values more than its header announces"),
    ("missing_variable.rawtext", "announces 3 variables, found 2"),
    ("bad_point_index.rawtext", "point 2 is numbered '7'"),
    ("no_title.rawtext", "expected 'Title:'"),
    ("binary.rawtext", "binary raw file"),
]


@pytest.mark.parametrize("name, message", BROKEN, ids=[b[0] for b in BROKEN])
def test_broken_file_raises_naming_the_file(name, message):
    path = CASES / name
    assert path.is_file(), f"test input {path} is missing"
    with pytest.raises(RawFileError, match=message) as info:
        read_raw(path)
    assert str(path) in str(info.value)
    assert info.value.path == str(path)
    # read_plot reads through read_raw and must fail the same way.
    with pytest.raises(RawFileError):
        read_plot(path, "analysis")


def test_missing_file_raises_naming_the_file(tmp_path):
    path = tmp_path / "never_written.rawtext"
    with pytest.raises(RawFileError, match="file not found") as info:
        read_raw(path)
    assert str(path) in str(info.value)
    with pytest.raises(RawFileError, match="file not found"):
        read_plot(path)
    assert issubclass(RawFileError, ValueError)


def test_every_line_cut_of_a_one_plot_file_raises(tmp_path):
    """A file cut after any whole line short of its end is an error."""
    lines = (CASES / "two_plots.rawtext").read_text().splitlines(keepends=True)
    second = lines.index("Plotname: AC Analysis\n") - 3  # its "Title:" line
    one_plot = lines[second:]
    whole = tmp_path / "whole.rawtext"
    whole.write_text("".join(one_plot))
    assert read_plot(whole).npoints == 2
    # The last line is blank: only cutting it leaves every number in place.
    assert one_plot[-1] == "\n"
    for keep in range(len(one_plot) - 1):
        cut = tmp_path / f"cut{keep}.raw"
        cut.write_text("".join(one_plot[:keep]))
        with pytest.raises(RawFileError) as info:
            read_raw(cut)
        assert str(cut) in str(info.value)


# ------------------------------------------------------------ real ngspice output


@pytest.fixture(scope="module")
def formats_run(tmp_path_factory):
    """raw_formats.spice run once for the tests below."""
    import subprocess

    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    folder = tmp_path_factory.mktemp("raw_formats")
    shutil.copy(CASES / "raw_formats.spice", folder / "deck.spice")
    with open(folder / "ngspice.log", "w") as log:
        result = subprocess.run(
            ["ngspice", "-b", "deck.spice"],
            cwd=folder,
            stdin=subprocess.DEVNULL,
            stdout=log,
            stderr=subprocess.STDOUT,
            check=False,
        )
    assert result.returncode == 0, (folder / "ngspice.log").read_text()
    return folder


def test_ngspice_op(formats_run):
    op = read_plot(formats_run / "op.raw")
    assert op.name == "Operating Point"
    assert op.npoints == 1 and not op.is_complex
    # 1 V across 50 + 50 ohm.
    assert op["v(in)"][0] == pytest.approx(1.0, abs=1e-12)
    assert op["v(out)"][0] == pytest.approx(0.5, abs=1e-12)
    assert op["i(v1)"][0] == pytest.approx(-0.01, abs=1e-12)


def test_ngspice_tran(formats_run):
    tran = read_plot(formats_run / "tran.raw")
    assert tran.name == "Transient Analysis"
    assert tran.names == ["time", "v(in)", "v(out)"]
    t = tran.scale
    assert t[0] == 0.0 and t[-1] == pytest.approx(20e-9)
    assert np.all(np.diff(t) > 0)
    np.testing.assert_allclose(tran["v(in)"], np.sin(2 * np.pi * 100e6 * t), atol=1e-9)


def test_ngspice_ac(formats_run):
    ac = read_plot(formats_run / "ac.raw")
    assert ac.name == "AC Analysis" and ac.is_complex
    f = ac.scale
    np.testing.assert_allclose(f, np.linspace(1e9, 3e9, 5))
    # 50 ohm from the source into 50 ohm parallel 1 pF.
    expected = 1.0 / (2.0 + 2j * np.pi * f * 50 * 1e-12)
    np.testing.assert_allclose(ac["v(out)"], expected, rtol=1e-9)
    # A real vector in a complex plot is written as re,0.0.
    np.testing.assert_allclose(ac["vdb(out)"].real, 20 * np.log10(np.abs(expected)))
    np.testing.assert_array_equal(ac["vdb(out)"].imag, 0.0)


def test_ngspice_noise_two_plots(formats_run):
    plots = read_raw(formats_run / "noise.raw")
    assert [p.name for p in plots] == [
        "Noise Spectral Density Curves",
        "Integrated Noise",
    ]
    spectrum = read_plot(formats_run / "noise.raw", "spectral")
    assert spectrum.names == ["frequency", "inoise_spectrum", "onoise_spectrum"]
    assert spectrum.kinds[1] == "voltage-density"
    total = read_plot(formats_run / "noise.raw", "integrated")
    # ngspice writes the integrated noise vectors as v(...) names.
    assert total.names == ["v(onoise_total)", "v(inoise_total)"]
    assert total.npoints == 1


def test_ngspice_mixed_plots(formats_run):
    plots = read_raw(formats_run / "mixed.raw")
    assert [p.name for p in plots] == ["AC Analysis", "Transient Analysis"]
    # A vector named through its plot is written as v(<plot>.<vector>).
    assert plots[0].names == ["frequency", "v(ac1.v(out))"]
    assert plots[1].names == ["time", "v(tran1.v(out))"]


def test_ngspice_sp(formats_run):
    sp = read_plot(formats_run / "sp.raw")
    assert sp.name == "SP Analysis" and sp.is_complex
    for name in ("s_1_1", "s_1_2", "s_2_1", "s_2_2", "y_1_1", "z_2_2"):
        assert name in sp
    # 100 ohm series between two 50 ohm ports: S21 = 2*50/(2*50 + 100).
    np.testing.assert_allclose(sp["s_2_1"], 0.5, atol=1e-6)
    np.testing.assert_allclose(sp["s_1_1"], 0.5, atol=1e-6)


def test_ngspice_log_figures(formats_run):
    figures = read_figures(formats_run / "ngspice.log", required=("gmax", "gat"))
    f = np.array([1e9, 2e9])
    expected = 20 * np.log10(np.abs(1.0 / (2.0 + 2j * np.pi * f * 50 * 1e-12)))
    assert figures["gmax"] == pytest.approx(expected[0], abs=1e-5)
    assert figures["gat"] == pytest.approx(expected[1], abs=1e-5)
    assert figures["half"] == 0.5
    assert isinstance(figures["z"], complex)


# ------------------------------------------------------------ log figures


def test_figures_by_hand():
    figures = read_figures(CASES / "figures.log", required=["gmax", "GAT"])
    assert figures == {
        "gmax": -6.126457,
        "gat": -6.429376,
        "z": complex(0.4737017, -0.111613),
        "half": 0.5,
    }
    for value in figures.values():
        assert not (isinstance(value, float) and math.isnan(value))


FIGURE_ERRORS = [
    ("bad_figure_number.log", "unparsable number '-6.4293.76e\\+00' \\(line 8\\)"),
    ("nan_figure.log", "non-finite value 'nan' \\(line 8\\)"),
    ("inf_figure.log", "non-finite value '-inf' \\(line 7\\)"),
    ("empty_figure.log", "line 10: 'half' has no value"),
    ("repeated_figure.log", "line 2: 'gain' given twice"),
    ("no_figures.log", "no 'name = number' line found"),
    ("empty.log", "file is empty"),
]


@pytest.mark.parametrize("name, message", FIGURE_ERRORS, ids=[e[0] for e in FIGURE_ERRORS])
def test_bad_figures_raise_naming_the_file(name, message):
    path = CASES / name
    assert path.is_file(), f"test input {path} is missing"
    with pytest.raises(RawFileError, match=message) as info:
        read_figures(path)
    assert str(path) in str(info.value)


def test_figure_repeats_allowed_take_the_last():
    assert read_figures(CASES / "repeated_figure.log", allow_repeats=True) == {"gain": 2.0}


def test_required_figure_missing(tmp_path):
    with pytest.raises(RawFileError, match="missing figures: nf") as info:
        read_figures(CASES / "figures.log", required=("gmax", "nf"))
    assert "figures.log" in str(info.value)
    missing = tmp_path / "no.log"
    with pytest.raises(RawFileError, match="file not found") as info:
        read_figures(missing)
    assert str(missing) in str(info.value)
