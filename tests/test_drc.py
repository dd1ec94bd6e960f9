"""DRC gate (the specification, sections 7.1 and 9): the kit's run_drc.py with
--no_density reports zero markers on every built cell (each cell folder
cells/yo_*/, kit.cells()) and on its abutment array; a damaged copy fails,
and on each drawn layer a width, a spacing and an enclosure one grid step
past its rule fail while the same at the rule pass; garbled or missing
results never pass. Also holds the fault list reader and the patch helper
that tests/test_lvs.py uses.

The gate's own cases (faults, just-past rules, garbled results) run once, on
PLANT_CELL: the planted patches of tests/cases/faults/ are written for that
cell's layout script (the specification, section 9.2, names it)."""
import csv
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from yokededge import kit, signoff

PLANT_CELL = "yo_detff_yu12_1"   # the cell the fault patches are written for
CELL = PLANT_CELL                  # the gate's own cases run on it
CELLS = kit.cells()                # every built cell: the per-cell gate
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
    if not any("deliberate test bug" in ln.lower() for ln in head):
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


def build_clean(tag: str, cell: str = CELL) -> Path:
    """The cell drawn from source into a folder of this test file."""
    from yokededge import layout
    gds = Path(layout.build(cell, out_dir=kit.build_dir("signoff", tag, cell, "gds")))
    if not gds.is_file():
        raise AssertionError(f"layout.build returned {gds}, which does not exist")
    return gds


# ---------------------------------------------------------------- clean cell

@pytest.fixture(scope="module")
def clean_gds():
    return build_clean("test_drc")


def test_there_are_cells():
    assert CELLS, f"no cell folders cells/yo_*/ under {kit.CELLS}"
    assert PLANT_CELL in CELLS, f"{PLANT_CELL}, which the fault patches are written for, is not built"


@pytest.fixture(scope="module")
def clean_run(clean_gds):
    run = kit.build_dir("signoff", "test_drc", CELL, "cell")
    return signoff.drc(clean_gds, CELL, run), run


@pytest.mark.parametrize("cell", CELLS)
def test_cell_is_drc_clean(cell, request):
    if cell == CELL:                    # its run also serves the gate's own cases
        markers, run = request.getfixturevalue("clean_run")
    else:
        run = kit.build_dir("signoff", "test_drc", cell, "cell")
        markers = signoff.drc(build_clean("test_drc", cell), cell, run)
    assert markers == [], f"DRC markers on {cell}: {markers} (see {run})"


@pytest.mark.parametrize("cell", CELLS)
def test_abutment_array_is_drc_clean(cell, clean_gds):
    gds = clean_gds if cell == CELL else build_clean("test_drc", cell)
    out = kit.build_dir("signoff", "test_drc", cell, "array")
    top = signoff.abutment_array(gds, cell, out / "array.gds")
    markers = signoff.drc(out / "array.gds", top, out / "drc")
    assert markers == [], f"DRC markers on the abutment array of {cell}: {markers} (see {out})"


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


# ---------------------------------------------------------------- each drawn layer at and just past its rules
# For each layer the cell draws (yokededge.draw.LAYERS; no Via1 or Metal2, the
# specification, section 2.6), one width, one spacing and one enclosure
# structure, put into a copy of the clean cell above it, 5 um apart: one grid
# step (the table's grid row) under each rule in one copy, which must give
# markers for exactly those three rules, and exactly at each rule in another,
# which must give none. Every value is read from the rule table
# (yokededge.rules, checked against the kit's decks); the two widths the table
# has no row for (NWell and pSD: the template's fixed strips, not a drawn
# minimum) are read from the kit's deck files by rules.kit_value.
# The structures stay within 20 um of the cell's substrate taps (LU.b); P+Activ
# in NWell gets an NWell tie in its own NWell (LU.a).

DRC_LAYER_CASES = {
    # layer: (width rule, spacing rule, enclosure rule), each a table row or a kit rule
    "Activ": ("activ_width", "activ_space", "nwell_pactiv_enc"),   # Act.a, Act.b, NW.c (P+Activ in NWell)
    "GatPoly": ("poly_width", "poly_space", "cont_poly_enc"),      # Gat.a, Gat.b, Cnt.d (GatPoly around Cont)
    "Cont": ("cont_size", "cont_space", "cont_activ_enc"),         # Cnt.a, Cnt.b, Cnt.c (Cont in Activ)
    "Metal1": ("m1_width", "m1_space", "m1_cont_endcap"),          # M1.a, M1.b, M1.c1 (Metal1 endcap around Cont)
    "NWell": ("NW.a", "nwell_nactiv_space", "nwell_ntap_enc"),     # NW.a (kit), NW.d, NW.e (NWell around its tie)
    "pSD": ("pSD.a", "psd_nactiv_space", "psd_pactiv_enc"),        # pSD.a (kit), pSD.d, pSD.c (pSD around P+Activ)
}
SLOT = 5000      # nm between the structures of one copy
BAR = 1000       # nm, the long side of a bar


