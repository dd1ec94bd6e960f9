"""The list of what is unmet (the specification, section 10.3): UNMET.md names every
cell, corner and figure of the specification that is not yet built or met. This
test reads the specification's own tables, so that a cell that is neither built
nor listed fails CI."""
import re
import sys
from pathlib import Path

import pytest

from yokededge import kit

ROOT = kit.ROOT
UNMET = ROOT / "UNMET.md"
SPEC = ROOT.parent / "shared" / "specification.md"
VIEWS = ("{c}.cdl", "layout.py", "{c}.v", "{c}.lef", "{c}_typ.lib", "{c}_slow.lib")


def spec_text() -> str:
    if not SPEC.is_file():
        raise AssertionError(f"specification not found beside the repository: {SPEC}")
    return SPEC.read_text()


def section(text: str, head: str) -> str:
    m = re.search(rf"^## {re.escape(head)}\b.*?$(.*?)(?=^## )", text, re.M | re.S)
    if not m:
        raise AssertionError(f"specification section '{head}' not found")
    return m.group(1)


def spec_cells(text: str) -> list[str]:
    cells = []
    for line in section(text, "4 Cells").splitlines():
        if line.startswith("| yo_"):
            cells += re.findall(r"yo_\w+", line.split("|")[1])
    if len(cells) < 10:
        raise AssertionError(f"read only {len(cells)} cells from the specification, section 4")
    return cells


def spec_corners(text: str) -> dict[str, str]:
    rows = {}
    for line in section(text, "1 Process, devices and corners").splitlines():
        f = [x.strip() for x in line.split("|")]
        if len(f) > 7 and f[2].startswith("mos_"):
            rows[f[1]] = f[7]
    if len(rows) != 6:
        raise AssertionError(f"read {len(rows)} corners from the specification, section 1.3")
    return rows


def unmet_items() -> list[str]:
    if not UNMET.is_file():
        raise AssertionError("UNMET.md is missing")
    rows = [ln for ln in UNMET.read_text().splitlines() if ln.startswith("| ") and not ln.startswith("| item")
            and not set(ln) <= set("|- ")]
    for ln in rows:
        f = [x.strip() for x in ln.strip("|").split("|")]
        if len(f) != 4 or not all(f):
            raise AssertionError(f"UNMET.md row without item, section, status and reason: {ln}")
    return [ln.strip("|").split("|")[0].strip() for ln in rows]


def built(cell: str) -> bool:
    d = ROOT / "cells" / cell
    return all((d / v.format(c=cell)).is_file() for v in VIEWS)


def test_every_spec_cell_is_built_or_listed():
    items = " ".join(unmet_items())
    missing = [c for c in spec_cells(spec_text()) if not built(c) and c not in items]
    assert not missing, f"cells neither built nor on the list of what is unmet: {missing}"


def test_every_corner_outside_ci_is_run_or_listed():
    items = " ".join(unmet_items())
    outside = [c for c, where in spec_corners(spec_text()).items() if where != "CI"]
    assert outside == ["fast", "sf", "fs", "slowcold"]
    missing = [c for c in outside if f"corner {c}" not in items]
    assert not missing, f"corners neither run by make corners nor listed: {missing}"


def test_ci_corners_match_the_specification():
    corners = spec_corners(spec_text())
    assert [c for c, where in corners.items() if where == "CI"] == kit.CI_CORNERS


def test_list_rows_are_complete(tmp_path):
    assert unmet_items()


def test_a_row_without_reason_fails(tmp_path, monkeypatch):
    bad = tmp_path / "UNMET.md"
    bad.write_text("| item | section | status | reason |\n|---|---|---|---|\n| corner fast | 1.3 | not built |  |\n")
    monkeypatch.setattr(sys.modules[__name__], "UNMET", bad)
    with pytest.raises(AssertionError):
        unmet_items()


def test_an_unlisted_unbuilt_cell_fails(tmp_path, monkeypatch):
    empty = tmp_path / "UNMET.md"
    empty.write_text("| item | section | status | reason |\n|---|---|---|---|\n| corner fast | 1.3 | not built | x |\n")
    monkeypatch.setattr(sys.modules[__name__], "UNMET", empty)
    with pytest.raises(AssertionError):
        test_every_spec_cell_is_built_or_listed()
