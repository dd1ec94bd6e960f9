"""DRC gate (the specification, sections 7.1 and 9): the kit's run_drc.py with
--no_density reports zero markers on the cell and on its abutment array; a
damaged copy and a shape just past a spacing limit fail; garbled or missing
results never pass. Also holds the fault list reader and the patch helper
that tests/test_lvs.py uses."""
import csv
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from yokededge import kit, signoff

CELL = "yo_detff_yu12_1"
ROOT = kit.ROOT
CASES = ROOT / "tests" / "cases"
FAULTS = CASES / "faults"
SIG = CASES / "signoff"


# ---------------------------------------------------------------- helpers

def fault_rows(gate: str) -> list[dict]:
    """Rows of tests/cases/faults/faults.csv for one gate (the one fault list)."""
    text = (FAULTS / "faults.csv").read_text().splitlines()
    rows = list(csv.DictReader(ln for ln in text if not ln.startswith("#")))
    if not rows:
        raise AssertionError("tests/cases/faults/faults.csv holds no faults")
    return [r for r in rows if r["gate"] == gate]


def fault_file(name: str) -> Path:
    path = FAULTS / name
    if not path.is_file():
        raise AssertionError(f"patch missing: tests/cases/faults/{name} (the fault is "
                             f"listed in faults.csv but not written)")
    head = path.read_text().splitlines()[:3]
    if not any("deliberate test" in ln.lower() for ln in head):
        raise AssertionError(f"{name}: its first lines do not say it is a deliberate test bug")
    return path


def apply_patch(patch: Path, root: Path, cell_copy: Path) -> None:
    """Apply a fault patch with `patch -p1` to copies. Repository-relative
    patches (a/cells/..., a/yokededge/...) apply in `root`; patches that name
    bare files apply inside the cell folder copy."""
    targets = [ln.split()[1] for ln in patch.read_text().splitlines() if ln.startswith("+++ ")]
    if not targets:
        raise AssertionError(f"{patch.name}: no file in the patch")
    repo_rel = all(t.split("/", 1)[-1].startswith(("cells/", "yokededge/")) for t in targets)
    where = root if repo_rel else cell_copy
    proc = subprocess.run([kit.tool("patch"), "-p1", "--batch", "--forward", "-i", str(Path(patch).resolve())],
                          cwd=where, capture_output=True, text=True)
    if proc.returncode != 0:
        raise AssertionError(f"{patch.name} does not apply: {proc.stdout}{proc.stderr}")


def fault_copy(name: str) -> tuple[Path, Path]:
    """A fresh scratch root holding copies of cells/<cell>/ and yokededge/rules.csv."""
    root = kit.BUILD / "signoff" / "faults" / Path(name).stem / "root"
    if root.exists():
        shutil.rmtree(root)
    cell_copy = root / "cells" / CELL
    shutil.copytree(kit.cell_dir(CELL), cell_copy)
    (root / "yokededge").mkdir(parents=True)
    rules = ROOT / "yokededge" / "rules.csv"
    if rules.is_file():
        shutil.copy(rules, root / "yokededge" / "rules.csv")
    return root, cell_copy


def run_edit_script(script: Path, target: Path) -> None:
    proc = subprocess.run([sys.executable, str(script), str(target)], capture_output=True, text=True)
    if proc.returncode != 0:
        raise AssertionError(f"{script.name} failed on {target}: {proc.stdout}{proc.stderr}")


def build_layout_fault(name: str, kind: str) -> Path:
    """Apply one layout or rule-table fault to copies and draw the cell from them."""
    from yokededge import layout
    patch = fault_file(name)
    root, cell_copy = fault_copy(name)
    apply_patch(patch, root, cell_copy)
    out = root.parent / "gds"
    if kind == "rules":
        rules = root / "yokededge" / "rules.csv"
        if not rules.is_file():
            raise AssertionError("yokededge/rules.csv missing: the rule-table fault has nothing to patch")
        return Path(layout.build(CELL, out_dir=out, rules_path=rules))
    return Path(layout.build(CELL, cell_dir=cell_copy, out_dir=out))


def build_clean(tag: str) -> Path:
    """The cell drawn from source into a folder of this test file."""
    from yokededge import layout
    gds = Path(layout.build(CELL, out_dir=kit.build_dir("signoff", tag, "gds")))
    if not gds.is_file():
        raise AssertionError(f"layout.build returned {gds}, which does not exist")
    return gds


