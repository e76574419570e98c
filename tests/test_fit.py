"""Tests of the block fits behind the model bench."""

from __future__ import annotations

from pathlib import Path

import pienotch  # noqa: F401 (holds BLAS to one thread before numpy loads)
import numpy as np
import pytest

from pienotch import blocks, model
from pienotch.network import FitError, Network, Parameter, fit

CASES = Path(__file__).resolve().parent / "cases"
FREQ = np.linspace(1.0e9, 3.2e9, 45)

# Known elements near the circuit's own, away from every start value so that
# each fit has to move every parameter. Signs follow the circuit.
INPUT_TRUE = {"cdc": 2.0e-12, "g_b1": 1.5e-4, "c_g1": 40e-15, "ct": 0.8e-12, "gm1": 42e-3, "cm1": -90e-15,
              "gmb1": 6e-3, "gds1": 1.6e-3, "c_src": 90e-15, "cgd1": 30e-15, "c_n1": 0.4e-12, "gm2": 60e-3,
              "cm2": 20e-15, "gds2": 3e-3, "cdx": 20e-15, "c_x": 90e-15}
OUTPUT_TRUE = {"g_x2": 4e-3, "c_x2": 1.4e-12, "cc": 0.8e-12, "g_b2": 8e-5, "cgd3": 0.15e-12, "gm3_deg": 20e-3,
               "c_n3": 0.4e-12, "gm4": 80e-3, "gds4": 3e-3, "c_d2": 80e-15, "g_d2": 0.7e-3, "co": 0.35e-12,
               "c_out": 0.45e-12}
CORE_TRUE = {"c1": 5.0e-12, "c2": 2.0e-12, "c_bank": 0.6e-12, "tau_bank": 8e-12,
             "c_leg": 40e-15, "tau_leg": 20e-12, "gm_f0": 12e-3, "q_base": 1.5, "f_base": 4.0, "alpha": 0.6,
             "g_s0": 2e-4, "g_s_ratio": 0.3}
DECAP_TRUE = {"c_byp": 50e-12, "r_sn": 5.0, "c_sn": 300e-12}


def assert_recovered(found: dict, truth: dict, tolerance: float) -> None:
    """Every parameter within tolerance of its true value, so a factor of 2 or a sign fails."""
    for name, value in truth.items():
        assert found[name] == pytest.approx(value, rel=tolerance), name


# NETWORK SOLVER

def test_divider_admittance():
    # Series R then C to ground, seen from the port: Y = jwC / (1 + jwRC).
    network = Network(("A",)).add("R", "A B", "r").add("C", "B 0", "c")
    y = network.admittance(FREQ, {"r": 50.0, "c": 1e-12})[:, 0, 0]
    jwc = 2j * np.pi * FREQ * 1e-12
    assert np.allclose(y, jwc / (1 + 50.0 * jwc), rtol=1e-12)


def test_transconductance_direction():
    # A gm from OUT to ground controlled by IN sinks current from OUT when IN rises.
    network = Network(("IN", "OUT")).add("G", "IN 0", "g").add("gm", "OUT 0 IN 0", "gm").add("G", "OUT 0", "g")
    y = network.admittance(FREQ[:1], {"g": 1e-3, "gm": 0.02})[0]
    assert y[1, 0].real == pytest.approx(0.02)
    assert y[0, 1] == 0


def test_core_closed_form_matches_its_network():
    # The closed form of the core and the same elements as a network agree at G.
    network = Network(("G",))
    values = dict(CORE_TRUE)
    transconductance = blocks.gm_f(values, 5, 9)
    values.update(gm_f=transconductance, g_s=values["g_s0"] + values["g_s_ratio"] * transconductance,
                  bank_c=5 * values["c_bank"], bank_g=5 * values["c_bank"] / values["tau_bank"],
                  legs_c=9 * values["c_leg"], legs_g=9 * values["c_leg"] / values["tau_leg"])
    (network.add("C", "G S", "c1").add("gm", "0 S G S", "gm_f").add("G", "S 0", "g_s")
     .add("C", "S 0", "c2").add("C", "S BANK", "bank_c").add("G", "BANK 0", "bank_g")
     .add("C", "S LEGS", "legs_c").add("G", "LEGS 0", "legs_g"))
    z_network = 1 / network.admittance(FREQ, values)[:, 0, 0]
    assert np.allclose(z_network, blocks.core_impedance(FREQ, CORE_TRUE, 5, 9), rtol=1e-9)


