"""Datasheet and device counts (the specification, sections 4 and 6), on
every built cell (kit.cells()): the paper's core keeps its own subcircuit
(the cell's name with its drive suffix turned into `_core`) whose device
count equals the paper count of the specification, section 4; the cell adds
at most one local clock inverter; the committed datasheet equals the one
written from the committed views (both read from git: the commit under
test). The gate's own cases (garbled and missing views, counts off by one,
least and most in both orders) run on yo_detff_yu12_1 (CELL)."""
import re
import shutil
from pathlib import Path

import pytest

from yokededge import datasheet, kit

CELL = "yo_detff_yu12_1"
CORE = "yo_detff_yu12_core"
CELLS = kit.cells()


def core_of(cell: str) -> str:
    return re.sub(r"_\d+$", "_core", cell)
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


def test_yu_core_count_is_twelve():
    assert core_of(CELL) == CORE and paper_count(CELL) == 12


@pytest.mark.parametrize("cell", CELLS)
def test_core_count_is_the_papers(cell):
    counts = datasheet.cdl_counts(kit.cell_dir(cell) / f"{cell}.cdl", cell)
    assert counts[core_of(cell)] == paper_count(cell), counts


@pytest.mark.parametrize("cell", CELLS)
def test_cell_adds_at_most_one_clock_inverter(cell):
    counts = datasheet.cdl_counts(kit.cell_dir(cell) / f"{cell}.cdl", cell)
    assert counts["total"] - counts[core_of(cell)] in (0, 2), counts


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


@pytest.mark.parametrize("cell", CELLS)
def test_committed_datasheet_equals_regenerated(cell):
    """The datasheet of the commit under test (from git, not the work tree that
    `make` rewrites) equals the one written afresh from that commit's views."""
    committed = kit.committed_text(f"cells/{cell}/{cell}_datasheet.md")
    assert committed == datasheet.text(cell, datasheet.committed_views(cell))


def test_datasheet_of_other_views_differs(tmp_path):
    """The comparison above sees a changed figure: a datasheet written from the
    committed views with one Liberty figure moved differs from the committed one."""
    d = datasheet.committed_views(CELL)
    copy = tmp_path / CELL
    shutil.copytree(d, copy)
    lib = copy / f"{CELL}_typ.lib"
    text = lib.read_text()
    moved = re.sub(r"\bcapacitance : ([0-9.eE+-]+);",
                   lambda m: f"capacitance : {float(m.group(1)) * 1.02!r};", text)
    assert moved != text
    lib.write_text(moved)
    assert datasheet.text(CELL, copy) != kit.committed_text(f"cells/{CELL}/{CELL}_datasheet.md")


def test_datasheet_needs_its_liberty(tmp_path, monkeypatch):
    cells = tmp_path / "cells"
    shutil.copytree(kit.cell_dir(CELL), cells / CELL)
    (cells / CELL / f"{CELL}_slow.lib").unlink()
    monkeypatch.setattr(kit, "CELLS", cells)
    with pytest.raises(FileNotFoundError):
        datasheet.text(CELL)


# ---------------------------------------------------------------- density (the specification, section 2.7)

def test_kit_figures_parsed():
    """The kit's flip-flop and latch: SIZE from the kit's LEF, devices from its CDL."""
    assert datasheet.kit_cell_figures("sg13g2_dfrbpq_1") == {"w": 12960, "h": 3780, "devices": 32}
    assert datasheet.kit_cell_figures("sg13g2_dlhq_1") == {"w": 8160, "h": 3780, "devices": 18}


def test_kit_cell_missing_fails():
    with pytest.raises(datasheet.DatasheetError):
        datasheet.kit_cell_figures("sg13g2_nosuchcell_1")


UNEQUAL = {  # every figure distinct, width unlike height, so that a swap shows
    "yo_a_1": {"w": 4800, "h": 7560, "devices": 10},     # 36.288 um2, 3.6288 a device
    "k_mid": {"w": 3000, "h": 1000, "devices": 2},       # 3.00 um2, 1.50 a device
    "k_dense": {"w": 1000, "h": 2000, "devices": 4},     # 2.00 um2, 0.50 a device
}


@pytest.mark.parametrize("order", [list(UNEQUAL), list(reversed(UNEQUAL))], ids=["as_written", "reversed"])
def test_density_least_and_most_on_unequal_inputs(order):
    rows = {k: UNEQUAL[k] for k in order}
    d = datasheet.density(rows)
    assert d["least"] == "k_dense" and d["most"] == "yo_a_1"
    assert d["rows"]["k_mid"] == pytest.approx((3.0, 1.5))
    assert d["rows"]["k_dense"] == pytest.approx((2.0, 0.5))
    text = "\n".join(datasheet.density_lines("yo_a_1", rows))
    assert "| k_mid | 2 | 3.00 x 1.00 | 3.00 | 1.50 |" in text
    assert "| k_dense | 4 | 1.00 x 2.00 | 2.00 | 0.50 |" in text
    assert "| yo_a_1 | 10 | 4.80 x 7.56 | 36.29 | 3.63 |" in text
    assert "Densest of these: k_dense (0.50 um2 a device); least dense:\nyo_a_1 (3.63 um2 a device)" in text
    assert "7.26 times the densest, above the 2.6 um2" in text


@pytest.mark.parametrize("w,verdict", [(2600, "within"), (2605, "above")])
def test_density_limit(w, verdict):
    """2.6 um2 a device exactly is within the specification's figure; 5 nm wider is above it."""
    rows = {"yo_a_1": {"w": w, "h": 1000, "devices": 1}, "k": {"w": 1000, "h": 1000, "devices": 1}}
    text = "\n".join(datasheet.density_lines("yo_a_1", rows))
    assert f"{verdict} the 2.6 um2 a device" in text


