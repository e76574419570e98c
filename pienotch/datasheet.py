"""Datasheet generator: doc/datasheet.rst and its curves from finished signoff runs."""

from __future__ import annotations

import argparse
import csv
import json
import re
import shlex
import sys
import textwrap
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from . import crossings, plots, post, rf, sim, trim
from .rawfile import RawFileError, read_figures, read_plot

ROOT = sim.ROOT
CONFIG = "signoff/pienotch_lna.toml"
CORE_CONFIG = "signoff/notch_core.toml"
CROSSINGS_CONFIG = "benches/crossings.toml"
EXTRA_CONFIG = "benches/datasheet.toml"
LAYOUT_PLOT = "doc/plots/notch_core_layout.png"
MAP_BENCH = "trim_records"

MODEL_BENCH = "model"
MODEL_FIGURES = [
    ("s21_err_db", "difference of S21 at 2.44 GHz, model against the transistors", "dB"),
    ("model_s21_db", "S21 of the model at 2.44 GHz", "dB"),
    ("model_notch_ghz", "notch of the model", "GHz"),
    ("notch_err_pct", "notch of the model against the transistors", "%"),
    ("model_ir_db", "least in-band rejection of the model", "dB"),
    ("ir_err_db", "least in-band rejection, model against the transistors", "dB"),
]

WHERE = re.compile(r"^(?P<corner>\S+)(?: sample (?P<sample>\d+))?(?: (?P<condition>.+))?$")
ROW_LINE = re.compile(r"^row (?P<name>\S+), (?P<status>[^:]+?)(?:: (?P<detail>.*))?$", re.MULTILINE)
STRETCH_NOTE = re.compile(r"^stretch row (?P<name>\S+), (?P<status>[^:]+?)(?:: (?P<detail>.*))?$")
PAIR_PARAM = re.compile(r"^\.param\s+fc=(\d+)\s+qc=(\d+)", re.MULTILINE)
FIGURE_LINE = re.compile(r"^(?P<name>[a-z_][a-z0-9_]*) = (?P<value>[-+0-9.eE]+|nan|inf)\s*$")
SAMPLE_FOLDER = re.compile(r"^(?P<corner>.+?)(?:_sample_(?P<sample>\d+))?$")


class DatasheetError(RuntimeError):
    """A run lacks a file, a figure or a verdict that the datasheet needs."""


def need(path: Path) -> Path:
    if not path.is_file():
        raise DatasheetError(f"{path} is missing")
    return path


# RUNS

@dataclass
class Row:
    name: str
    figure: str
    unit: str
    about: str
    low: float | None
    high: float | None
    corners: list[str]
    samples: int
    stretch: bool
    config: str

    @property
    def bench(self) -> str:
        return self.figure.split(".", 1)[0]

    @property
    def limit(self) -> str:
        parts = []
        if self.low is not None:
            parts.append(f"at least {self.low:g}")
        if self.high is not None:
            parts.append(f"at most {self.high:g}")
        text = " and ".join(parts) + (f" {self.unit}" if self.unit else "")
        return text + (" (stretch)" if self.stretch else "")

    def worst(self, values: list[float]) -> float:
        return max(values) if self.high is not None and self.low is None else min(values)


@dataclass
class Run:
    label: str
    folder: Path
    made_by: str
    config: str
    rows: list[Row]
    corners: list[dict]
    values: list[dict] = field(default_factory=list)
    verdicts: dict[str, dict] = field(default_factory=dict)
    verdict: str = ""
    extracted: list[str] = field(default_factory=list)
    schematic: list[str] = field(default_factory=list)

    @property
    def spec(self) -> Path:
        return self.folder / "spec"

    @property
    def corner_names(self) -> list[str]:
        """Corners of the configuration that this run covered, in the configuration's order."""
        seen = {parse_where(value["where"])[0] for value in self.values}
        if self.spec.is_dir():
            for bench in self.spec.iterdir():
                if bench.is_dir():
                    seen |= {SAMPLE_FOLDER.match(item.name)["corner"] for item in bench.iterdir() if item.is_dir()}
        return [corner["name"] for corner in self.corners if corner["name"] in seen]

    def corner(self, name: str) -> dict:
        return next(corner for corner in self.corners if corner["name"] == name)

    def bench_folder(self, bench: str, corner: str, sample: int | None = None) -> Path:
        name = corner if sample is None else f"{corner}_sample_{sample}"
        return self.spec / bench / name

    def samples(self, bench: str, corner: str) -> list[int]:
        folder = self.spec / bench
        found = []
        if folder.is_dir():
            for item in folder.iterdir():
                match = SAMPLE_FOLDER.match(item.name)
                if item.is_dir() and match["corner"] == corner and match["sample"]:
                    found.append(int(match["sample"]))
        return sorted(found)

    def row_values(self, name: str, corner: str) -> tuple[list[float], list[tuple[int, float]]]:
        """Nominal values and (sample, value) pairs of a row at a corner."""
        nominal, sampled = [], []
        for value in self.values:
            if value["row"] != name:
                continue
            where, sample, _ = parse_where(value["where"])
            if where != corner:
                continue
            number = float(value["value"])
            if sample is None:
                nominal.append(number)
            else:
                sampled.append((sample, number))
        return nominal, sorted(sampled)


def parse_where(where: str) -> tuple[str, int | None, str]:
    match = WHERE.match(where.strip())
    if not match:
        raise DatasheetError(f"cannot read the place '{where}'")
    sample = int(match["sample"]) if match["sample"] else None
    return match["corner"], sample, match["condition"] or ""


