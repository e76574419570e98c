"""Equations of the amplifier's blocks and their fits to small-signal sweeps."""

from __future__ import annotations

from pathlib import Path

import numpy as np

from .network import FitError, FitResult, Network, Parameter, fit
from .rawfile import RawFileError, read_plot

# Admittances below this matter to no node of the amplifier (10 kohm), so a
# matrix entry smaller than it is weighted as if it were this size.
ADMITTANCE_FLOOR = 1e-4


# SWEEP FILES

def read_sweep(path: Path, vectors: list[str]) -> tuple[np.ndarray, dict[str, np.ndarray]]:
    """Frequency and the named complex vectors of one ac or sp sweep."""
    try:
        plot = read_plot(path)
        freq = plot.scale
        data = {name: np.asarray(plot[name], dtype=complex) for name in vectors}
    except (RawFileError, KeyError, OSError) as error:
        raise FitError(f"{path}: {error}") from None
    if len(freq) < 3 or np.any(np.diff(freq) <= 0):
        raise FitError(f"{path}: the sweep needs at least 3 increasing frequencies")
    for name, values in data.items():
        if not np.all(np.isfinite(values)):
            raise FitError(f"{path}: {name} is not finite")
    return freq, data


# MATRIX FITS

def fit_admittance(network: Network, parameters: list[Parameter], freq: np.ndarray,
                   measured: np.ndarray, what: str) -> FitResult:
    """Fit a network's port admittance to a measured one, each entry weighted by its own size."""
    if measured.shape != (len(freq), len(network.ports), len(network.ports)):
        raise FitError(f"{what}: admittance of shape {measured.shape} does not match {len(network.ports)} ports")
    weight = 1 / np.maximum(np.sqrt(np.mean(np.abs(measured) ** 2, axis=0)), ADMITTANCE_FLOOR)

    def residual(values):
        modelled = network.admittance(freq, values)
        return ((modelled - measured) * weight).ravel(), (measured * weight).ravel()

    return fit(parameters, residual, what)


def fit_impedance(network: Network, parameters: list[Parameter], freq: np.ndarray,
                  measured: np.ndarray, what: str) -> FitResult:
    """Fit a one-port's impedance, each point weighted by its own size."""

    def residual(values):
        modelled = 1 / network.admittance(freq, values)[:, 0, 0]
        return (modelled - measured) / np.abs(measured), measured / np.abs(measured)

    return fit(parameters, residual, what)


# COILS AND SUPPLY

def coil_network() -> Network:
    return Network(("A",)).add("L", "A LOSS", "l").add("R", "LOSS 0", "r")


def fit_coil(freq: np.ndarray, impedance: np.ndarray, l_start: float, r_start: float, what: str) -> FitResult:
    parameters = [Parameter("l", l_start, l_start / 10, l_start * 10),
                  Parameter("r", r_start, r_start / 100, r_start * 100)]
    return fit_impedance(coil_network(), parameters, freq, impedance, what)


def decap_network() -> Network:
    return (Network(("VDD",))
            .add("C", "VDD 0", "c_byp")
            .add("R", "VDD SNUB", "r_sn")
            .add("C", "SNUB 0", "c_sn"))


DECAP = [Parameter("c_byp", 65e-12, 1e-12, 1e-9),
         Parameter("r_sn", 4.0, 0.1, 100),
         Parameter("c_sn", 250e-12, 1e-12, 1e-8)]


def fit_decap(freq: np.ndarray, impedance: np.ndarray) -> FitResult:
    return fit_impedance(decap_network(), DECAP, freq, impedance, "decap")


# INPUT STAGE

def input_network() -> Network:
    """lna_input between IN, SRC and X, with VDD and VB1 at ground."""
    return (Network(("IN", "SRC", "X"))
            .add("C", "IN G1", "cdc")
            .add("G", "G1 0", "g_b1")
            .add("C", "G1 0", "c_g1")
            .add("C", "G1 SRC", "ct")
            .add("gm", "N1 SRC G1 SRC", "gm1")
            .add("cm", "N1 SRC G1 SRC", "cm1")
            .add("gm", "N1 SRC 0 SRC", "gmb1")
            .add("G", "N1 SRC", "gds1")
            .add("C", "SRC 0", "c_src")
            .add("C", "G1 N1", "cgd1")
            .add("C", "N1 0", "c_n1")
            .add("gm", "X N1 0 N1", "gm2")
            .add("cm", "X N1 0 N1", "cm2")
            .add("G", "X N1", "gds2")
            .add("C", "N1 X", "cdx")
            .add("C", "X 0", "c_x"))