# SYNTHETIC BLOCKS

def test_input_stage_recovered():
    measured = blocks.input_network().admittance(FREQ, INPUT_TRUE)
    result = blocks.fit_input(FREQ, measured)
    assert result.error_pct < 1e-3
    assert_recovered(result.values, INPUT_TRUE, 0.02)


def test_output_stage_recovered():
    measured = blocks.output_network().admittance(FREQ, OUTPUT_TRUE)
    result = blocks.fit_output(FREQ, measured)
    assert result.error_pct < 1e-3
    assert_recovered(result.values, OUTPUT_TRUE, 0.02)


def test_core_recovered_from_every_f_code():
    sweeps = {(fcode, qcode): (FREQ, blocks.core_impedance(FREQ, CORE_TRUE, fcode, qcode))
              for fcode in range(8) for qcode in model.CORE_Q}
    result = blocks.fit_core(sweeps)
    assert result.error_pct < 1e-3
    assert_recovered(result.values, CORE_TRUE, 0.02)


def test_core_needs_every_f_code():
    sweeps = {(4, qcode): (FREQ, blocks.core_impedance(FREQ, CORE_TRUE, 4, qcode)) for qcode in model.CORE_Q}
    with pytest.raises(FitError, match="all eight"):
        blocks.fit_core(sweeps)


def test_decap_recovered():
    freq = np.geomspace(0.1e9, 10e9, 41)
    impedance = 1 / blocks.decap_network().admittance(freq, DECAP_TRUE)[:, 0, 0]
    result = blocks.fit_decap(freq, impedance)
    assert_recovered(result.values, DECAP_TRUE, 0.01)


def test_coil_recovered():
    impedance = 2.1 + 2j * np.pi * FREQ * 4.2e-9
    result = blocks.fit_coil(FREQ, impedance, 5e-9, 4.0, "coil")
    assert_recovered(result.values, {"l": 4.2e-9, "r": 2.1}, 1e-4)


def test_fit_reports_its_error():
    # A capacitor alone cannot follow the conductance beside it.
    network = Network(("A",)).add("C", "A 0", "c")
    measured = 2e-3 + 2j * np.pi * FREQ * 0.1e-12

    def residual(values):
        modelled = network.admittance(FREQ, values)[:, 0, 0]
        return modelled - measured, measured

    result = fit([Parameter("c", 1e-13, 1e-15, 1e-9)], residual, "capacitor")
    assert result.values["c"] == pytest.approx(0.1e-12, rel=0.01)
    assert result.error_pct > 50


def test_parameter_start_outside_bounds():
    with pytest.raises(ValueError, match="inside"):
        Parameter("c", 2.0, 0.0, 1.0)


# IDEAL ELEMENTS IN NGSPICE

def test_output_stage_from_ngspice(run_ngspice):
    # Three copies of one network of ideal elements, each driven at one port,
    # give the three columns of its admittance matrix.
    folder = run_ngspice((CASES / "output_stage_ideal.spice").read_text())
    freq, data = blocks.read_sweep(folder / "ideal.raw", [f"i(v{copy}{port})" for copy in "abc" for port in "123"])
    measured = np.empty((len(freq), 3, 3), dtype=complex)
    for column, copy in enumerate("abc"):
        for row, port in enumerate("123"):
            measured[:, row, column] = -data[f"i(v{copy}{port})"]
    result = blocks.fit_output(freq, measured)
    assert result.error_pct < 1e-3
    assert_recovered(result.values, OUTPUT_TRUE, 0.02)


# SWEEP FILES