def read_rows(config: str) -> tuple[list[Row], list[dict]]:
    tables = crossings.read_tables(ROOT / config)
    corners = [corner for table in reversed(tables) for corner in table.get("corner", [])]
    unique = list({corner["name"]: corner for corner in corners}.values())
    rows = []
    for table in reversed(tables):
        for spec in table.get("spec", []):
            rows.append(Row(spec["name"], spec["figure"], spec.get("unit", ""), spec.get("about", ""),
                            spec.get("min"), spec.get("max"),
                            spec.get("corners", [corner["name"] for corner in unique]),
                            spec.get("samples", 0), spec.get("stretch", False), config))
    return rows, unique


def load_run(label: str, folder: Path, made_by: str, config: str, log: str | None = None) -> Run:
    rows, corners = read_rows(config)
    run = Run(label, folder, made_by, config, rows, corners)
    with open(need(folder / "spec" / "values.csv"), newline="") as handle:
        run.values = list(csv.DictReader(handle))
    known = {row.name for row in rows}
    strangers = sorted({value["row"] for value in run.values} - known)
    if strangers:
        raise DatasheetError(f"{folder}: rows {', '.join(strangers)} are not in {config}")

    # Verdicts are signoff's: report.json of a whole run, or the row lines that
    # signoff sim printed for a development run.
    report = folder / "report.json"
    if report.is_file():
        read_report(run, json.loads(report.read_text()))
    elif log is not None:
        read_log(run, log)
    else:
        raise DatasheetError(f"{report} is missing; a signoff sim run needs its printed output (--log)")

    netlists = folder / "netlists"
    if not netlists.is_dir():
        raise DatasheetError(f"{netlists} is missing")
    for path in sorted(netlists.glob("*.spice")):
        if path.name.endswith(".schematic.spice"):
            run.schematic.append(path.name.removesuffix(".schematic.spice"))
        else:
            run.extracted.append(path.name.removesuffix(".spice"))
    return run


def read_report(run: Run, report: dict) -> None:
    run.verdict = f"SIGNOFF {report['verdict']}"
    spec = report["checks"].get("spec")
    if spec is None:
        raise DatasheetError(f"{run.folder}/report.json has no spec check")
    for item in spec["items"]:
        if "/" in item["name"] or item["name"] not in {row.name for row in run.rows}:
            continue
        status = "met" if item["status"] == "pass" else "missed"
        run.verdicts[item["name"]] = {"status": status, "detail": item.get("text", ""),
                                      "pending": item.get("pending", "")}
    for text in spec.get("notes", []):
        match = STRETCH_NOTE.match(text)
        if match:
            run.verdicts[match["name"]] = {"status": plain_status(match["status"]) + " (stretch)",
                                           "detail": match["detail"] or "", "pending": ""}


def read_log(run: Run, text: str) -> None:
    for match in ROW_LINE.finditer(text):
        run.verdicts[match["name"]] = {"status": plain_status(match["status"]),
                                       "detail": match["detail"] or "", "pending": ""}


def plain_status(status: str) -> str:
    # signoff names the netlist of a row "schematic" as long as any cell of it
    # has no layout, so the datasheet gives the source in a column of its own.
    return re.sub(r" on the (schematic|layout|extracted netlist)", "", status.strip())


def read_bench_figures(folder: Path, required: list[str] = ()) -> dict:
    log = folder / "command.log" if (folder / "command.log").is_file() else folder / "run.log"
    try:
        return read_figures(need(log), required=list(required), allow_repeats=True)
    except RawFileError as error:
        raise DatasheetError(str(error)) from None


def printed_figures(folder: Path) -> dict[str, list[float]]:
    """Every value that a command bench printed under each name, or nothing when it did not run."""
    if not folder.is_dir():
        return {}
    figures = {}
    for line in need(folder / "command.log").read_text(errors="replace").splitlines():
        match = FIGURE_LINE.match(line)
        if match:
            figures.setdefault(match["name"], []).append(float(match["value"]))
    return figures


def deck_pair(folder: Path) -> tuple[int, int]:
    match = PAIR_PARAM.search(need(folder / "run.sp").read_text())
    if not match:
        raise DatasheetError(f"{folder / 'run.sp'} sets no fixed code pair")
    return int(match[1]), int(match[2])


# CURVES FROM THE BENCHES' OWN OUTPUT

def raw(path: Path):
    try:
        return read_plot(need(path))
    except RawFileError as error:
        raise DatasheetError(str(error)) from None


def code_index(pair: tuple[int, int]) -> int:
    return sim.CODES.index(pair)


def sparam_curves(run: Run) -> dict:
    curves = {}
    for corner in run.corner_names:
        plot = raw(run.bench_folder("sparam", corner) / "sparam_wide.raw")
        curves[corner] = {name: rf.db20(plot[name]) for name in ("s_2_1", "s_1_1", "s_2_2")}
        curves[corner]["freq"] = plot.scale
    return curves


@dataclass
class Trim:
    corner: str
    sample: int | None
    pair: tuple[int, int]
    measurements: int
    before_at_trim: float
    after_at_trim: float
    before_worst: float
    after_worst: float


