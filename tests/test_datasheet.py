"""Datasheet and device counts (the specification, sections 4 and 6): the paper's
core keeps its own subcircuit whose device count equals the paper count of the
specification, section 4; the cell adds exactly one local clock inverter; the
committed datasheet equals the one written from the committed views."""
import re
import shutil
from pathlib import Path

import pytest

from yokededge import datasheet, kit

CELL = "yo_detff_yu12_1"
CORE = "yo_detff_yu12_core"
SPEC = kit.ROOT.parent / "shared" / "specification.md"


def paper_count(cell: str) -> int:
    if not SPEC.is_file():
        raise AssertionError(f"specification not found: {SPEC}")
    for line in SPEC.read_text().splitlines():
        f = [x.strip() for x in line.split("|")]
        if len(f) > 4 and cell in re.findall(r"yo_\w+", f[1]):
            if not f[3].isdigit():
                raise AssertionError(f"no paper count for {cell}: {f[3]!r}")
            return int(f[3])
    raise AssertionError(f"{cell} not in the specification, section 4")


def test_core_count_is_the_papers():
    counts = datasheet.cdl_counts(kit.cell_dir(CELL) / f"{CELL}.cdl", CELL)
    assert counts[CORE] == paper_count(CELL) == 12


def test_cell_adds_one_clock_inverter():
    counts = datasheet.cdl_counts(kit.cell_dir(CELL) / f"{CELL}.cdl", CELL)
    assert counts["total"] == counts[CORE] + 2


@pytest.mark.parametrize("edit", ["extra_core_device", "missing_core_device"])
def test_a_core_count_off_by_one_fails(tmp_path, edit):
    text = (kit.cell_dir(CELL) / f"{CELL}.cdl").read_text()
    line = "MN1 N1 CLKB D VSS sg13_lv_nmos m=1 w=0.70u l=0.13u ng=1\n"
    assert line in text
    text = text.replace(line, line + line.replace("MN1 ", "MN9 ") if edit == "extra_core_device" else "")
    copy = tmp_path / f"{CELL}.cdl"
    copy.write_text(text)
    assert datasheet.cdl_counts(copy, CELL)[CORE] != paper_count(CELL)


def test_unknown_subcircuit_fails(tmp_path):
    text = (kit.cell_dir(CELL) / f"{CELL}.cdl").read_text().replace(f"Q VDD VSS {CORE}", "Q VDD VSS nosuchsub")
    copy = tmp_path / f"{CELL}.cdl"
    copy.write_text(text)
    with pytest.raises(datasheet.DatasheetError):
        datasheet.cdl_counts(copy, CELL)


def test_committed_datasheet_equals_regenerated():
    committed = kit.cell_dir(CELL) / f"{CELL}_datasheet.md"
    assert committed.is_file()
    assert committed.read_text() == datasheet.text(CELL)


def test_datasheet_needs_its_liberty(tmp_path, monkeypatch):
    cells = tmp_path / "cells"
    shutil.copytree(kit.cell_dir(CELL), cells / CELL)
    (cells / CELL / f"{CELL}_slow.lib").unlink()
    monkeypatch.setattr(kit, "CELLS", cells)
    with pytest.raises(FileNotFoundError):
        datasheet.text(CELL)
