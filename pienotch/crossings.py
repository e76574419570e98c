"""Every bench at the crossing corners, and doc/crossings.rst from signoff's verdicts."""

from __future__ import annotations

import argparse
import csv
import json
import re
import subprocess
import sys
import textwrap
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

ROW_LINE = re.compile(r"^row (?P<name>\S+), (?P<status>[^:]+)(?:: (?P<detail>.*))?$", re.MULTILINE)
LIMIT = re.compile(r"\((?P<limit>at (?:least|most) [^)]*)\)")


class CrossingError(RuntimeError):
    """The configuration or a run's output cannot be read."""


@dataclass
class Config:
    path: str
    corners: list[dict]       # defined in the file itself, not in its includes
    benches: list[str]
    specs: list[dict]
    own_specs: list[dict]     # rows of the file itself
    drawn: list[str]


@dataclass
class Run:
    name: str
    command: list[str]
    rows: list[str]
    corners: list[str]
    returncode: int | None = None
    stdout: str = ""
    stderr: str = ""
    results: dict = field(default_factory=dict)
    values: list[dict] = field(default_factory=list)


# CONFIGURATION

def read_tables(path: Path, seen: tuple = ()) -> list[dict]:
    if path in seen:
        raise CrossingError(f"{path} includes itself")
    with open(path, "rb") as handle:
        table = tomllib.load(handle)
    included = table.get("include", [])
    if isinstance(included, str):
        included = [included]
    tables = [table]
    for name in included:
        tables += read_tables(ROOT / name, seen + (path,))
    return tables


def read_config(path: str) -> Config:
    tables = read_tables(ROOT / path)
    benches = [bench["name"] for table in reversed(tables) for bench in table.get("bench", [])]
    specs = [spec for table in reversed(tables) for spec in table.get("spec", [])]

    # A cell is drawn once it has a layout, from [library] or its own [[cell]].
    library = next((table["library"] for table in tables if "library" in table), {})
    own = {cell["name"]: cell for table in tables for cell in table.get("cell", [])}
    drawn = []
    for name in list(library.get("cells", [])) + [name for name in own if name not in library.get("cells", [])]:
        layout = own.get(name, {}).get("layout", library.get("layout", ""))
        if layout:
            drawn.append(name)

    if not tables[0].get("corner"):
        raise CrossingError(f"{path} defines no corner of its own")
    return Config(path, tables[0]["corner"], benches, specs, tables[0].get("spec", []), drawn)


def bench_of(spec: dict) -> str:
    return spec["figure"].split(".", 1)[0]


# RUNS

def plan(config: Config, out: Path, jobs: int) -> list[Run]:
    runs = []
    nominal = [spec["name"] for spec in config.specs if not spec.get("samples") and bench_of(spec) in config.benches]
    for corner in config.corners:
        name = corner["name"]
        command = ["signoff", "sim", config.path, *config.benches, "--corner", name, "--samples", "0",
                   "-j", str(jobs), "--out", str(out / name)]
        runs.append(Run(name, command, nominal, [name]))

    # The file's own rows with samples each get a run of their bench at their corners.
    for spec in config.own_specs:
        if spec.get("samples"):
            corners = spec.get("corners", [])
            command = ["signoff", "sim", config.path, bench_of(spec), "-j", str(jobs), "--out", str(out / spec["name"])]
            if corners:
                command += ["--corner", ",".join(corners)]
            runs.append(Run(spec["name"], command, [spec["name"]], corners))
    return runs


def execute(run: Run, out: Path) -> None:
    print("$ " + " ".join(run.command), flush=True)
    result = subprocess.run(run.command, cwd=ROOT, capture_output=True, text=True, check=False)
    record = {"command": run.command, "returncode": result.returncode,
              "stdout": result.stdout, "stderr": result.stderr}
    (out / f"{run.name}.json").write_text(json.dumps(record, indent=1))
    print(result.stdout, end="", flush=True)
    print(result.stderr, end="", file=sys.stderr, flush=True)


def load(run: Run, out: Path) -> None:
    path = out / f"{run.name}.json"
    if not path.is_file():
        return
    record = json.loads(path.read_text())
    if record["command"] != run.command:
        raise CrossingError(f"{path} was made by another command: {' '.join(record['command'])}")
    run.returncode, run.stdout, run.stderr = record["returncode"], record["stdout"], record["stderr"]

    # Verdicts are signoff's: the printed row lines give each row's name, and
    # spec/table.md lists the same rows in the same order with their status.
    lines = [match.groupdict() for match in ROW_LINE.finditer(run.stdout)]
    table = out / run.name / "spec" / "table.md"
    if not lines:
        return
    if not table.is_file():
        raise CrossingError(f"{table} is missing, though signoff printed row lines")
    entries = read_table(table)
    if len(entries) != len(lines):
        raise CrossingError(f"{table} has {len(entries)} rows, signoff printed {len(lines)}")
    for line, entry in zip(lines, entries):
        if not entry["Status"].startswith(line["status"]):
            raise CrossingError(f"{table}: '{entry['Status']}' does not follow row {line['name']}, {line['status']}")
        limit = LIMIT.search(line["detail"] or "")
        run.results[line["name"]] = {
            "status": entry["Status"],
            "worst": entry["Worst"],
            "unit": entry["Unit"],
            "where": entry["Where"],
            "limit": limit.group("limit") if limit else entry["Limit"],
            "detail": line["detail"] or "",
        }
    values = out / run.name / "spec" / "values.csv"
    if values.is_file():
        with open(values, newline="") as handle:
            run.values = list(csv.DictReader(handle))