def _rule_name(key: str) -> str:
    """The kit rule a case is for: a table row's kit_rule, or the kit rule itself."""
    from yokededge import rules
    rows = rules.load()
    return rows[key]["kit_rule"] if key in rows else key


def _rule_nm(key: str) -> int:
    """A case's value in nm: the table row's value, or the kit's for a kit rule."""
    from yokededge import rules
    rows = rules.load()
    um = rows[key]["value"] if key in rows else rules.kit_value(key)
    return int(round(um * 1000))


class _Shapes:
    """Boxes by layer name (yokededge.draw.LAYERS), in nm."""

    def __init__(self):
        self.boxes = []

    def box(self, layer, x1, y1, x2, y2):
        import klayout.db as kdb
        b = kdb.Box(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))
        self.boxes.append((layer, b))
        return b

    def contact(self, x, y, base, size=None, base_enc=None):
        """A Cont of `size` (default the table's) with its lower left corner at
        (x, y) on `base` (Activ or GatPoly) enclosing it by base_enc =
        (left, bottom, right, top) (default twice the table's enclosure), under
        a Metal1 pad that meets the endcap and area rows."""
        c = size if size is not None else _rule_nm("cont_size")
        row = "cont_activ_enc" if base == "Activ" else "cont_poly_enc"
        left, bottom, right, top = base_enc or (2 * _rule_nm(row),) * 4
        self.box(base, x - left, y - bottom, x + c + right, y + c + top)
        self.box("Cont", x, y, x + c, y + c)
        self.m1_pad(x, y, x + c, y + c)

    def m1_pad(self, x1, y1, x2, y2):
        """Metal1 over a Cont area: the endcap on every side, and long enough upwards
        (on the grid) for the Metal1 area row."""
        cap, grid = _rule_nm("m1_cont_endcap"), _rule_nm("grid")
        w = x2 - x1 + 2 * cap
        area = _rule_nm("m1_area") * 1000                    # nm2 (the row is in um2)
        h = max(y2 - y1 + 2 * cap, -(-area // w))
        h = -(-h // grid) * grid
        self.box("Metal1", x1 - cap, y1 - cap, x2 + cap, y1 - cap + h)

    def nwell_tie(self, x, y):
        """An NWell tie (n+ Activ, Cont, Metal1) with its Cont's lower left corner at (x, y)."""
        self.contact(x, y, "Activ")


def _layer_structures(layer: str, x0: int, y0: int, d: int) -> _Shapes:
    """The three structures of one layer, each `d` nm under its rule (0: at it)."""
    s = _Shapes()
    width, space, enc = DRC_LAYER_CASES[layer]
    w, sp, e = _rule_nm(width) - d, _rule_nm(space) - d, _rule_nm(enc) - d
    xw, xs, xe = x0, x0 + SLOT, x0 + 2 * SLOT
    if layer in ("Activ", "GatPoly", "Metal1"):
        other = _rule_nm({"Activ": "activ_width", "GatPoly": "poly_width", "Metal1": "m1_width"}[layer])
        s.box(layer, xw, y0, xw + w, y0 + BAR)
        s.box(layer, xs, y0, xs + 2 * other, y0 + BAR)
        s.box(layer, xs + 2 * other + sp, y0, xs + 4 * other + sp, y0 + BAR)
    if layer == "Activ":
        # P+Activ in NWell (pSD at its row) beside an NWell tie, the NWell e from its left edge
        a = 4 * _rule_nm("activ_width")
        s.box("Activ", xe, y0, xe + a, y0 + a)
        psd = _rule_nm("psd_pactiv_enc")
        s.box("pSD", xe - psd, y0 - psd, xe + a + psd, y0 + a + psd)
        tx = xe + a + BAR
        s.nwell_tie(tx, y0)
        far = 2 * _rule_nm("nwell_pactiv_enc")
        s.box("NWell", xe - e, y0 - far, tx + _rule_nm("cont_size") + far + BAR // 2, y0 + a + far)
    elif layer == "GatPoly":
        far = 2 * _rule_nm("cont_poly_enc")
        s.contact(xe, y0, "GatPoly", base_enc=(e, far, far, far))
    elif layer == "Cont":
        s.contact(xw, y0, "Activ", size=w)
        c, far = _rule_nm("cont_size"), 2 * _rule_nm("cont_activ_enc")
        s.box("Activ", xs - far, y0 - far, xs + 2 * c + sp + far, y0 + c + far)
        s.box("Cont", xs, y0, xs + c, y0 + c)
        s.box("Cont", xs + c + sp, y0, xs + 2 * c + sp, y0 + c)
        s.m1_pad(xs, y0, xs + 2 * c + sp, y0 + c)
        s.contact(xe, y0, "Activ", base_enc=(e, far, far, far))
    elif layer == "Metal1":
        # Metal1 as wide as the Cont (the M1.c row on both sides, which M1.c1
        # allows on two opposite sides), the endcap e above it, long below
        c, far = _rule_nm("cont_size"), 2 * _rule_nm("cont_activ_enc")
        m1c = _rule_nm("m1_cont_enc")
        s.box("Activ", xe - far, y0 - far, xe + c + far, y0 + c + far)
        s.box("Cont", xe, y0, xe + c, y0 + c)
        s.box("Metal1", xe - m1c, y0 - BAR, xe + c + m1c, y0 + c + e)
    elif layer == "NWell":
        s.box("NWell", xw, y0, xw + w, y0 + 2 * BAR)
        s.box("NWell", xs, y0, xs + 2 * BAR, y0 + 2 * BAR)
        s.box("Activ", xs + 2 * BAR + sp, y0, xs + 2 * BAR + sp + 2 * _rule_nm("activ_width"), y0 + BAR)
        c, far = _rule_nm("cont_size"), 2 * _rule_nm("cont_activ_enc")
        s.nwell_tie(xe, y0)
        big = 2 * _rule_nm("nwell_ntap_enc")
        s.box("NWell", xe - far - e, y0 - far - big, xe + c + far + big, y0 + c + far + big)
    elif layer == "pSD":
        s.box("pSD", xw, y0, xw + w, y0 + BAR)
        pw = 2 * _rule_nm("pSD.a")
        s.box("pSD", xs, y0, xs + pw, y0 + BAR)
        s.box("Activ", xs + pw + sp, y0, xs + pw + sp + 2 * _rule_nm("activ_width"), y0 + BAR)
        # P+Activ in NWell beside an NWell tie, pSD e from its left edge
        a = 4 * _rule_nm("activ_width")
        psd = 2 * _rule_nm("psd_pactiv_enc")
        s.box("Activ", xe, y0, xe + a, y0 + a)
        s.box("pSD", xe - e, y0 - psd, xe + a + psd, y0 + a + psd)
        tx = xe + a + BAR
        s.nwell_tie(tx, y0)
        far = 2 * _rule_nm("nwell_pactiv_enc")
        s.box("NWell", xe - far, y0 - far, tx + _rule_nm("cont_size") + far + BAR // 2, y0 + a + far)
    return s


def _with_layer_structures(src: Path, dst: Path, layer: str, d: int) -> None:
    """A copy of the cell with one layer's three structures above it, `d` nm under their rules."""
    import klayout.db as kdb
    from yokededge.draw import LAYERS
    ly = kdb.Layout()
    ly.read(str(src))
    assert abs(ly.dbu - 0.001) < 1e-12, ly.dbu
    c = ly.cell(CELL)
    box = c.bbox()
    for name, b in _layer_structures(layer, box.left + SLOT // 5, box.top + 2 * BAR + BAR, d).boxes:
        c.shapes(ly.layer(*LAYERS[name])).insert(b)
    ly.write(str(dst))


@pytest.mark.parametrize("layer", list(DRC_LAYER_CASES))
def test_drc_just_past_rules(clean_gds, layer):
    """One grid step under the layer's width, spacing and enclosure rule: the
    kit's deck reports each of the three rules, and no other."""
    step = _rule_nm("grid")
    out = kit.build_dir("signoff", "test_drc", f"past_{layer}")
    _with_layer_structures(clean_gds, out / "cell.gds", layer, step)
    markers = dict(signoff.drc(out / "cell.gds", CELL, out / "drc"))
    want = {_rule_name(k) for k in DRC_LAYER_CASES[layer]}
    assert len(want) == 3, want
    assert set(markers) == want, (layer, markers, f"see {out}")


@pytest.mark.parametrize("layer", list(DRC_LAYER_CASES))
def test_drc_at_rules_passes(clean_gds, layer):
    """The same structures exactly at each rule: no marker at all."""
    out = kit.build_dir("signoff", "test_drc", f"at_{layer}")
    _with_layer_structures(clean_gds, out / "cell.gds", layer, 0)
    assert signoff.drc(out / "cell.gds", CELL, out / "drc") == [], f"see {out}"


# ---------------------------------------------------------------- faults

@pytest.mark.parametrize("row", fault_rows("drc"), ids=lambda r: r["file"])
def test_layout_fault_fails_drc(row):
    assert row["expect"] == "fail"
    gds = build_layout_fault(row["file"], row["kind"])
    run = kit.build_dir("signoff", "faults", Path(row["file"]).stem, "drc")
    markers = signoff.drc(gds, CELL, run)
    assert markers, f"{row['file']}: DRC found no marker on the damaged copy"
    # the rule the fault names, and no other (an unrelated marker cannot stand in for it)
    assert {rule for rule, _ in markers} == {row["reason"]}, (row["file"], markers)


@pytest.mark.parametrize("row", fault_rows("drc-array"), ids=lambda r: r["file"])
def test_fault_only_the_abutment_array_shows(row):
    """A fault that the cell alone passes and its abutment array fails (the
    specification, section 7.1: the cell beside itself and its mirror images),
    for the rule the fault names and no other."""
    assert row["expect"] == "fail"
    gds = build_layout_fault(row["file"], row["kind"])
    out = kit.build_dir("signoff", "faults", Path(row["file"]).stem)
    assert signoff.drc(gds, CELL, out / "cell") == [], f"{row['file']}: the cell alone has markers"
    top = signoff.abutment_array(gds, CELL, out / "array.gds")
    markers = signoff.drc(out / "array.gds", top, out / "array")
    assert {rule for rule, _ in markers} == {row["reason"]}, (row["file"], markers)


def test_the_array_only_fault_is_listed():
    assert [r["file"] for r in fault_rows("drc-array")] == ["edge_metal_spacing.patch"]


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


# ---------------------------------------------------------------- a planted cell folder

PLANTED = "yo_detff_plant_1"


def test_planted_cell_fails_drc_for_its_fault():
    """A cell folder added with one fault is checked without any test naming it
    (the specification, section 7): a copy of the tree (yokededge/, tests/,
    cells/; the route cache copied so that the wiring is not searched again)
    gets cells/yo_detff_plant_1/, a copy of PLANT_CELL's folder under that name
    with tests/cases/faults/spacing_cut.patch (a deliberate test bug: a Metal1
    spacing 5 nm under M1.b) applied. The per-cell DRC test, run by pytest in
    that copy, must fail on the new cell naming M1.b alone and pass on every
    cell as built."""
    root = kit.BUILD / "scratch" / "test_drc" / "planted_cell" / "tree"
    if root.exists():
        shutil.rmtree(root)
    skip = shutil.ignore_patterns("__pycache__", "*.pyc")
    for part in ("yokededge", "tests", "cells"):
        shutil.copytree(ROOT / part, root / part, ignore=skip)
    if (kit.BUILD / "route_cache").is_dir():
        shutil.copytree(kit.BUILD / "route_cache", root / "build" / "route_cache")
    new = root / "cells" / PLANTED
    shutil.copytree(root / "cells" / PLANT_CELL, new)
    for f in list(new.iterdir()):
        f.rename(new / f.name.replace(PLANT_CELL, PLANTED))
    for f in new.iterdir():
        if f.suffix in (".cdl", ".v", ".lef", ".lib", ".md"):
            f.write_text(f.read_text().replace(PLANT_CELL, PLANTED))
    apply_patch(fault_file("spacing_cut.patch"), root, new)
    proc = subprocess.run([sys.executable, "-m", "pytest", "-q", "-p", "no:cacheprovider", "-rA",
                           "tests/test_drc.py", "-k", "test_cell_is_drc_clean"],
                          cwd=root, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    out = proc.stdout
    assert proc.returncode == 1, f"pytest in the copy exited {proc.returncode}:\n{out[-3000:]}"
    for cell in CELLS:
        assert f"PASSED tests/test_drc.py::test_cell_is_drc_clean[{cell}]" in out, out[-3000:]
    assert f"FAILED tests/test_drc.py::test_cell_is_drc_clean[{PLANTED}]" in out, out[-3000:]
    m = re.search(rf"DRC markers on {PLANTED}: (\[.*?\]) \(see", out)
    assert m, out[-3000:]
    rules = set(re.findall(r"\('([^']+)'", m.group(1)))
    assert rules == {"M1.b"}, m.group(1)


def test_drc_contact_one_step_larger_fails_cnt_a(clean_gds):
    """Cnt.a is an exact size: a contact one grid step larger than it fails
    (the upper side of the exact rule) for Cnt.a. The kit's deck also takes a
    contact that is not of that size for a bar contact and reports its CntB
    rules there (CntB.a and CntB.a1 on this run); no other rule may show (the
    spacing and enclosure structures of the same set stand one step past
    their minimums, on the passing side)."""
    step = _rule_nm("grid")
    out = kit.build_dir("signoff", "test_drc", "cont_larger")
    _with_layer_structures(clean_gds, out / "cell.gds", "Cont", -step)
    markers = dict(signoff.drc(out / "cell.gds", CELL, out / "drc"))
    assert "Cnt.a" in markers, (markers, f"see {out}")
    assert all(r == "Cnt.a" or r.startswith("CntB.") for r in markers), (markers, f"see {out}")