def test_missing_sweep_names_the_file(tmp_path):
    path = tmp_path / "nowhere.raw"
    with pytest.raises(FitError, match="nowhere.raw"):
        blocks.read_sweep(path, ["i(vcore)"])


def test_empty_sweep_names_the_file():
    path = CASES / "empty.rawtext"
    with pytest.raises(FitError, match="empty.rawtext"):
        blocks.read_sweep(path, ["v(out)"])


@pytest.mark.parametrize("name", ["garbled_number.rawtext", "truncated_values.rawtext", "garbled_complex.rawtext"])
def test_garbled_sweep_names_the_file(name):
    with pytest.raises(FitError, match=name):
        blocks.read_sweep(CASES / name, ["v(out)"])


def test_sweep_without_the_vector(tmp_path):
    path = tmp_path / "core0.raw"
    path.write_text("Title: t\nDate: d\nPlotname: AC Analysis\nFlags: complex\nNo. Variables: 2\nNo. Points: 3\n"
                    "Variables:\n\t0\tfrequency\tfrequency\n\t1\ti(vother)\tcurrent\nValues:\n"
                    " 0\t1e9,0\n\t1,2\n\n 1\t2e9,0\n\t1,2\n\n 2\t3e9,0\n\t1,2\n\n")
    with pytest.raises(FitError, match="core0.raw.*i\\(vcore\\)"):
        blocks.read_sweep(path, ["i(vcore)"])


# TOP LEVEL AND FIGURES

def test_top_level_values():
    pads, coils = model.read_top()
    assert pads == {"CPADI": pytest.approx(100e-15), "CPADO": pytest.approx(100e-15)}
    assert coils["XLF"].l == pytest.approx(5e-9)
    assert coils["XLF"].fq == pytest.approx(1.44e9)
    assert set(coils) == set(model.COIL_PARAMETERS)


def test_top_level_without_a_coil(tmp_path):
    path = tmp_path / "top.spice"
    path.write_text("CPADI RFIN VSS 100f\nCPADO RFOUT VSS 100f\nXLG RFIN IN coil l=7.0n fq=2.44e9\n")
    with pytest.raises(ValueError, match="XLD1"):
        model.read_top(path)


@pytest.mark.parametrize("text, value", [("100f", 100e-15), ("7.0n", 7e-9), ("2.44e9", 2.44e9), ("1meg", 1e6), ("0.2", 0.2)])
def test_spice_numbers(text, value):
    assert model.spice_number(text) == pytest.approx(value)


def notch_sweep(freq, centre, depth=0.01):
    """A notch of given depth at centre on a flat gain of 10."""
    return 10 * (depth + 1j * (freq - centre) / 2e8) / (1 + 1j * (freq - centre) / 2e8)


def test_notch_between_grid_points():
    freq = np.linspace(1.0e9, 2.6e9, 321)
    assert model.notch_frequency(freq, notch_sweep(freq, 1.4437e9)) == pytest.approx(1.4437e9, abs=0.3e6)


def test_notch_at_the_edge_fails():
    freq = np.linspace(1.0e9, 2.6e9, 321)
    with pytest.raises(ValueError, match="edge"):
        model.notch_frequency(freq, notch_sweep(freq, 0.9e9))


@pytest.mark.parametrize("worse", [(0, 8), (7, 8)])
def test_compare_takes_the_worse_end(worse):
    freq = np.linspace(1.0e9, 2.6e9, 321)
    centres = {(3, 8): 1.44e9, (0, 8): 1.78e9, (7, 8): 1.27e9}
    transistors = {code: (freq, notch_sweep(freq, centre)) for code, centre in centres.items()}
    shifted = {code: centre * (1.02 if code == worse else 1.005) for code, centre in centres.items()}
    ours = {code: (freq, notch_sweep(freq, centre)) for code, centre in shifted.items()}
    figures = model.compare(ours, transistors)
    assert figures["notch_err_pct"] == pytest.approx(2.0, abs=0.05)
    assert figures["s21_err_db"] < 0.01