INPUT = [Parameter("cdc", 2.5e-12, 1e-13, 1e-10),
         Parameter("g_b1", 1e-4, 1e-8, 1e-2),
         Parameter("c_g1", 70e-15, -1e-12, 1e-12),
         Parameter("ct", 0.7e-12, 1e-14, 1e-11),
         Parameter("gm1", 50e-3, 1e-4, 1),
         Parameter("cm1", -70e-15, -2e-12, 2e-12),
         Parameter("gmb1", 8e-3, -0.1, 0.1),
         Parameter("gds1", 1e-3, 1e-6, 0.1),
         Parameter("c_src", 70e-15, -1e-12, 5e-12),
         Parameter("cgd1", 20e-15, -1e-12, 1e-12),
         Parameter("c_n1", 0.3e-12, 1e-16, 5e-12),
         Parameter("gm2", 50e-3, 5e-3, 1),
         Parameter("cm2", 30e-15, -2e-12, 2e-12),
         Parameter("gds2", 5e-3, 1e-6, 0.1),
         Parameter("cdx", 30e-15, -1e-12, 1e-12),
         Parameter("c_x", 60e-15, 1e-16, 5e-12)]


def fit_input(freq: np.ndarray, admittance: np.ndarray) -> FitResult:
    return fit_admittance(input_network(), INPUT, freq, admittance, "lna_input")


# OUTPUT STAGE

def output_network() -> Network:
    """lna_output between IN, D2 and OUT, with VDD and VB2 at ground.

    Only what the ports can tell apart is kept: Cc and the capacitance from G3
    to ground form a divider that no port sweep splits, and with R3 near
    1/gm3 the degenerated transconductance gm3/(1 + gm3*R3) is one number."""
    return (Network(("IN", "D2", "OUT"))
            .add("G", "IN 0", "g_x2")
            .add("C", "IN 0", "c_x2")
            .add("C", "IN G3", "cc")
            .add("G", "G3 0", "g_b2")
            .add("C", "G3 N3", "cgd3")
            .add("gm", "N3 0 G3 0", "gm3_deg")
            .add("C", "N3 0", "c_n3")
            .add("gm", "D2 N3 0 N3", "gm4")
            .add("G", "D2 N3", "gds4")
            .add("C", "D2 0", "c_d2")
            .add("G", "D2 0", "g_d2")
            .add("C", "D2 OUT", "co")
            .add("C", "OUT 0", "c_out"))


OUTPUT = [Parameter("g_x2", 5e-3, 1e-5, 0.1),
          Parameter("c_x2", 1.7e-12, 1e-14, 1e-11),
          Parameter("cc", 0.6e-12, 1e-14, 1e-10),
          Parameter("g_b2", 5e-5, 0.0, 1e-2),
          Parameter("cgd3", 0.1e-12, 1e-16, 2e-12),
          Parameter("gm3_deg", 25e-3, 1e-4, 0.5),
          Parameter("c_n3", 0.3e-12, 1e-16, 5e-12),
          Parameter("gm4", 65e-3, 5e-3, 1),
          Parameter("gds4", 4e-3, 1e-6, 0.1),
          Parameter("c_d2", 60e-15, -1e-12, 5e-12),
          Parameter("g_d2", 1e-3, 1e-6, 0.1),
          Parameter("co", 0.4e-12, 1e-14, 1e-11),
          Parameter("c_out", 0.5e-12, -1e-12, 5e-12)]


def fit_output(freq: np.ndarray, admittance: np.ndarray) -> FitResult:
    return fit_admittance(output_network(), OUTPUT, freq, admittance, "lna_output")


# NOTCH CORE

def gm_f(values: dict[str, float], fcode: int, qcode: int) -> float:
    """Mf's transconductance from the DAC's legs against the reference's F-switched legs."""
    ratio = (values["q_base"] + qcode) / (values["f_base"] + 7 - fcode)
    return values["gm_f0"] * ratio ** values["alpha"]


def core_impedance(freq: np.ndarray, values: dict[str, float], fcode: int, qcode: int) -> np.ndarray:
    """Impedance at G, Z_core = 1/y1 + (1 + gm_f/y1)/y2.

    A capacitance from G to ground is left out: beside C1 and C2 it makes a
    third capacitor that the eight F codes cannot tell apart from them."""
    jw = 2j * np.pi * np.asarray(freq, dtype=float)
    transconductance = gm_f(values, fcode, qcode)
    y1 = jw * values["c1"]
    y2 = (jw * values["c2"] + values["g_s0"] + values["g_s_ratio"] * transconductance
          + fcode * jw * values["c_bank"] / (1 + jw * values["tau_bank"])
          + qcode * jw * values["c_leg"] / (1 + jw * values["tau_leg"]))
    return 1 / y1 + (1 + transconductance / y1) / y2