def table_cells(line: str) -> list[str]:
    """Cells of one Markdown table line. A row's meaning may hold an escaped
    pipe (|S21 - S21|, written \\|), which is text and not a cell border."""
    inner = line.strip()
    inner = inner[1:] if inner.startswith("|") else inner
    inner = inner[:-1] if inner.endswith("|") and not inner.endswith("\\|") else inner
    return [cell.strip().replace("\\|", "|") for cell in re.split(r"(?<!\\)\|", inner)]


def read_table(path: Path) -> list[dict]:
    lines = [line for line in path.read_text().splitlines() if line.startswith("|")]
    if len(lines) < 2:
        raise CrossingError(f"{path} holds no table")
    header = table_cells(lines[0])
    if not {"Worst", "Unit", "Where", "Limit", "Status"} <= set(header):
        raise CrossingError(f"{path}: unexpected header {header}")
    entries = []
    for line in lines[2:]:
        cells = table_cells(line)
        if len(cells) != len(header):
            raise CrossingError(f"{path}: cannot read '{line}'")
        entries.append(dict(zip(header, cells)))
    return entries


def result(run: Run, row: str) -> dict:
    """signoff's result for a row, or a miss when the run printed none."""
    if row in run.results:
        return run.results[row]
    if run.returncode is None:
        reason = "not run"
    else:
        reason = f"no result (signoff sim exited {run.returncode})"
    return {"status": reason, "worst": "", "unit": "", "where": "", "limit": "", "detail": ""}


def met(entry: dict) -> bool:
    return entry["status"].startswith("met")


def cell_text(entry: dict) -> str:
    status = re.sub(r" on the [a-z ]+?(?= \(|$)", "", entry["status"])
    if not met(entry):
        status = f"**{status}**"
    return f"{number(entry['worst'])} {status}".strip()


def number(text: str) -> str:
    try:
        return f"{float(text):.4g}"
    except ValueError:
        return text


# NOTE

def source(config: Config) -> str:
    if not config.drawn:
        return "the schematic netlists of every cell"
    return ("the extracted layout (C only) of " + ", ".join(config.drawn)
            + " and the schematic netlists of the other cells")


def list_table(header: list[str], rows: list[list[str]], widths: list[int] | None = None) -> list[str]:
    lines = [".. list-table::", "   :header-rows: 1"]
    if widths:
        lines.append("   :widths: " + " ".join(str(width) for width in widths))
    lines.append("")
    for row in [header] + rows:
        lines.append(f"   * - {row[0]}")
        lines += [f"     - {cell}" for cell in row[1:]]
    return lines + [""]


def paragraph(text: str) -> list[str]:
    return textwrap.wrap(text, width=80) + [""]