# ---------------------------------------------------------------- clean cell

@pytest.fixture(scope="module")
def clean_gds():
    return build_clean("test_drc")


@pytest.fixture(scope="module")
def clean_run(clean_gds):
    run = kit.build_dir("signoff", "test_drc", "cell")
    return signoff.drc(clean_gds, CELL, run), run


def test_cell_is_drc_clean(clean_run):
    markers, run = clean_run
    assert markers == [], f"DRC markers on {CELL}: {markers} (see {run})"


def test_abutment_array_is_drc_clean(clean_gds):
    out = kit.build_dir("signoff", "test_drc", "array")
    top = signoff.abutment_array(clean_gds, CELL, out / "array.gds")
    markers = signoff.drc(out / "array.gds", top, out / "drc")
    assert markers == [], f"DRC markers on the abutment array: {markers} (see {out})"


def test_abutment_array_holds_every_neighbour(clean_gds):
    """The array is the one section 7.1 asks for: the cell beside itself, its
    mirror images (MY, MX, both), stacked double rows, and kit cells on both
    sides and in both rows."""
    import klayout.db as kdb
    out = kit.build_dir("signoff", "test_drc", "array_shape")
    top = signoff.abutment_array(clean_gds, CELL, out / "array.gds")
    ly = kdb.Layout()
    ly.read(str(out / "array.gds"))
    insts = [(i.cell.name, i.trans) for i in ly.cell(top).each_inst()]
    mine = [t for n, t in insts if n == CELL]
    # KLayout's rotation codes: 0 R0, 2 R180, 4 M0 (MX), 6 M90 (MY)
    kinds = {t.rot for t in mine}
    assert kinds == {0, 2, 4, 6}, kinds
    h = 7560
    assert {t.disp.y for t in mine if t.rot == 0 and not t.is_mirror()} >= {0, h}
    kit_names = {n for n, _ in insts if n.startswith("sg13g2_")}
    assert {"sg13g2_inv_1", "sg13g2_dfrbpq_1"} <= kit_names
    mx_kit = [t for n, t in insts if n.startswith("sg13g2_") and t.is_mirror()]
    assert mx_kit, "no kit cell mirrored MX in an upper row"


def _with_m1_pair(src: Path, dst: Path, gap_nm: int) -> None:
    """A copy of the cell with two Metal1 bars `gap_nm` apart above it."""
    import klayout.db as kdb
    ly = kdb.Layout()
    ly.read(str(src))
    c = ly.cell(CELL)
    li = ly.layer(8, 0)
    y = c.bbox().top + 2000
    c.shapes(li).insert(kdb.Box(0, y, 1000, y + 500))
    c.shapes(li).insert(kdb.Box(1000 + gap_nm, y, 2000 + gap_nm, y + 500))
    ly.write(str(dst))


def test_m1_spacing_just_below_rule_fails(clean_gds):
    """M1.b is 0.18 um: a gap of 0.175 um (one grid step under) must fail."""
    out = kit.build_dir("signoff", "test_drc", "m1b_under")
    _with_m1_pair(clean_gds, out / "cell.gds", 175)
    markers = dict(signoff.drc(out / "cell.gds", CELL, out / "drc"))
    assert markers.get("M1.b", 0) >= 1, markers


def test_m1_spacing_at_rule_passes(clean_gds):
    """The same bars exactly 0.18 um apart: no marker (the limit's other side)."""
    out = kit.build_dir("signoff", "test_drc", "m1b_at")
    _with_m1_pair(clean_gds, out / "cell.gds", 180)
    assert signoff.drc(out / "cell.gds", CELL, out / "drc") == []


# ---------------------------------------------------------------- faults

@pytest.mark.parametrize("row", fault_rows("drc"), ids=lambda r: r["file"])
def test_layout_fault_fails_drc(row):
    assert row["expect"] == "fail"
    gds = build_layout_fault(row["file"], row["kind"])
    run = kit.build_dir("signoff", "faults", Path(row["file"]).stem, "drc")
    markers = signoff.drc(gds, CELL, run)
    assert markers, f"{row['file']}: DRC found no marker on the damaged copy"


# ---------------------------------------------------------------- garbled inputs

def test_parse_counts_markers_per_rule():
    res = signoff.parse_lyrdb(SIG / "lyrdb_three_markers.rdb.xml", "fixture_top")
    assert res["rules"] == {"M1.b": 2, "NW.c": 1}