def test_density_without_devices_fails():
    with pytest.raises(datasheet.DatasheetError):
        datasheet.density({"k": {"w": 1000, "h": 1000, "devices": 0}})


def test_subckt_devices(tmp_path):
    cdl = tmp_path / "x.cdl"
    cdl.write_text(".SUBCKT a Q D VDD VSS\n*.PININFO D:I Q:O\nM1 Q D VSS VSS sg13_lv_nmos\n+ w=1u l=0.13u\n"
                   "M2 Q D VDD VDD sg13_lv_pmos w=1u l=0.13u\n.ENDS\n"
                   ".SUBCKT b Q D VDD VSS\nX1 Q D VDD VSS a\nM3 Q D VSS VSS sg13_lv_nmos w=1u l=0.13u\n.ENDS\n"
                   ".SUBCKT c A VSS\nDD1 VSS A dantenna\n.ENDS\n")
    assert datasheet.subckt_devices(cdl, "a") == 2
    for name in ("b", "c", "nosuch"):
        with pytest.raises(datasheet.DatasheetError):
            datasheet.subckt_devices(cdl, name)


def test_datasheet_holds_density():
    """The datasheet written from the cell's views carries the density section
    with the kit's two cells at their kit figures."""
    text = datasheet.text(CELL)
    assert "| sg13g2_dfrbpq_1 | 32 | 12.96 x 3.78 | 48.99 | 1.53 |" in text
    assert "| sg13g2_dlhq_1 | 18 | 8.16 x 3.78 | 30.84 | 1.71 |" in text
    assert re.search(rf"^\| {CELL} \| 14 \| [0-9.]+ x 7\.56 \| [0-9.]+ \| [0-9.]+ \|$", text, re.M), text


# ---------------------------------------------------------------- bench figures (the specification, section 5.3)

def test_datasheet_holds_bench_figures():
    text = kit.committed_text(f"cells/{CELL}/{CELL}_datasheet.md")
    for label in ("D-Q delay, mean", "maximum data rate (Gb/s)", "maximum clock frequency", "PDP at activity 0.5",
                  "energy per captured bit, 00000000", "energy per captured bit, 10101010", "Section 5.6 (bench truth)"):
        assert label in text, label


def test_datasheet_needs_its_bench_figures(tmp_path):
    d = datasheet.committed_views(CELL)
    copy = tmp_path / CELL
    shutil.copytree(d, copy)
    (copy / "bench" / f"{CELL}_slow.json").unlink()
    with pytest.raises(datasheet.DatasheetError):
        datasheet.text(CELL, copy)


def test_datasheet_bench_figure_moved_differs(tmp_path):
    import json
    d = datasheet.committed_views(CELL)
    copy = tmp_path / CELL
    shutil.copytree(d, copy)
    p = copy / "bench" / f"{CELL}_typ.json"
    res = json.loads(p.read_text())
    res["rate"]["gbps"] *= 1.02
    p.write_text(json.dumps(res))
    assert datasheet.text(CELL, copy) != kit.committed_text(f"cells/{CELL}/{CELL}_datasheet.md")


@pytest.mark.parametrize("order", [[5, 3, 8, 1, 7, 2, 6, 4], [4, 6, 2, 7, 1, 8, 3, 5]],
                         ids=["one-order", "reversed"])
def test_least_and_most_leakage_not_swapped(order):
    """The datasheet's least / mean / most leakage over the input states, on a
    copy of the committed Liberty whose eight leakage values are set to 1..8
    in two orders."""
    import re
    text = kit.committed_text(f"cells/{CELL}/{CELL}_typ.lib")
    vals = iter(float(v) for v in order)
    new, n = re.subn(r"(leakage_power \([^)]*\) \{[^}]*?value : )([0-9.eE+-]+)",
                     lambda m: m.group(1) + repr(next(vals)), text)
    assert n == 8
    got = datasheet._timing(new, CELL)
    assert (got["leak_min"], got["leak_mean"], got["leak_max"]) == (1.0, 4.5, 8.0)


def test_datasheet_bench_figure_missing_fails(tmp_path):
    """A bench figure that is null in the committed JSON is an error, never
    written as a word in its place."""
    import json
    d = datasheet.committed_views(CELL)
    copy = tmp_path / CELL
    shutil.copytree(d, copy)
    p = copy / "bench" / f"{CELL}_typ.json"
    data = json.loads(p.read_text())
    data["pdp_fj"] = None
    p.write_text(json.dumps(data))
    with pytest.raises(datasheet.DatasheetError, match="missing"):
        datasheet.text(CELL, copy)


@pytest.mark.parametrize("order", ["as_given", "reversed"])
def test_worst_bench_truth_row_in_both_orders(order):
    """The datasheet's section 5.6 line names the row farthest from the
    Liberty either way: 0.85 (15% below) beats 1.12 (12% above) in both orders,
    and 1.12 beats 0.95."""
    from collections import namedtuple
    Row = namedtuple("Row", "corner qdir ratio ok")
    rows = [Row("typ", "rise", 1.12, False), Row("slow", "fall", 0.85, False), Row("typ", "fall", 0.95, True)]
    if order == "reversed":
        rows = rows[::-1]
    assert datasheet.worst_truth(rows).ratio == 0.85
    assert datasheet.worst_truth([r for r in rows if r.ratio != 0.85]).ratio == 1.12
    with pytest.raises(datasheet.DatasheetError):
        datasheet.worst_truth([])
