"""Reading signoff's table of a crossing run."""

from pathlib import Path

import pytest

from pienotch import crossings

CASES = Path(__file__).parent / "cases"


def test_escaped_pipe_is_text():
    # signoff writes the model row's meaning with escaped pipes around a magnitude.
    entries = crossings.read_table(CASES / "crossing_table.md")
    assert [entry["Worst"] for entry in entries] == ["17.272", "0.040313"]
    assert entries[1]["Row"].startswith("|S21 of the Verilog-A model - S21 of the transistors|")
    assert entries[1]["Status"] == "met on the schematic"


def test_row_with_missing_cells_names_the_file():
    with pytest.raises(crossings.CrossingError, match="crossing_table_short.md: cannot read"):
        crossings.read_table(CASES / "crossing_table_short.md")