def trim_result(run: Run, corner: str, sample: int | None) -> Trim:
    """Rejection before and after trim, from the raw files of one trim run."""
    folder = run.bench_folder("trim", corner, sample)
    printed = read_bench_figures(folder, ["trim_f", "trim_q", "trim_measurements", "ir_before_at_trim_db",
                                          "ir_at_trim_db", "ir_before_db", "ir_db"])
    pair = (int(printed["trim_f"].real), int(printed["trim_q"].real))

    def least(path: Path) -> float:
        plot = raw(path)
        return rf.least_rejection_db(plot.scale, plot["s_2_1"], band=trim.BAND)

    before_at_trim = least(folder / f"search{code_index(trim.DEFAULT)}.raw")
    after_at_trim = least(folder / f"search{code_index(pair)}.raw")

    # The bench sweeps the trimmed pair first and the untrimmed one second,
    # once only when they are the same pair.
    prefixes = ["own_"] + sorted(path.name.removeprefix("header_").removesuffix(".spice") + "_"
                                 for path in folder.glob("header_check*.spice"))
    default_index = 0 if pair == trim.DEFAULT else 1
    after_worst = min(least(folder / f"{prefix}0.raw") for prefix in prefixes)
    before_worst = min(least(folder / f"{prefix}{default_index}.raw") for prefix in prefixes)

    result = Trim(corner, sample, pair, int(printed["trim_measurements"].real), before_at_trim, after_at_trim,
                  before_worst, after_worst)
    for name, value in (("ir_before_at_trim_db", before_at_trim), ("ir_at_trim_db", after_at_trim),
                        ("ir_before_db", before_worst), ("ir_db", after_worst)):
        if abs(printed[name].real - value) > 0.01:
            raise DatasheetError(f"{folder}: {name} from the raw files is {value:.4f} dB, "
                                 f"the bench printed {printed[name].real:.4f} dB")
    return result


def trim_results(run: Run) -> list[Trim]:
    results = []
    for corner in run.corner_names:
        results.append(trim_result(run, corner, None))
        results += [trim_result(run, corner, sample) for sample in run.samples("trim", corner)]

    # Each sample's rejection after trim is the figure that the ir row judged.
    for row in run.rows:
        if row.figure != "trim.ir_db":
            continue
        for corner in run.corner_names:
            for sample, value in run.row_values(row.name, corner)[1]:
                found = [result for result in results if result.corner == corner and result.sample == sample]
                if not found:
                    raise DatasheetError(f"{run.bench_folder('trim', corner, sample)} is missing, "
                                         f"though row {row.name} holds a figure for it")
                if abs(found[0].after_worst - value) > 0.01:
                    raise DatasheetError(f"{run.bench_folder('trim', corner, sample)}: rejection after trim "
                                         f"{found[0].after_worst:.4f} dB, row {row.name} holds {value:.4f} dB")
    return results


def search_curves(extra: Run, corner: str, pair: tuple[int, int]) -> dict:
    """Notch against F at the trimmed Q, and depth and rejection against Q at the trimmed F.

    The production trim sweeps only the pairs that its search takes, so these
    come from the exhaustive sweep of every allowed pair in the datasheet's run.
    """
    folder = extra.bench_folder(MAP_BENCH, corner)

    def sweep(code: tuple[int, int]):
        if code not in sim.ALLOWED:
            raise DatasheetError(f"pair {code} lies outside the trim's allowed range, so it has no sweep")
        return raw(folder / f"full{sim.ALLOWED.index(code)}.raw")

    fcode, qcode = pair
    notch, edge = [], []
    for code in sim.ALLOWED_F:
        frequency, at_edge = notch_at(sweep((code, qcode)))
        notch.append(frequency)
        edge.append(at_edge)
    depth, rejection = [], []
    for code in sim.ALLOWED_Q:
        plot = sweep((fcode, code))
        depth.append(notch_depth_db(plot))
        rejection.append(rf.least_rejection_db(plot.scale, plot["s_2_1"], band=trim.BAND))
    return {"notch_hz": np.array(notch), "edge": np.array(edge), "depth_db": np.array(depth),
            "ir_db": np.array(rejection), "step_hz": float(plot.scale[1] - plot.scale[0])}


def notch_at(plot) -> tuple[float, bool]:
    """Frequency of the least S21 below 2 GHz, and whether it is the sweep's lowest point."""
    below = plot.scale <= 2.0e9
    index = int(np.argmin(rf.db20(plot["s_2_1"][below])))
    return float(plot.scale[below][index]), index == 0


def notch_depth_db(plot) -> float:
    """S21 at 2.44 GHz over S21 at the bottom of the notch."""
    notch, at_edge = notch_at(plot)
    if at_edge:
        raise DatasheetError(f"{plot.path}: the notch lies at or below the sweep's lowest frequency, "
                             "so its depth is unknown")
    s21 = plot["s_2_1"]
    return float(rf.db20(rf.value_at(plot.scale, s21, 2.44e9)) - rf.db20(rf.value_at(plot.scale, s21, notch)))


def unbiased_curves(extra: Run, corner: str, fcode: int) -> dict:
    plot = raw(extra.bench_folder("unbiased", corner) / f"unbiased{fcode}.raw")
    return {"depth_db": notch_depth_db(plot),
            "ir_db": rf.least_rejection_db(plot.scale, plot["s_2_1"], band=trim.BAND)}


def compression_curves(run: Run) -> dict:
    curves = {}
    for corner in run.corner_names:
        folder = run.bench_folder("p1db", corner)
        try:
            pin, pout = post.compression(folder)
        except (ValueError, OSError) as error:
            raise DatasheetError(str(error)) from None
        ip1db = rf.ip1db_dbm(pin, pout)
        check_against(run, "p1db", corner, ip1db, folder)
        curves[corner] = {"pin": pin, "gain": pout - pin, "ip1db": ip1db}
    return curves


def loop_margins(run: Run) -> dict:
    margins = {}
    for corner in run.corner_names:
        folder = run.bench_folder("stability", corner)
        by_code = []
        for code in sim.ALLOWED:
            path = need(folder / f"z{code_index(code)}.raw")
            try:
                found = sim.loop_crossings(*sim.loop_impedance(path))
            except RawFileError as error:
                raise DatasheetError(str(error)) from None
            if not found:
                raise DatasheetError(f"{path}: Im(Z_loop) never crosses zero at code pair {code}")
            by_code.append(min(real for _, real in found))
        margins[corner] = np.array(by_code)
        check_against(run, "loop_margin", corner, float(np.min(by_code)), folder)
    return margins


