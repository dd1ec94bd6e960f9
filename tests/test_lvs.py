"""LVS gate (the specification, sections 7.2 and 9): the kit's run_lvs.py in
deep mode matches the cell's layout with its hand-written CDL, the cell bound
by position under a labelled top; damaged layouts, a W or L just past the
deck's tolerance and a port swap in the .SUBCKT line fail, a W or L just
inside the tolerance passes; missing or garbled results never pass.

The match itself runs on every built cell (kit.cells()); the gate's own
cases run once, on the cell the fault patches are written for (test_drc.CELL)."""
import shutil
from pathlib import Path

import pytest

from yokededge import kit, signoff
from test_drc import (CELL, CELLS, build_clean, build_layout_fault, fault_file,
                      fault_rows, run_edit_script)

# The cell's port order (the subcircuit line of its CDL, the same for every
# cell of the library): instance lines in benches and blocks bind to this order.
INTERFACE = ["Q", "CLK", "D", "VDD", "VSS"]


def cdl(cell: str = CELL) -> Path:
    return kit.cell_dir(cell) / f"{cell}.cdl"


@pytest.fixture(scope="module")
def clean_gds():
    return build_clean("test_lvs")


def _gds(cell: str, clean_gds) -> Path:
    return clean_gds if cell == CELL else build_clean("test_lvs", cell)


@pytest.mark.parametrize("cell", CELLS)
def test_committed_cdl_keeps_the_interface_order(cell):
    """The committed CDL's port order (the bound LVS's default) is the
    interface, and the Verilog model lists the same signal ports in order."""
    import re
    assert signoff.subckt_ports(cdl(cell), cell) == INTERFACE
    assert signoff.interface_ports(cell) == INTERFACE
    v = (kit.cell_dir(cell) / f"{cell}.v").read_text()
    m = re.search(rf"module\s+{cell}\s*\(([^)]*)\)", v)
    assert m, "no module line in the Verilog model"
    assert [p.strip() for p in m.group(1).split(",")] + ["VDD", "VSS"] == INTERFACE


@pytest.mark.parametrize("cell", CELLS)
def test_cell_lvs_passes(cell, clean_gds):
    res = signoff.lvs(_gds(cell, clean_gds), cdl(cell), cell,
                      kit.build_dir("signoff", "test_lvs", cell, "plain"))
    assert res.passed, res.why()


@pytest.mark.parametrize("cell", CELLS)
def test_bound_lvs_passes(cell, clean_gds):
    res = signoff.lvs_cell_bound(cell, _gds(cell, clean_gds), cdl(cell),
                                 kit.build_dir("signoff", "test_lvs", cell, "bound"))
    assert res.passed, res.why()
    assert any(c[0] == signoff.BOUND_TOP and c[2] == "Match" for c in res.circuits), res.circuits


def _cdl_fault(name: str) -> Path:
    script = fault_file(name)
    out = kit.build_dir("signoff", "faults", Path(name).stem)
    copy = out / f"{CELL}.cdl"
    shutil.copy(cdl(), copy)
    run_edit_script(script, copy)
    if copy.read_text() == cdl().read_text():
        raise AssertionError(f"{name} changed nothing")
    return copy


def test_port_swap_passes_plain_lvs_and_fails_bound(clean_gds):
    """The toolchain notes' finding, checked: ports are matched by name, so a
    swap in the .SUBCKT line alone passes a stand-alone cell LVS; the bound
    LVS, which is the sign-off check, fails it."""
    bad = _cdl_fault("cdl_ports_swapped.py")
    out = bad.parent
    plain = signoff.lvs(clean_gds, bad, CELL, out / "plain")
    assert plain.passed, "stand-alone LVS now rejects a port swap: " + plain.why()
    bound = signoff.lvs_cell_bound(CELL, clean_gds, bad, out / "bound", ports=INTERFACE)
    assert not bound.passed, bound.why()
    assert "name T_CLK/T_D" in bound.names(), bound.why()
    # decided from the cross-reference's structure as well: with the log's
    # match line put back and the database's error messages taken out (a
    # change of the deck's wording), the copy still fails
    run = out / "bound" / "lvs"
    log, db = run / f"{signoff.BOUND_TOP}.log", run / f"{signoff.BOUND_TOP}.lvsdb"
    reworded = out / "reworded"
    reworded.mkdir(exist_ok=True)
    (reworded / "x.log").write_text(log.read_text() + "\n" + signoff.MATCH_LINE + "\n")
    (reworded / "x.lvsdb").write_text("\n".join(ln for ln in db.read_text().splitlines()
                                                if "M(E B(" not in ln) + "\n")
    res = signoff.lvs_verdict(reworded / "x.log", reworded / "x.lvsdb")
    assert res.log_match and not res.port_errors
    assert not res.passed and ("yo_lvs_top", "T_CLK", "T_D") in res.name_mismatches, res.why()


