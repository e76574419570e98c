"""Tests of the drawn leaf sheets, their netlists and their wiring."""

from __future__ import annotations

import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
SHEETS = ["lna_input", "lna_output", "bias_gm", "decap"]


def device_lines(text: str) -> list[str]:
    """Netlist lines with continuations joined, spacing made single and
    comment lines (sch_path) dropped, sorted."""
    joined: list[str] = []
    for line in text.splitlines():
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        else:
            joined.append(line)
    lines = [" ".join(line.split()) for line in joined]
    return sorted(line for line in lines if line and not line.startswith("**"))


def xschemrc() -> Path:
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        pytest.fail("PDK_ROOT is not set")
    path = Path(pdk) / "sky130A" / "libs.tech" / "xschem" / "xschemrc"
    if not path.is_file():
        pytest.fail(f"no xschemrc at {path}")
    return path


# NETLISTS


@pytest.mark.parametrize("cell", SHEETS)
def test_sheet_netlists_to_reference(cell, tmp_path):
    if shutil.which("xschem") is None:
        pytest.fail("xschem is not on PATH")
    (Path.home() / ".xschem").mkdir(parents=True, exist_ok=True)
    result = subprocess.run(
        ["xschem", "-n", "-s", "-q", "-x", "-o", str(tmp_path),
         "--rcfile", str(xschemrc()),
         "--tcl", "set undo_type memory; set top_is_subckt 1",
         str(ROOT / "cells" / f"{cell}.sch")],
        stdin=subprocess.DEVNULL, capture_output=True, text=True, check=False,
    )
    netlist = tmp_path / f"{cell}.spice"
    if result.returncode != 0 or not netlist.is_file():
        pytest.fail(f"xschem gave no netlist of {cell}:\n{result.stdout}{result.stderr}")

    got = device_lines(netlist.read_text())
    want = device_lines((CASES / f"sheet_{cell}.spice").read_text())
    assert got == want


# WIRING


def symbol_library() -> list[Path]:
    # xschem keeps devices/ under share/ beside its own bin/.
    binary = shutil.which("xschem")
    if binary is None:
        pytest.fail("xschem is not on PATH")
    shared = Path(binary).resolve().parent.parent / "share" / "xschem" / "xschem_library"
    return [xschemrc().parent, shared]


def symbol_pins(reference: str) -> list[tuple[float, float]]:
    for folder in symbol_library():
        path = folder / reference
        if path.is_file():
            pins = []
            for match in re.finditer(r"^B 5 (\S+) (\S+) (\S+) (\S+) \{", path.read_text(), re.M):
                x1, y1, x2, y2 = map(float, match.groups())
                pins.append(((x1 + x2) / 2, (y1 + y2) / 2))
            if not pins:
                pytest.fail(f"symbol {reference} has no pins")
            return pins
    pytest.fail(f"symbol {reference} not found")


def place(x: float, y: float, rotation: int, flip: int) -> tuple[float, float]:
    # Flip first, then rotate, as xschem does.
    if flip:
        x = -x
    return {0: (x, y), 1: (-y, x), 2: (-x, -y), 3: (y, -x)}[rotation]


def read_sheet(cell: str):
    text = (ROOT / "cells" / f"{cell}.sch").read_text()
    wires = [tuple(map(float, m.groups()))
             for m in re.finditer(r"^N (\S+) (\S+) (\S+) (\S+) \{", text, re.M)]
    pins, boxes = [], []
    for match in re.finditer(r"^C \{(\S+)\} (\S+) (\S+) (\d) (\d) \{name=(\S+)", text, re.M):
        reference, x, y, rotation, flip, name = match.groups()
        placed = []
        for px, py in symbol_pins(reference):
            dx, dy = place(px, py, int(rotation), int(flip))
            placed.append((round(float(x) + dx, 3), round(float(y) + dy, 3)))
        pins += [(name, px, py) for px, py in placed]
        xs, ys = [px for px, _ in placed], [py for _, py in placed]
        boxes.append((name, min(xs), min(ys), max(xs), max(ys)))
    return wires, pins, boxes


def on_segment(point, wire) -> bool:
    x, y = point
    x1, y1, x2, y2 = wire
    if x1 == x2:
        return x == x1 and min(y1, y2) <= y <= max(y1, y2)
    if y1 == y2:
        return y == y1 and min(x1, x2) <= x <= max(x1, x2)
    return False


def inside_segment(point, wire) -> bool:
    return on_segment(point, wire) and point not in (wire[:2], wire[2:])


@pytest.mark.parametrize("cell", SHEETS)
def test_sheet_wiring(cell):
    wires, pins, boxes = read_sheet(cell)
    assert wires, f"{cell} has no wires"
    pin_points = {(x, y) for _, x, y in pins}
    ends = [end for wire in wires for end in (wire[:2], wire[2:])]

    diagonal = [wire for wire in wires if wire[0] != wire[2] and wire[1] != wire[3]]
    assert not diagonal, f"diagonal wires: {diagonal}"

    # Every wire end meets a pin or another wire.
    dangling = []
    for index, wire in enumerate(wires):
        for end in (wire[:2], wire[2:]):
            touches = end in pin_points or any(
                on_segment(end, other) for number, other in enumerate(wires) if number != index)
            if not touches:
                dangling.append(end)
    assert not dangling, f"dangling wire ends: {dangling}"

    # Every pin of every instance ends a wire.
    loose = [(name, x, y) for name, x, y in pins if (x, y) not in ends]
    assert not loose, f"pins with no wire: {loose}"

    # No wire runs through a pin or along another wire. Plain crossings are
    # allowed, because a row of parallel units with a common gate needs them.
    through = [(name, x, y) for name, x, y in pins
               if any(inside_segment((x, y), wire) for wire in wires)]
    assert not through, f"wires running through pins: {through}"
    overlaps = []
    for index, first in enumerate(wires):
        for second in wires[index + 1:]:
            shared = [end for end in (second[:2], second[2:]) if inside_segment(end, first)]
            shared += [end for end in (first[:2], first[2:]) if inside_segment(end, second)]
            if (first[0] == first[2]) == (second[0] == second[2]) and shared:
                overlaps.append((first, second))
    assert not overlaps, f"wires lying along each other: {overlaps}"

    # No wire passes through the space between a device's pins.
    through_devices = []
    for name, left, top, right, bottom in boxes:
        for x1, y1, x2, y2 in wires:
            if x1 == x2 and left < x1 < right and min(y1, y2) < bottom and max(y1, y2) > top:
                through_devices.append((name, (x1, y1, x2, y2)))
            if y1 == y2 and top < y1 < bottom and min(x1, x2) < right and max(x1, x2) > left:
                through_devices.append((name, (x1, y1, x2, y2)))
    assert not through_devices, f"wires through devices: {through_devices}"