def check_against(run: Run, row: str, corner: str, value: float, folder: Path) -> None:
    """A curve must end on the figure that signoff judged at that corner."""
    nominal, _ = run.row_values(row, corner)
    if nominal and all(abs(value - printed) > 0.01 * max(1.0, abs(printed)) for printed in nominal):
        raise DatasheetError(f"{folder}: the curve gives {value:.4g} for {row}, the run holds {nominal}")


# TEXT

def number(value: float) -> str:
    return f"{value:.4g}"


def escape(text: str) -> str:
    """Text with the characters that reStructuredText reads as markup escaped."""
    return re.sub(r"([|*`])", r"\\\1", text)


def paragraph(text: str) -> list[str]:
    return crossings.paragraph(text)


def list_table(header: list[str], rows: list[list[str]]) -> list[str]:
    return crossings.list_table(header, rows)


def heading(text: str, underline: str) -> list[str]:
    return [text, underline * len(text), ""]


def figure(path: str, caption: str) -> list[str]:
    return [f".. figure:: plots/{Path(path).name}", "   :width: 90%", ""] + [
        "   " + line if line else "" for line in paragraph(caption)]


def netlist_word(run: Run) -> str:
    return "extracted" if run.extracted else "schematic"


def source_of(run: Run, row: Row) -> str:
    if row.bench == MODEL_BENCH:
        return f"model against {netlist_word(run)}"
    return netlist_word(run)


def joined(items: list[str]) -> str:
    return items[0] if len(items) == 1 else ", ".join(items[:-1]) + " and " + items[-1]


def netlist_text(run: Run) -> str:
    parts = []
    if run.extracted:
        parts.append(joined(run.extracted) + " extracted from the layout (capacitance only)")
    if run.schematic:
        parts.append(joined(run.schematic) + " on the schematics")
    return ", with ".join(parts) if parts else "no netlist"


def deck_schematics(config: str) -> list[str]:
    """Cells that a configuration's decks include straight from their schematic netlists."""
    found = []
    for table in crossings.read_tables(ROOT / config):
        for bench in table.get("bench", []):
            if "deck" in bench:
                text = (ROOT / bench["deck"]).read_text()
                found += re.findall(r"^\.include\s+build/netlist/(\w+)\.spice", text, re.MULTILINE)
    return sorted(set(found))


def cell_text(run: Run, row: Row, corner: str) -> str:
    nominal, sampled = run.row_values(row.name, corner)
    if sampled:
        values = [value for _, value in sampled]
        text = f"{number(min(values))} to {number(max(values))} ({len(values)} samples)"
        if nominal:
            text = f"{number(row.worst(nominal))}, " + text
        return text
    if nominal:
        if len(nominal) == 1:
            return number(nominal[0])
        return f"{number(row.worst(nominal))} (worst of {len(nominal)})"
    if corner not in row.corners:
        return "not set"
    return "no figure"


def status_text(run: Run, row: Row) -> str:
    verdict = run.verdicts.get(row.name)
    has_values = any(value["row"] == row.name for value in run.values)
    if verdict is None:
        if has_values:
            raise DatasheetError(f"{run.folder}: row {row.name} has figures but no verdict")
        return "no figure, not in this run"
    status = verdict["status"]
    if not has_values:
        status = f"no figure: {verdict['detail'] or status}"
    if verdict["pending"]:
        status += f" (pending: {verdict['pending']})"
    return escape(status)


@dataclass
class Sources:
    main: Run
    core: Run | None
    extra: Run
    crossing_runs: list[Run]
    command: str


def function_section() -> list[str]:
    lines = heading("Function", "-")
    lines += paragraph(
        "pienotch-lna is a 2.44 GHz low-noise amplifier for the radio of a wearable health patch. "
        "It drives the 50-ohm input of a mixer whose LO sits 500 MHz below the channel, so the image "
        "of the 2.40 to 2.48 GHz band falls at 1.40 to 1.48 GHz. A third-order active notch on the "
        "interstage node X puts a trimmed zero across the image band. Its negative-resistance device, "
        "a source follower with a capacitive divider, cancels most of the loss of a Q = 8 coil, so the "
        "notch is deep at the image while the wanted band stays clear.")
    lines += paragraph(
        "The amplifier runs from 1.71 to 1.89 V over -20 to 85 C and is built on SKY130 transistors. "
        "The input stage is a cascode common-source stage with inductive source degeneration. The "
        "second stage is a degenerated cascode with an LC match to the mixer. A constant-gm reference "
        "with start-up biases both stages and feeds the reference current of the notch's Q DAC. The "
        "coils are lumped models with a Q of 8 and sit outside the drawn core.")
    lines += heading("Block diagram", "-")
    lines += ["::", ""] + ["   " + line for line in BLOCK_DIAGRAM.strip("\n").splitlines()] + [""]
    return lines


BLOCK_DIAGRAM = """
 RFIN - pad - Lg -+- lna_input ---------- X ------------ lna_output - pad - RFOUT
                  |  (Cdc, M1, Cex,       | Ld1 to VDD     (RX, CX, Cc, M3, R3,
                  |   cascode M2A/B/C,    |                 cascode M4, RD2,
                  |   LG switches)        |                 RD2L, Co, CT; Ld2)
                  Ls to VSS               Lf
                                          |
                                     notch_core (Mf, C1, C2 bank F[2:0], Q DAC Q[3:0])
 bias_gm (constant gm, start-up, replicas, EN, code B[3:0]) - VB1, VB2, IQ - to the three blocks
 supply - bond wire - VDD pin - decap (bypass and snubber)
"""