def test_bound_lvs_rejects_a_port_set_that_differs(clean_gds, scratch):
    with pytest.raises(signoff.SignoffError):
        signoff.lvs_cell_bound(CELL, clean_gds, cdl(), scratch, ports=["Q", "CLK", "D", "VDD"])


@pytest.mark.parametrize("row", [r for r in fault_rows("lvs") if r["kind"] == "cdl"
                                 and r["file"] != "cdl_ports_swapped.py"],
                         ids=lambda r: r["file"])
def test_cdl_tolerance_faults(clean_gds, row):
    bad = _cdl_fault(row["file"])
    res = signoff.lvs_cell_bound(CELL, clean_gds, bad, bad.parent / "bound", ports=INTERFACE)
    want = row["expect"] == "pass"
    assert res.passed == want, f"{row['file']}: expected {row['expect']}; " + res.why()
    if not want:
        assert row["reason"] in res.names(), f"{row['file']}: not for {row['reason']}; " + res.why()


@pytest.mark.parametrize("row", [r for r in fault_rows("lvs") if r["kind"] == "layout"],
                         ids=lambda r: r["file"])
def test_layout_fault_fails_lvs(row):
    assert row["expect"] == "fail"
    gds = build_layout_fault(row["file"], row["kind"])
    run = kit.build_dir("signoff", "faults", Path(row["file"]).stem, "lvs")
    res = signoff.lvs_cell_bound(CELL, gds, cdl(), run, ports=INTERFACE)
    assert not res.passed, f"{row['file']}: LVS passed the damaged copy; " + res.why()
    assert row["reason"] in res.names(), f"{row['file']}: not for {row['reason']}; " + res.why()


def test_every_failing_fault_names_its_reason():
    for gate in ("drc", "drc-array", "lvs"):
        for r in fault_rows(gate):
            assert (r["reason"] == "-") == (r["expect"] == "pass"), r


def test_fault_list_names_the_specified_faults():
    names = {r["file"] for r in fault_rows("lvs")} | {r["file"] for r in fault_rows("drc")}
    assert {"spacing_cut.patch", "contact_removed.patch", "inner_node_cut.patch",
            "d_clk_swapped.patch", "mp2_gate_cut.patch", "cdl_w_past_tol.py",
            "cdl_l_past_tol.py", "cdl_ports_swapped.py"} <= names


# ---------------------------------------------------------------- garbled inputs
# These start from a passing run of the kit's own sg13g2_inv_1 (layout read
# from the kit GDS, schematic from the kit CDL, both written into build/ at
# run time), so that they test the verdict whatever state the cell is in.

KIT_CELL = "sg13g2_inv_1"


@pytest.fixture(scope="module")
def kit_run():
    import klayout.db as kdb
    out = kit.build_dir("signoff", "test_lvs", "kit_inv")
    src = kdb.Layout()
    src.read(str(kit.kit_file(kit.STD_GDS)))
    ly = kdb.Layout()
    ly.dbu = src.dbu
    ly.create_cell(KIT_CELL).copy_tree(src.cell(KIT_CELL))
    ly.write(str(out / f"{KIT_CELL}.gds"))
    lines, keep = [], False
    for ln in kit.kit_file(kit.STD_CDL).read_text().splitlines():
        keep = keep or ln.split()[:2] == [".SUBCKT", KIT_CELL]
        if keep:
            lines.append(ln)
            if ln.upper().startswith(".ENDS"):
                break
    (out / f"{KIT_CELL}.cdl").write_text("\n".join(lines) + "\n")
    res = signoff.lvs(out / f"{KIT_CELL}.gds", out / f"{KIT_CELL}.cdl", KIT_CELL, out / "run")
    return res, out / "run"


def test_kit_cell_lvs_passes(kit_run):
    res, _ = kit_run
    assert res.passed, res.why()