CORE = [Parameter("c1", 5.4e-12, 1e-12, 2e-11),
        Parameter("c2", 1.8e-12, 1e-13, 1e-11),
        Parameter("c_bank", 0.7e-12, 5e-14, 3e-12),
        Parameter("tau_bank", 5e-12, 1e-15, 2e-10),
        Parameter("c_leg", 30e-15, 1e-16, 1e-12),
        Parameter("tau_leg", 30e-12, 1e-15, 5e-10),
        Parameter("gm_f0", 10e-3, 1e-4, 0.1),
        Parameter("q_base", 1.0, 0.05, 30),
        Parameter("f_base", 3.0, 0.05, 30),
        Parameter("alpha", 0.5, 0.1, 2),
        Parameter("g_s0", 1e-4, -5e-3, 5e-3),
        Parameter("g_s_ratio", 0.2, -1, 2)]


def fit_core(sweeps: dict[tuple[int, int], tuple[np.ndarray, np.ndarray]]) -> FitResult:
    """Fit the core's law to its impedance at G over several (F, Q) code pairs.

    One sweep fixes only 1/Ceq and gm_f/(C1*C2); the spread of C2 over the F
    codes is what splits C1 from C2, so every F code must be present."""
    fcodes = {fcode for fcode, _ in sweeps}
    if fcodes != set(range(8)):
        raise FitError(f"notch_core: sweeps at F codes {sorted(fcodes)}, all eight are needed")

    def residual(values):
        errors, data = [], []
        for (fcode, qcode), (freq, impedance) in sweeps.items():
            errors.append(core_impedance(freq, values, fcode, qcode) - impedance)
            data.append(impedance)
        return np.concatenate(errors), np.concatenate(data)

    return fit(CORE, residual, "notch_core")


# WHOLE AMPLIFIER

def amplifier_network(values: dict[str, float], fcode: int, qcode: int, bond_l: float = 1e-9,
                      bond_r: float = 0.2) -> tuple[Network, dict[str, float]]:
    """The Verilog-A model's equations as a network between RFIN and RFOUT, with
    the bench's bond wire from an ideal supply; for checking the model file."""
    network = Network(("RFIN", "RFOUT"))
    settings = dict(values)
    transconductance = gm_f(values, fcode, qcode)
    settings.update(bond_l=bond_l, bond_r=bond_r, gm_f=transconductance,
                    g_s=values["g_s0"] + values["g_s_ratio"] * transconductance,
                    bank_c=fcode * values["c_bank"] + 1e-30,
                    bank_g=fcode * values["c_bank"] / values["tau_bank"] + 1e-9,
                    legs_c=qcode * values["c_leg"] + 1e-30,
                    legs_g=qcode * values["c_leg"] / values["tau_leg"] + 1e-9)
    (network
     .add("L", "SUPPLY VDD", "bond_l").add("R", "SUPPLY 0", "bond_r")
     .add("C", "RFIN 0", "c_padi").add("C", "RFOUT 0", "c_pado")
     .add("L", "RFIN LG", "lg").add("R", "LG IN", "r_lg")
     .add("L", "SRC LS", "ls").add("R", "LS 0", "r_ls")
     .add("L", "VDD LD1", "ld1").add("R", "LD1 X", "r_ld1")
     .add("L", "X LF", "lf").add("R", "LF GC", "r_f")
     .add("L", "VDD LD2", "ld2").add("R", "LD2 D2", "r_ld2"))
    for element in input_network().elements:
        nodes = [{"IN": "IN", "SRC": "SRC", "X": "X", "0": "0"}.get(node, "I" + node) for node in element.nodes]
        if element.value in ("gm2", "cm2"):
            nodes = ["X", "IN1", "VDD", "IN1"]
        network.add(element.kind, " ".join(nodes), element.value)
    for element in output_network().elements:
        nodes = [{"IN": "X", "D2": "D2", "OUT": "RFOUT", "0": "0"}.get(node, "O" + node) for node in element.nodes]
        if element.value == "gm4":
            nodes = ["D2", "ON3", "VDD", "ON3"]
        if element.value in ("g_x2", "g_d2"):
            nodes = [nodes[0], "VDD"]
        network.add(element.kind, " ".join(nodes), element.value)
    (network
     .add("C", "GC S", "c1").add("gm", "VDD S GC S", "gm_f")
     .add("G", "S VDD", "g_s").add("C", "S 0", "c2")
     .add("C", "S BANK", "bank_c").add("G", "BANK 0", "bank_g")
     .add("C", "S LEGS", "legs_c").add("G", "LEGS 0", "legs_g")
     .add("C", "VDD 0", "c_byp").add("R", "VDD SNUB", "r_sn").add("C", "SNUB 0", "c_sn"))
    return network, settings