PINS = [
    ["RFIN", "in", "RF input from a 50-ohm source, DC blocked on chip", "RF, 50 ohm"],
    ["RFOUT", "out", "RF output to the 50-ohm mixer input, DC blocked on chip", "RF, 50 ohm"],
    ["VDD", "supply", "supply of every block, bypassed on chip by the decap cell", "1.71 to 1.89 V"],
    ["VSS", "supply", "VSS is the ground. Every figure holds with VSS joined to the ground of the RF ports "
     "with no inductance between them. Inductance in series with VSS, such as a down-bond's, takes "
     "Rollett K below 1 at ff_cold.", "0 V"],
    ["F[2:0]", "in", "notch frequency code (capacitor bank and matching legs of the DAC reference)",
     "static, 0 V or VDD"],
    ["Q[3:0]", "in", "notch Q code (Q DAC), code 0 gives the least negative resistance", "static, 0 V or VDD"],
    ["EN", "in", "high: amplifier on; low: power-down, leakage only", "static, 0 V or VDD"],
    ["LG", "in", "high: low gain; low: high gain", "static, 0 V or VDD"],
    ["B[3:0]", "in", "stage-current code, set on the tester from the supply current at 27 C and 1.8 V",
     "static, 0 V or VDD"],
]


def pins_section() -> list[str]:
    lines = heading("Pins", "-")
    lines += list_table(["pin", "direction", "function", "level"], PINS)
    lines += paragraph("The trim pins are static. The benches tie each one through 1 kohm to VDD or "
                       "to VSS.")
    return lines


def trim_section(sources: Sources, results: list[Trim]) -> list[str]:
    run = sources.main
    default_f, default_q = trim.DEFAULT
    ends = ", ".join(f"{temp:g} C at {vdd:g} V" for temp, vdd in trim.CHECKS)
    lines = heading("Trim", "-")
    lines += paragraph(
        "Production first sets the stage-current code B[3:0] from one DC reading a step: the supply "
        f"current at {trim.TRIM_TEMP:g} C and {trim.TRIM_VDD:g} V with F = 7, Q = 15, each bit from the "
        "top kept while the current stays at or under the target, so the code is the largest one under "
        "it. Every bench finds its own part's code the same way.")
    lines += paragraph(
        f"Production then picks both codes at {trim.TRIM_TEMP:g} C and {trim.TRIM_VDD:g} V, for each "
        f"process corner and for each mismatch sample, from at most {trim.MAX_MEASUREMENTS} S21 "
        "sweeps from 1.3 to 2.6 GHz at the ports, with no probe inside the amplifier. The notch "
        "frequency read from the sweeps sets F by bisection, a search along Q follows, and the "
        "measured pair with the largest least in-band rejection is taken. A part below "
        f"{trim.PASS_LIMIT_DB:g} dB at {trim.TRIM_TEMP:g} C, or whose notch no allowed F brings "
        "into the image band, is rejected. The pass limit is 20 dB plus the largest drop from "
        f"{trim.TRIM_TEMP:g} C to the range ends and to low gain in the trim records, so a part "
        "that passes meets 20 dB over temperature, supply and both gain modes. The allowed range "
        f"of pairs (F = {min(sim.ALLOWED_F)} to {max(sim.ALLOWED_F)}, Q = {min(sim.ALLOWED_Q)} to "
        f"{max(sim.ALLOWED_Q)}) is proven stable by the stability bench at every corner and in "
        "mismatch samples at ff_cold.")
    lines += paragraph(
        f"The pair is then checked at the corner's own conditions and at the ends of the ranges "
        f"({ends}). The rejection after trim is the least of these. The untrimmed default pair "
        f"(F = {default_f}, Q = {default_q}) is swept on the same conditions, so rejection is given "
        f"before and after trim on two bases: at {trim.TRIM_TEMP:g} C and {trim.TRIM_VDD:g} V, and "
        "worst over the conditions.")
    lines += paragraph(
        f"The codes below are those that the trim bench picked in run {run.label}, with the notch "
        f"core {netlist_word(run)}. The generator computes the rejection again from the "
        "bench's raw files and stops unless it agrees with what the bench printed within 0.01 dB.")
    rows = []
    for result in results:
        rows.append([result.corner, "nominal" if result.sample is None else str(result.sample),
                     str(result.pair[0]), str(result.pair[1]), str(result.measurements),
                     number(result.before_at_trim), number(result.after_at_trim),
                     number(result.before_worst), number(result.after_worst)])
    lines += list_table(["corner", "sample", "F", "Q", "measurements",
                         f"before, {trim.TRIM_TEMP:g} C (dB)", f"after, {trim.TRIM_TEMP:g} C (dB)",
                         "before, worst (dB)", "after, worst (dB)"], rows)
    return lines


def figures_section(sources: Sources) -> list[str]:
    main, core = sources.main, sources.core
    corners = main.corner_names
    lines = heading("Figures", "-")
    text = (f"Every row of the configuration is listed at every corner of run {main.label}. "
            f"Its transistor rows simulate {netlist_text(main)}. ")
    if core is not None:
        extra_cells = [cell for cell in deck_schematics(core.config) if cell not in core.extracted]
        text += (f"The core's own row (run {core.label}) simulates {netlist_text(core)}"
                 + (f", and {joined(extra_cells)} included by its deck from the schematic netlist"
                    if extra_cells else "") + ". ")
    text += ("The model rows compare the Verilog-A model with the same transistor netlist. "
             "A cell gives the worst figure at that corner, the span of the mismatch samples, "
             "\"no figure\" where the run holds none, or \"not set\" where the row does not "
             "apply to that corner. The last column of the trim table holds the ir row's figure "
             "for every sample. The status is signoff's.")
    if main.extracted and main.schematic:
        text += (" signoff words it \"on the schematic\" as long as any cell of the netlist has no "
                 "layout, while the run's netlist folder shows that the core was extracted.")
    lines += paragraph(text)
    header = ["row", "limit"] + corners + ["status", "source", "run"]
    table = []
    for run in [main] + ([core] if core else []):
        for row in run.rows:
            cells = [cell_text(run, row, corner) if corner in run.corner_names else "not run"
                     for corner in corners]
            table.append([f"``{row.name}``", row.limit] + cells + [status_text(run, row), source_of(run, row),
                                                                  run.label])
    lines += list_table(header, table)
    lines += paragraph("What each row measures:")
    for run in [main] + ([core] if core else []):
        for row in run.rows:
            lines += textwrap.wrap(f"- ``{row.name}``: {escape(row.about)}.", width=80, subsequent_indent="  ")
    return lines + [""]