def test_missing_lyrdb_raises(scratch):
    with pytest.raises(signoff.SignoffError):
        signoff.parse_lyrdb(scratch / "none.lyrdb")


def test_truncated_lyrdb_raises(clean_run, scratch):
    _, run = clean_run
    (db,) = run.glob("*.lyrdb")
    text = db.read_text()
    cut = scratch / "cut.lyrdb"
    cut.write_text(text[: len(text) // 2])
    signoff.parse_lyrdb(db, CELL)          # the whole file reads
    with pytest.raises(signoff.SignoffError):
        signoff.parse_lyrdb(cut, CELL)


def test_lyrdb_of_other_top_raises():
    with pytest.raises(signoff.SignoffError):
        signoff.parse_lyrdb(SIG / "lyrdb_clean.rdb.xml", "another_top")


@pytest.mark.parametrize("name", ["lyrdb_bad_category.rdb.xml", "lyrdb_undeclared_rule.rdb.xml"])
def test_unknown_marker_format_raises(name):
    with pytest.raises(signoff.SignoffError):
        signoff.parse_lyrdb(SIG / name, "fixture_top")


def _fake_tool(monkeypatch, lyrdb, code):
    def cmd(gds, top, run_dir):
        return [sys.executable, str(SIG / "fake_run_drc.py"), str(run_dir), str(lyrdb), str(code)]
    monkeypatch.setattr(signoff, "drc_command", cmd)


@pytest.mark.parametrize("lyrdb,code", [
    ("lyrdb_three_markers.rdb.xml", 0),   # markers but exit 0
    ("lyrdb_clean.rdb.xml", 1),           # exit 1 but no marker
    ("-", 0),                             # no result database
    ("-", 1),
    ("lyrdb_clean.rdb.xml", 2),           # a crash
])
def test_exit_code_and_markers_must_agree(monkeypatch, scratch, lyrdb, code):
    (scratch / "x.gds").write_bytes(b"")
    _fake_tool(monkeypatch, SIG / lyrdb if lyrdb != "-" else "-", code)
    with pytest.raises(signoff.SignoffError):
        signoff.drc(scratch / "x.gds", "fixture_top", scratch / "run")


def test_agreeing_fake_results_are_read(monkeypatch, scratch):
    (scratch / "x.gds").write_bytes(b"")
    _fake_tool(monkeypatch, SIG / "lyrdb_three_markers.rdb.xml", 1)
    assert signoff.drc(scratch / "x.gds", "fixture_top", scratch / "run") == [("M1.b", 2), ("NW.c", 1)]


def test_incomplete_rule_set_raises(monkeypatch, scratch):
    """A result database that lacks the extra deck's rules did not run them."""
    text = (SIG / "lyrdb_clean.rdb.xml").read_text().replace("<name>LU.a</name>", "<name>LU.zz</name>")
    (scratch / "partial.xml").write_text(text)
    (scratch / "x.gds").write_bytes(b"")
    _fake_tool(monkeypatch, scratch / "partial.xml", 0)
    with pytest.raises(signoff.SignoffError, match="incomplete"):
        signoff.drc(scratch / "x.gds", "fixture_top", scratch / "run")


def test_stale_result_is_not_read(monkeypatch, scratch):
    """A result database left from an earlier run must not be taken."""
    run = scratch / "run"
    run.mkdir()
    shutil.copy(SIG / "lyrdb_clean.rdb.xml", run / "old_full.lyrdb")
    (scratch / "x.gds").write_bytes(b"")
    _fake_tool(monkeypatch, "-", 0)
    with pytest.raises(signoff.SignoffError):
        signoff.drc(scratch / "x.gds", "fixture_top", run)


def test_garbled_gds_raises(scratch):
    bad = scratch / "garbled.gds"
    bad.write_bytes(b"this is not a GDS stream\n" * 10)
    with pytest.raises(signoff.SignoffError):
        signoff.drc(bad, CELL, scratch / "run")


def test_missing_gds_raises(scratch):
    with pytest.raises(signoff.SignoffError):
        signoff.drc(scratch / "none.gds", CELL, scratch / "run")


def test_missing_tool_raises(monkeypatch, scratch):
    (scratch / "x.gds").write_bytes(b"")
    monkeypatch.setenv("PYTHON_EXE", str(scratch / "no_python"))
    with pytest.raises(kit.KitError):
        signoff.drc(scratch / "x.gds", CELL, scratch / "run")


def test_missing_kit_raises(monkeypatch, scratch):
    (scratch / "x.gds").write_bytes(b"")
    monkeypatch.setenv("PDK_ROOT", str(scratch / "nokit"))
    with pytest.raises(kit.KitError):
        signoff.drc(scratch / "x.gds", CELL, scratch / "run")


# ---------------------------------------------------------------- tap rule with the kit's deck

def _template_plant(name: str):
    """A planted case of tests/cases/template_faults/ (the template gate's)."""
    from conftest import load_plant
    return load_plant(CASES / "template_faults" / name)


def _tie_contacts(gds: Path) -> list[int]:
    """Centre x of the Cont squares on the NWell-tie strip under the VDD rail."""
    import klayout.db as kdb
    from yokededge import template
    ly = kdb.Layout()
    ly.read(str(gds))
    reg = kdb.Region(ly.cell(CELL).begin_shapes_rec(ly.layer(6, 0))).merged()
    return sorted(p.bbox().center().x for p in reg.each()
                  if template.NTAP[0] <= p.bbox().center().y <= template.NTAP[1])


def test_tap_rule_unmodified_cell_passes_kit_deck(clean_run, clean_gds):
    """The cell as drawn, its NWell tie contacted, passes the kit's deck, whose
    result lists LU.a as a rule it ran (signoff.drc raises otherwise: LU.a is
    among REQUIRED_RULES; the kit's extra deck runs its latch-up rules unless
    told not to, and run_drc.py is not told)."""
    markers, run = clean_run
    assert "LU.a" in signoff.REQUIRED_RULES
    assert _tie_contacts(clean_gds), "the cell has no NWell-tie contact to remove"
    assert markers == [], f"DRC markers on {CELL}: {markers} (see {run})"


def test_tap_rule_no_tie_contact_fails_lu_a(clean_gds):
    """Every NWell-tie Cont removed from a copy: the tie no longer counts as one
    and the kit's deck reports LU.a (P+Activ in NWell farther than 20 um from
    an NWell tie)."""
    out = kit.build_dir("signoff", "test_drc", "tap_none")
    gds = out / f"{CELL}.gds"
    shutil.copy(clean_gds, gds)
    _template_plant("gds_edits.py").remove_tie_conts(gds, CELL)
    assert _tie_contacts(gds) == []
    markers = dict(signoff.drc(gds, CELL, out / "drc"))
    assert markers.get("LU.a", 0) >= 1, markers


def _one_contact_per_tie_segment(gds: Path) -> list[int]:
    """Centre x of the tie contact nearest the middle of each NWell-tie segment
    (the merged n+ Activ under the VDD rail)."""
    import klayout.db as kdb
    from yokededge import template, templategate
    ly, c = templategate.read_gds(gds, CELL)
    w = templategate.cell_width(ly, c)
    band = kdb.Region(kdb.Box(0, template.NTAP[0], w, template.NTAP[1]))
    activ, psd = (kdb.Region(c.begin_shapes_rec(ly.layer(*ld))) for ld in ((1, 0), (14, 0)))
    keep = []
    for seg in ((activ - psd) & band).merged().each():
        xs = [p.x for p, _, _ in templategate._conts(ly, c) if seg.inside(p)]
        if not xs:
            raise AssertionError(f"{CELL}: NWell-tie segment {seg.bbox()} has no contact")
        mid = seg.bbox().center().x
        keep.append(min(xs, key=lambda x: abs(x - mid)))
    return sorted(keep)


def test_tap_rule_one_tie_contact_passes_kit_deck(clean_gds):
    """The other side of that limit: one NWell-tie Cont left in each tie segment
    (the one nearest its middle, so that no tie Activ lies more than the 6 um
    of LU.d beyond it) and the kit's deck is clean. The deck alone does not ask
    for the template's ceil(N/2) tie contacts: the template gate
    (tests/test_template.py) does."""
    out = kit.build_dir("signoff", "test_drc", "tap_one")
    gds = out / f"{CELL}.gds"
    shutil.copy(clean_gds, gds)
    xs = _tie_contacts(gds)
    keep = _one_contact_per_tie_segment(gds)
    assert len(keep) < len(xs), (keep, xs)
    _template_plant("gds_edits.py").remove_tie_conts(gds, CELL, xs=[x for x in xs if x not in keep])
    assert _tie_contacts(gds) == keep
    assert signoff.drc(gds, CELL, out / "drc") == []