def note(config: Config, runs: list[Run]) -> str:
    crossings = [run for run in runs if run.name in {corner["name"] for corner in config.corners}]
    mismatch = [run for run in runs if run not in crossings]

    lines = ["Crossings of the ranges", "=======================", ""]
    lines += paragraph("This note is generated by ``pienotch/crossings.py`` (``make crossings``) from "
                       "the ``signoff sim`` runs listed at its end. Edit the generator, not the note.")
    lines += paragraph("The locked corners pair the slow process with high resistors and capacitors "
                       "and the low supply, and the fast process with low ones and the high supply. "
                       "The specification's ranges allow other combinations, so every bench of the "
                       "configuration is run once, outside CI, at these crossings:")
    lines += [
        "- fast and hot at 1.71 V, where the bias core has the least headroom and the",
        "  devices draw the most current;",
        "- slow and cold at 1.89 V, since the locked slow corners are all at 1.71 V;",
        "- the passives against the transistors (slow with resistors and capacitors",
        "  low, fast with them high) at both ends of the temperature range, because",
        "  the constant-gm bias follows the resistors and the notch follows the",
        "  capacitors while gm follows the transistors.",
        "",
    ]
    lines += paragraph(
        f"The figures come from {source(config)}. Each entry of the results gives signoff's worst "
        "figure at that corner and its verdict. A row that is not measured had a bench that failed "
        "to run there, and counts as a miss.")
    for spec in config.own_specs:
        if spec.get("samples"):
            continue
        locked = [other["name"] for other in config.specs
                  if other["figure"] == spec["figure"] and other.get("samples") and other is not spec]
        if locked:
            lines += paragraph(
                f"Rows with mismatch samples are left out at the crossings (``--samples 0``), so "
                f"``{spec['name']}`` of the crossing configuration holds ``{spec['figure']}`` there "
                f"without samples, in place of {', '.join(f'``{name}``' for name in locked)}.")
    typical = [spec["name"] for spec in config.specs if spec.get("corners") == ["tt"]]
    if typical:
        lines += paragraph(
            "Rows that the limits set at typical alone (" + ", ".join(f"``{name}``" for name in typical)
            + ") are judged at every crossing here, because a corner given to ``signoff sim`` "
            "replaces each row's own.")
    unbuilt = [spec["name"] for spec in config.specs if bench_of(spec) not in config.benches]
    if unbuilt:
        lines += paragraph("Rows whose bench is not built yet ("
                           + ", ".join(f"``{name}``" for name in unbuilt) + ") are not run.")

    lines += ["Corners", "-------", ""]
    lines += list_table(
        ["corner", "process", "VDD (V)", "temperature (C)", "resistors and capacitors"],
        [[corner["name"], corner["process"], f"{corner['vdd']:g}", f"{corner['temp']:g}",
          corner.get("res", "typical")] for corner in config.corners])

    lines += ["Results", "-------", ""]
    names = [spec["name"] for spec in config.specs
             if any(spec["name"] in run.rows or spec["name"] in run.results for run in crossings)]
    table = []
    for name in names:
        entries = [result(run, name) for run in crossings]
        known = next((entry for entry in entries if entry["limit"]), None)
        limit = f"{known['limit']} {known['unit']}".strip() if known else ""
        table.append([f"``{name}``", limit] + [cell_text(entry) for entry in entries])
    lines += list_table(["row", "limit"] + [run.name for run in crossings], table)

    failures = [(run, name, entry) for run in crossings for name in names
                for entry in [result(run, name)] if not entry["worst"]]
    if failures:
        lines += ["Rows that gave no figure, with the reason that signoff printed:", ""]
        for run, name, entry in failures:
            lines.append(f"- ``{name}`` at {run.name}: {entry['detail'] or entry['status']}")
        lines.append("")

    for run in mismatch:
        for name in run.rows:
            spec = next(spec for spec in config.specs if spec["name"] == name)
            entry = result(run, name)
            title = f"Mismatch of ``{spec['figure']}`` at {', '.join(run.corners)}"
            lines += [title, "-" * len(title), ""]
            lines += paragraph(
                f"The row ``{name}`` of the crossing configuration holds ``{spec['figure']}`` "
                f"({entry['limit']} {entry['unit']}) in {spec['samples']} fixed-seed mismatch samples. "
                f"signoff gives it as {entry['status']}: {entry['detail'] or 'no figure'}.")
            samples = [value for value in run.values if value["row"] == name]
            if samples:
                lines += list_table(["sample", f"{spec['figure']} ({samples[0]['unit']})"],
                                    [[value["where"].rsplit(" ", 1)[-1], number(value["value"])]
                                     for value in samples])

    lines += ["Runs", "----", ""]
    lines += paragraph("Each column or table above comes from one run, from the project's root:")
    lines += list_table(["results", "command"],
                        [[run.name, "``" + " ".join(run.command) + "``"] for run in runs])
    return "\n".join(lines).rstrip() + "\n"


def main(argv: list[str]) -> int:
    parser = argparse.ArgumentParser(prog="python3 -m pienotch.crossings")
    parser.add_argument("config", help="configuration that defines the crossing corners")
    parser.add_argument("note", help="reStructuredText file to write")
    parser.add_argument("--out", default="build/cross", help="folder of the runs")
    parser.add_argument("--jobs", type=int, default=2, help="cores for each signoff sim")
    parser.add_argument("--parallel", type=int, default=1, help="signoff sim runs at once")
    parser.add_argument("--reuse", action="store_true", help="write the note from the runs already in --out")
    options = parser.parse_args(argv)

    config = read_config(options.config)
    out = ROOT / options.out
    out.mkdir(parents=True, exist_ok=True)
    runs = plan(config, Path(options.out), options.jobs)
    if not options.reuse:
        with ThreadPoolExecutor(max_workers=options.parallel) as pool:
            list(pool.map(lambda run: execute(run, out), runs))
    for run in runs:
        load(run, ROOT / options.out)

    (ROOT / options.note).write_text(note(config, runs))

    misses = [f"{name} at {result(run, name)['where'] or run.name}: {result(run, name)['status']}"
              for run in runs for name in run.rows if not met(result(run, name))]
    print(f"wrote {options.note}: {len(misses)} misses")
    for miss in misses:
        print("  " + miss)

    # Misses are results and go in the note; a run that printed nothing at all is
    # a failure of the target.
    broken = [run.name for run in runs if not run.results]
    if broken:
        print("no result from: " + ", ".join(broken), file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except (CrossingError, OSError, KeyError, tomllib.TOMLDecodeError) as error:
        print(f"crossings: {error}", file=sys.stderr)
        sys.exit(1)