def curves_section(sources: Sources, results: list[Trim], out: Path) -> list[str]:
    main, extra = sources.main, sources.extra
    where = f"run {main.label}, notch core {netlist_word(main)}"
    generated = "Generated by ``python3 -m pienotch.datasheet``"
    lines = heading("Curves", "-")

    curves = sparam_curves(main)
    pair = deck_pair(main.bench_folder("sparam", main.corner_names[0]))
    plots.sparam_corners(curves, out / "sparam_corners.png", where)
    lines += figure("sparam_corners.png",
                    f"S21, S11 and S22 from 1.0 to 3.5 GHz at each corner, at the fixed pair of the "
                    f"sparam bench (F = {pair[0]}, Q = {pair[1]}). The grey bands are the wanted band and "
                    f"its image. {generated} from the sparam bench's sparam_wide.raw, {where}.")

    plots.trim_rejection(results, out / "trim_rejection.png", where)
    lines += figure("trim_rejection.png",
                    f"Least in-band rejection before trim (F = {trim.DEFAULT[0]}, Q = {trim.DEFAULT[1]}) "
                    f"and after trim at each corner, nominal and every mismatch sample, at "
                    f"{trim.TRIM_TEMP:g} C and {trim.TRIM_VDD:g} V and worst over the conditions. "
                    f"{generated} from the trim bench's search, own and check raw files, {where}.")

    twins = same_trim_conditions(main)
    if twins:
        lines += paragraph(f"{twins} Their curves at {trim.TRIM_TEMP:g} C and {trim.TRIM_VDD:g} V "
                           "coincide in the next two figures.")

    nominal = {result.corner: result for result in results if result.sample is None}
    search = {corner: search_curves(extra, corner, nominal[corner].pair) for corner in main.corner_names}
    plots.notch_against_f(search, {corner: nominal[corner].pair for corner in search},
                          out / "notch_frequency.png", where)
    lines += figure("notch_frequency.png",
                    f"Notch frequency against the F code at each corner's trimmed Q, at {trim.TRIM_TEMP:g} C "
                    f"and {trim.TRIM_VDD:g} V with the corner's process, resistors and capacitors. "
                    "A downward triangle marks a notch at or below 1.3 GHz, the lowest frequency of "
                    f"trim's sweep. {generated} from the sweep of every allowed pair in the trim_records "
                    f"bench of run {extra.label}.")

    unbiased = {corner: unbiased_curves(extra, corner, nominal[corner].pair[0]) for corner in main.corner_names}
    grid_mhz = round(max(curve["step_hz"] for curve in search.values()) / 1e6, 3)
    plots.depth_against_q(search, unbiased, {corner: nominal[corner].pair for corner in search},
                          out / "notch_depth.png", where)
    lines += figure("notch_depth.png",
                    f"Notch depth (S21 at 2.44 GHz over S21 at the notch) and least in-band rejection "
                    f"against the Q code at each corner's trimmed F, at {trim.TRIM_TEMP:g} C and "
                    f"{trim.TRIM_VDD:g} V. The depth is read on trim's {grid_mhz:g} MHz grid, so a sharp notch "
                    "reads shallower than it is. The dashed lines are the same amplifier with its core's IQ "
                    f"tied to VSS, so Mf and the Q DAC carry no current and the notch is passive. "
                    f"{generated} from the sweep of every allowed pair in the trim_records bench and "
                    f"the unbiased bench of run {extra.label}.")

    compression = compression_curves(main)
    pair = deck_pair(main.bench_folder("p1db", main.corner_names[0]))
    plots.compression(compression, out / "compression.png", where)
    lines += figure("compression.png",
                    "Gain of a 2.44 GHz tone against the available input power at each corner, with "
                    f"the input 1 dB compression point marked, at the p1db bench's fixed pair (F = {pair[0]}, "
                    f"Q = {pair[1]}). "
                    f"{generated} from the p1db bench's step raw files, {where}.")

    margins = loop_margins(main)
    plots.loop_margin(margins, out / "loop_margin.png", where)
    lines += figure("loop_margin.png",
                    "Least Re(Z_loop) where Im(Z_loop) crosses zero, 0.1 to 10 GHz, at each of the "
                    "128 code pairs (index 16 F + Q) and each corner's own conditions. "
                    f"{generated} from the stability bench's z raw files, {where}.")

    need(ROOT / LAYOUT_PLOT)
    lines += figure(LAYOUT_PLOT,
                    "The drawn notch core (layout/notch_core.tcl), rendered by ``make layout-plot``.")
    return lines


def same_trim_conditions(run: Run) -> str:
    """A sentence naming corners that differ only in temperature and supply, or nothing."""
    groups = {}
    for name in run.corner_names:
        corner = run.corner(name)
        groups.setdefault((corner["process"], corner.get("res"), corner.get("cap")), []).append(name)
    alike = [names for names in groups.values() if len(names) > 1]
    return " ".join(f"{' and '.join(names)} differ only in temperature and supply." for names in alike)