def _copies(kit_run, scratch):
    _, run = kit_run
    log, db = scratch / f"{KIT_CELL}.log", scratch / f"{KIT_CELL}.lvsdb"
    shutil.copy(run / f"{KIT_CELL}.log", log)
    shutil.copy(run / f"{KIT_CELL}.lvsdb", db)
    assert signoff.lvs_verdict(log, db).passed
    return log, db


def test_missing_lvsdb_raises(kit_run, scratch):
    log, db = _copies(kit_run, scratch)
    db.unlink()
    with pytest.raises(signoff.SignoffError):
        signoff.lvs_verdict(log, db)


def test_missing_log_raises(kit_run, scratch):
    log, db = _copies(kit_run, scratch)
    log.unlink()
    with pytest.raises(signoff.SignoffError):
        signoff.lvs_verdict(log, db)


def test_log_without_match_line_fails(kit_run, scratch):
    log, db = _copies(kit_run, scratch)
    log.write_text("\n".join(ln for ln in log.read_text().splitlines()
                             if signoff.MATCH_LINE not in ln))
    res = signoff.lvs_verdict(log, db)
    assert not res.passed and not res.log_match


def _top_pair_line(text: str) -> str:
    """The cross-reference line of the kit cell's circuit pair in lvsdb text."""
    z = text.index("\nZ(")
    for ln in text[z:].splitlines():
        if ln.strip().startswith(f"X({KIT_CELL} "):
            return ln
    raise AssertionError("no circuit pair line in the lvsdb")


@pytest.mark.parametrize("code,status", [("0", "Mismatch"), ("X", "NoMatch"), ("W", "MatchWithWarning")])
def test_lvsdb_with_a_non_match_circuit_fails(kit_run, scratch, code, status):
    log, db = _copies(kit_run, scratch)
    text = db.read_text()
    line = _top_pair_line(text)
    assert line.rstrip().endswith(" 1"), line
    db.write_text(text.replace(line, line.rstrip()[:-1] + code, 1))
    res = signoff.lvs_verdict(log, db)
    assert any(c[2] == status for c in res.circuits), res.circuits
    assert not res.passed


def test_lvsdb_with_a_port_error_fails(kit_run, scratch):
    log, db = _copies(kit_run, scratch)
    text = db.read_text()
    line = _top_pair_line(text)
    db.write_text(text.replace(line, line + "\n   M(E B('Port mismatch \\'Y\\' vs. \\'A\\''))", 1))
    res = signoff.lvs_verdict(log, db)
    assert res.port_errors and not res.passed
    assert all(c[2] == "Match" for c in res.circuits)   # the circuit still reads as Match


def test_truncated_lvsdb_raises_or_fails(kit_run, scratch):
    log, db = _copies(kit_run, scratch)
    text = db.read_text()
    db.write_text(text[: text.index("\nZ(")])        # the cross-reference cut off
    with pytest.raises(signoff.SignoffError):
        signoff.lvs_verdict(log, db)
    db.write_text(text[: len(text) // 3])
    with pytest.raises(signoff.SignoffError):
        signoff.lvs_verdict(log, db)


def test_cdl_without_the_top_raises(clean_gds, scratch):
    other = scratch / "other.cdl"
    other.write_text(cdl().read_text().replace(f".SUBCKT {CELL} ", ".SUBCKT yo_other "))
    with pytest.raises(signoff.SignoffError):
        signoff.lvs(clean_gds, other, CELL, scratch / "run")


def test_missing_gds_raises(scratch):
    with pytest.raises(signoff.SignoffError):
        signoff.lvs(scratch / "none.gds", cdl(), CELL, scratch / "run")


def test_missing_python_raises(clean_gds, monkeypatch, scratch):
    monkeypatch.setenv("PYTHON_EXE", str(scratch / "no_python"))
    with pytest.raises(kit.KitError):
        signoff.lvs(clean_gds, cdl(), CELL, scratch / "run")


def test_klayout_binary_missing_raises(clean_gds, monkeypatch, scratch):
    """run_lvs.py starts the klayout binary from PATH; without it no result
    is written and the verdict must not pass."""
    import os
    path = [p for p in os.environ["PATH"].split(os.pathsep)
            if not (Path(p) / "klayout").exists()]
    monkeypatch.setenv("PATH", os.pathsep.join(path))
    with pytest.raises(signoff.SignoffError):
        signoff.lvs(clean_gds, cdl(), CELL, scratch / "run")