def designer_section(sources: Sources) -> list[str]:
    main, extra = sources.main, sources.extra
    lines = heading("Output match, spread and model", "-")

    # OUTPUT MATCH
    lines += heading("Output match in band", "^")
    rows = []
    pair = None
    for corner in main.corner_names:
        folder = main.bench_folder("sparam", corner)
        printed = read_bench_figures(folder, ["s21_db", "s11_max_db", "s22_max_db"])
        pair = deck_pair(folder)
        rows.append([corner] + [number(printed[name].real) for name in ("s21_db", "s11_max_db", "s22_max_db")])
    lines += paragraph(
        f"The sparam bench prints S22 beside S21 and S11 at its fixed pair (F = {pair[0]}, "
        f"Q = {pair[1]}). The specification sets no limit on S22. Generated from run {main.label}, "
        f"with the notch core {netlist_word(main)}.")
    lines += list_table(["corner", "S21 at 2.44 GHz (dB)", "largest S11, 2.40 to 2.48 GHz (dB)",
                         "largest S22, 2.40 to 2.48 GHz (dB)"], rows)

    # SPREAD
    lines += heading("Spread over the corners and crossings", "^")
    table = []
    s21_all, idd_all = [], []
    for corner in main.corner_names:
        s21, _ = main.row_values("s21", corner)
        idd, _ = main.row_values("idd", corner)
        idd_run = main.label
        if not idd:
            idd, _ = extra.row_values("idd", corner)
            idd_run = extra.label
        s21_all += s21
        idd_all += idd
        label = main.label if idd_run == main.label else f"{main.label}, current from {idd_run}"
        table.append(spread_row(main.corner(corner), s21, idd, label))
    for run in sources.crossing_runs:
        corner = run.corner_names[0] if run.corner_names else run.label
        s21, _ = run.row_values("s21", corner)
        idd, _ = run.row_values("idd", corner)
        s21_all += s21
        idd_all += idd
        table.append(spread_row(run.corner(corner), s21, idd, run.label))
    scope = "the corners and the crossings" if sources.crossing_runs else "the corners (no crossing run was given)"
    if s21_all and idd_all:
        lines += paragraph(
            f"Over {scope}, S21 at 2.44 GHz spreads from {number(min(s21_all))} to {number(max(s21_all))} dB "
            f"and the supply current at Q = 15 from {number(min(idd_all))} to {number(max(idd_all))} mA. "
            "The supply current row is set at typical alone, so its figures at the other corners come "
            f"from the supply bench of run {extra.label}. "
            + ("Every figure here comes from the transistors with the notch core extracted."
               if all(run.extracted for run in [main, extra] + sources.crossing_runs) else
               "Runs that simulate the core's schematic are named as such under Runs."))
    else:
        lines += paragraph(f"The runs hold no S21 or supply current over {scope}.")
    lines += list_table(["corner", "process", "VDD (V)", "temperature (C)", "resistors and capacitors",
                         "S21 at 2.44 GHz (dB)", "supply current, Q = 15 (mA)", "run"], table)

    # MODEL
    lines += heading("Model against the transistors", "^")
    model_rows = [row for row in main.rows if row.bench == MODEL_BENCH]
    lines += paragraph(
        "The model bench fits the Verilog-A model to block simulations at each corner and compares it "
        "with the transistors at the same code pair. Its rows ("
        + ", ".join(f"``{row.name}``" for row in model_rows)
        + ") stand in the table of figures. The bench also prints the model's own figures, listed "
        f"here from run {main.label}. A cell reads \"no figure\" where the run holds none.")
    printed = {corner: printed_figures(main.bench_folder(MODEL_BENCH, corner)) for corner in main.corner_names}
    meanings = {name: f"{meaning} ({unit})" for name, meaning, unit in MODEL_FIGURES}
    names = list(meanings) + sorted({name for figures in printed.values() for name in figures} - set(meanings))
    rows = []
    for name in names:
        cells = [", ".join(number(value) for value in printed[corner].get(name, [])) or "no figure"
                 for corner in main.corner_names]
        rows.append([f"``{name}``", meanings.get(name, "printed by the model bench")] + cells)
    lines += list_table(["figure", "meaning"] + main.corner_names, rows)

    # FITTED PARAMETERS
    lines += heading("Model parameters", "^")
    lines += paragraph(
        "The parameters that the model bench fitted at each corner, in SI units, as its model card "
        "(model_card.spice in the bench's folder) gives them to the module of model/pienotch_lna.va. "
        f"Generated from run {main.label}.")
    fitted = {corner: model_values(main.bench_folder(MODEL_BENCH, corner)) for corner in main.corner_names}
    names = sorted({name for values in fitted.values() for name in values})
    rows = [[f"``{name}``"] + [f"{fitted[corner][name]:.4g}" if name in fitted[corner] else "no figure"
                               for corner in main.corner_names] for name in names]
    lines += list_table(["parameter"] + main.corner_names, rows)
    return lines


def model_values(folder: Path) -> dict[str, float]:
    """The fitted model parameters of one model bench run, or nothing when it did not run."""
    if not folder.is_dir():
        return {}
    path = need(folder / "model_values.json")
    try:
        values = json.loads(path.read_text())
        return {str(name): float(value) for name, value in values.items()}
    except (ValueError, AttributeError, TypeError) as error:
        raise DatasheetError(f"{path}: not a table of model parameters ({error})") from None


def spread_row(corner: dict, s21: list[float], idd: list[float], label: str) -> list[str]:
    return [corner["name"], corner["process"], f"{corner['vdd']:g}", f"{corner['temp']:g}",
            corner.get("res", "typical"), number(s21[0]) if s21 else "no figure",
            number(max(idd)) if idd else "no figure", label]


def runs_section(sources: Sources) -> list[str]:
    lines = heading("Runs", "-")
    runs = [run for run in [sources.main, sources.core, sources.extra] + sources.crossing_runs if run]
    verdicts = " ".join(f"Run {run.label} ended {run.verdict}." for run in runs if run.verdict)
    lines += paragraph("Each table and curve above names one of these runs. "
                       + (verdicts or "None of them is a whole signoff run, so none gives a verdict."))
    rows = []
    for run in runs:
        folder = run.folder.relative_to(ROOT) if run.folder.is_relative_to(ROOT) else run.folder
        rows.append([run.label, run.config, f"``{folder}``", escape(run.made_by), netlist_text(run)])
    lines += list_table(["run", "configuration", "folder", "made by", "netlist"], rows)
    lines += paragraph("The generator's command was:")
    lines += ["::", ""] + ["   " + line for line in wrap_command(sources.command)] + [""]
    return lines


def wrap_command(command: str) -> list[str]:
    lines = []
    for word in shlex.split(command):
        if word.startswith("--") or not lines:
            lines.append(shlex.quote(word))
        else:
            lines[-1] += " " + shlex.quote(word)
    if len(lines) == 1:
        return lines
    return [lines[0] + " \\"] + ["  " + line + " \\" for line in lines[1:-1]] + ["  " + lines[-1]]


def document(sources: Sources, out: Path) -> str:
    main = sources.main
    lines = ["pienotch-lna datasheet", "======================", ""]
    lines += paragraph(
        "This datasheet is generated by ``python3 -m pienotch.datasheet`` (``make datasheet``) from the "
        "runs listed at its end, and so are its plots. Edit the generator, not the datasheet.")
    if not (main.folder / "report.json").is_file():
        sampled = any(parse_where(value["where"])[1] is not None for value in main.values)
        lines += paragraph(
            f"The main run is a development run of signoff sim at {', '.join(main.corner_names)} only"
            + ("" if sampled else ", without mismatch samples")
            + ", not a whole signoff run, so its figures are no sign-off.")
    results = trim_results(main)
    lines += function_section()
    lines += pins_section()
    lines += trim_section(sources, results)
    lines += figures_section(sources)
    lines += curves_section(sources, results, out)
    lines += designer_section(sources)
    lines += runs_section(sources)
    return "\n".join(lines).rstrip() + "\n"


# COMMAND

def load_crossings(folder: Path, made_by: str) -> list[Run]:
    rows, corners = read_rows(CROSSINGS_CONFIG)
    own = tomllib.loads((ROOT / CROSSINGS_CONFIG).read_text()).get("corner", [])
    runs = []
    for corner in own:
        # make crossings keeps the printed output of each run in a JSON record.
        record = json.loads(need(folder / f"{corner['name']}.json").read_text())
        runs.append(load_run(corner["name"], folder / corner["name"], made_by, CROSSINGS_CONFIG,
                             log=record["stdout"]))
    return runs


def read_text(path: str | None) -> str | None:
    return need(Path(path)).read_text(errors="replace") if path else None


def main(argv: list[str]) -> int:
    parser = argparse.ArgumentParser(prog="python3 -m pienotch.datasheet")
    parser.add_argument("run", help=f"folder of a run of {CONFIG}")
    parser.add_argument("--made-by", required=True, help="commit and command that made the run")
    parser.add_argument("--log", help="printed output of signoff sim, for a run with no report.json")
    parser.add_argument("--core", help=f"folder of a run of {CORE_CONFIG}")
    parser.add_argument("--core-made-by", help="commit and command of the core run, if not those of the run")
    parser.add_argument("--core-log", help="printed output of signoff sim for the core run")
    parser.add_argument("--extra", required=True, help=f"folder of the run of {EXTRA_CONFIG}")
    parser.add_argument("--extra-log", required=True, help="printed output of that run")
    parser.add_argument("--extra-made-by", required=True, help="commit and command of that run")
    parser.add_argument("--crossings", help="folder of the runs of make crossings")
    parser.add_argument("--crossings-made-by", help="commit of the crossing runs")
    parser.add_argument("--out", default="doc/datasheet.rst", help="datasheet to write; plots go beside it")
    options = parser.parse_args(argv)
    if options.crossings and not options.crossings_made_by:
        parser.error("--crossings needs --crossings-made-by")

    main_run = load_run("main", ROOT / options.run, options.made_by, CONFIG, read_text(options.log))
    if not main_run.corner_names:
        raise DatasheetError(f"{options.run} holds no corner of {CONFIG}")
    core_run = None
    if options.core:
        core_run = load_run("core", ROOT / options.core, options.core_made_by or options.made_by, CORE_CONFIG,
                            read_text(options.core_log))
    extra_run = load_run("extra", ROOT / options.extra, options.extra_made_by, EXTRA_CONFIG,
                         read_text(options.extra_log))
    crossing_runs = []
    if options.crossings:
        crossing_runs = load_crossings(ROOT / options.crossings, options.crossings_made_by)

    command = "python3 -m pienotch.datasheet " + " ".join(shlex.quote(arg) for arg in argv)
    sources = Sources(main_run, core_run, extra_run, crossing_runs, command)
    out = ROOT / options.out
    text = document(sources, out.parent / "plots")
    out.write_text(text)
    print(f"wrote {options.out} and its plots in {out.parent / 'plots'}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except (DatasheetError, RawFileError, ValueError, KeyError, OSError, tomllib.TOMLDecodeError) as error:
        print(f"datasheet: {error}", file=sys.stderr)
        sys.exit(1)
