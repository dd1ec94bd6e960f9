"""Template gate (the specification, sections 2, 2.6 and 7): every cell keeps
the template's frame: no Via1, Metal2 or higher layer, no LEF obstruction
above Metal1, whole rails, the tap rule of yokededge/template.py, and signal
pins that a Via1 pad on a Metal2 track reaches.

A probe cell drawn here (the template frame and one signal pin exactly the
size of the smallest Via1 pad of the kit's technology LEF, on a Metal2 track)
passes the gate; the planted faults of tests/cases/template_faults/, applied
to copies of the probe and of the real cells, each fail it for their own
reason, and a case just inside each limit passes."""
import importlib.util
import math
import shutil
from pathlib import Path

import pytest

from yokededge import kit, layout, template
from yokededge import templategate as tg

PLANTS = kit.ROOT / "tests" / "cases" / "template_faults"
PROBE = "yo_probe_1"
PROBE_SITES = 5
PROBE_W = PROBE_SITES * template.SITE_W
# The probe's signal pin A: exactly the smallest Metal1 pad of the technology
# LEF's default Via1 definitions (0.21 x 0.29), centred on the track x = 0.96.
PIN_X, PIN_Y, PIN_W, PIN_H = 960, 1900, 210, 290
PROBE_SCRIPT = f'''"""Probe cell of tests/test_template.py: the template frame and one signal pin."""
WIDTH = {PROBE_W}


def draw(c):
    c.pin("A", {PIN_X - PIN_W // 2}, {PIN_Y - PIN_H // 2}, {PIN_X + PIN_W // 2}, {PIN_Y + PIN_H // 2})
'''
PROBE_LEF = f"""VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO {PROBE}
  CLASS CORE ;
  ORIGIN 0 0 ;
  SIZE 2.4 BY 7.56 ;
  SITE {template.SITE} ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.855 1.755 1.065 2.045 ;
    END
  END A
  OBS
    LAYER Metal1 ;
      RECT 0.2 5.0 0.4 6.0 ;
  END
END {PROBE}

END LIBRARY
"""
# Substrate-tap contact positions the template asks for (x = 0.24 + 0.48 i).
PTAP_XS = [template.TAP_CONT_X0 + template.SITE_W * i for i in range(PROBE_SITES)]


def plant(name: str):
    """A module of tests/cases/template_faults/ (conftest.load_plant checks that
    its first lines say it is a deliberate test bug)."""
    from conftest import load_plant
    return load_plant(PLANTS / name)


def kinds(violations) -> set:
    return {v.kind for v in violations}


def new(faulty, clean) -> list:
    """Violations of the damaged copy that the undamaged one does not have."""
    return [v for v in faulty if v not in set(clean)]


@pytest.fixture(scope="module")
def tech():
    return tg.tech_lef()


@pytest.fixture(scope="module")
def probe_dir():
    """cells/<probe>/ written under build/, with its layout script and LEF."""
    d = kit.build_dir("templategate", "probe_src", PROBE)
    (d / "layout.py").write_text(PROBE_SCRIPT)
    (d / f"{PROBE}.lef").write_text(PROBE_LEF)
    return d


@pytest.fixture(scope="module")
def probe_gds(probe_dir):
    return Path(layout.build(PROBE, cell_dir=probe_dir, out_dir=kit.build_dir("templategate", "probe_gds")))


def copy_gds(src: Path, scratch: Path) -> Path:
    dst = scratch / src.name
    shutil.copy(src, dst)
    return dst


# ---------------------------------------------------------------- every cell

CELLS = kit.cells()


def test_there_are_cells():
    assert CELLS, f"no cell folders cells/yo_*/ under {kit.CELLS}"


@pytest.mark.parametrize("cell", CELLS)
def test_cell_keeps_the_template(cell):
    v = tg.check_cell(cell, out_dir=kit.build_dir("templategate", cell))
    assert v == [], f"{cell}: {len(v)} template violations:\n" + "\n".join(map(str, v))


# ---------------------------------------------------------------- kit files

def test_kit_layer_numbers_read():
    assert tg.upper_layers() == {19: "Via1", 10: "Metal2", 29: "Via2", 30: "Metal3", 49: "Via3",
                                 50: "Metal4", 66: "Via4", 67: "Metal5", 125: "TopVia1",
                                 126: "TopMetal1", 133: "TopVia2", 134: "TopMetal2"}


def test_tech_lef_read(tech):
    assert (tech.m2_pitch, tech.m2_offset) == (480, 0)
    assert (-105, -145, 105, 145) in tech.via1_m1 and (-145, -105, 145, 105) in tech.via1_m1
    assert tech.above("Metal1")[:2] == ["Via1", "Metal2"] and "TopMetal2" in tech.above("Metal1")
    assert "Metal1" not in tech.above("Metal1") and "Cont" not in tech.above("Metal1")


def test_lu_d_read():
    assert tg.lu_d_limit() == 6000


def _tech_copy(scratch, edit):
    text = kit.kit_file(kit.TECH_LEF).read_text()
    bad = scratch / "tech.lef"
    bad.write_text(edit(text))
    return bad


@pytest.mark.parametrize("edit", [
    lambda t: t[: len(t) // 2],                                        # truncated
    lambda t: t.replace("PITCH\t\t0.48 ;", "", 1),                     # no Metal2 pitch
    lambda t: t.replace("Via  Via1_", "Via  ViaX_").replace("Via Via1_", "Via ViaX_")
               .replace("LAYER Via1 ;", "LAYER ViaX ;"),               # no Via1 definition
    lambda t: t.replace("RECT -0.145 -0.105 0.145 0.105 ;", "RECT -0.145 -0.105 0.145 ;", 1),
], ids=["truncated", "no_m2_pitch", "no_via1", "bad_rect"])
def test_unreadable_tech_lef_raises(scratch, edit):
    with pytest.raises(tg.TemplateGateError):
        tg.tech_lef(_tech_copy(scratch, edit))


def test_tech_lef_copy_unchanged_reads(scratch, tech):
    assert tg.tech_lef(_tech_copy(scratch, lambda t: t)) == tech


def test_missing_kit_raises(monkeypatch, scratch):
    monkeypatch.setenv("PDK_ROOT", str(scratch / "nokit"))
    with pytest.raises(kit.KitError):
        tg.tech_lef()
    with pytest.raises(kit.KitError):
        tg.upper_layers()


def test_garbled_stream_map_raises(scratch):
    text = kit.kit_file(tg.STREAM_MAP).read_text()
    bad = scratch / "map"
    bad.write_text(text.replace("Metal3           NET,SPNET,PIN,LEFPIN,VIA     30                 0",
                                "Metal3           NET,SPNET,PIN,LEFPIN,VIA     thirty             0"))
    with pytest.raises(tg.TemplateGateError):
        tg.upper_layers(bad)
    gone = scratch / "map2"
    gone.write_text("\n".join(ln for ln in text.splitlines() if not ln.startswith(("TopMetal2", "NAME             TopMetal2"))))
    with pytest.raises(tg.TemplateGateError, match="TopMetal2"):
        tg.upper_layers(gone)
    with pytest.raises(tg.TemplateGateError):
        tg.upper_layers(scratch / "none.map")


# ---------------------------------------------------------------- the probe passes

def test_probe_keeps_the_template(probe_gds, tech):
    """The frame and a pin exactly the size of the smallest pad pass."""
    assert tg.check_gds(probe_gds, PROBE, tech) == []


def test_probe_lef_passes(probe_dir, tech):
    assert tg.check_lef(probe_dir / f"{PROBE}.lef", PROBE, tech) == []


# ---------------------------------------------------------------- (1) Metal2 across the rail

def _built_with_plant(cell_dir: Path, cell: str, scratch: Path) -> Path:
    copy = scratch / "cell" / cell
    shutil.copytree(cell_dir, copy)
    plant("metal2_across_rail.py").edit(copy / "layout.py")
    return Path(layout.build(cell, cell_dir=copy, out_dir=scratch / "gds"))


def test_metal2_across_rail_fails_probe(probe_dir, scratch, tech):
    gds = _built_with_plant(probe_dir, PROBE, scratch)
    v = tg.check_gds(gds, PROBE, tech)
    assert len(v) == 1 and v[0].kind == "upper_layer" and "Metal2 10/0" in v[0].detail, v
    assert "3.780" not in v[0].detail and "2.780" in v[0].detail and "4.780" in v[0].detail


@pytest.mark.parametrize("cell", CELLS)
def test_metal2_across_rail_fails_cell(cell, scratch, tech):
    clean = tg.check_gds(layout.build(cell, out_dir=scratch / "clean"), cell, tech)
    v = tg.check_gds(_built_with_plant(kit.cell_dir(cell), cell, scratch), cell, tech)
    added = new(v, clean)
    assert added and all(a.kind == "upper_layer" and "Metal2 10/0" in a.detail for a in added), added


@pytest.mark.parametrize("ld", [(10, 2), (10, 25), (30, 0), (134, 0), (19, 0), (126, 22)])
def test_any_upper_layer_shape_fails(probe_gds, scratch, tech, ld):
    import klayout.db as kdb
    gds = copy_gds(probe_gds, scratch)
    ly = kdb.Layout()
    ly.read(str(gds))
    c = ly.cell(PROBE)
    li = ly.layer(*ld)
    if ld[1] == 25:
        c.shapes(li).insert(kdb.Text("A", kdb.Trans(960, 1900)))
    else:
        c.shapes(li).insert(kdb.Box(860, 1800, 1060, 2000))
    ly.write(str(gds))
    v = tg.check_gds(gds, PROBE, tech)
    assert kinds(v) == {"upper_layer"} and f"{ld[0]}/{ld[1]}" in v[0].detail, v


def test_upper_layer_in_a_subcell_fails(probe_gds, scratch, tech):
    import klayout.db as kdb
    gds = copy_gds(probe_gds, scratch)
    ly = kdb.Layout()
    ly.read(str(gds))
    sub = ly.create_cell("yo_probe_sub")
    sub.shapes(ly.layer(10, 0)).insert(kdb.Box(0, 0, 200, 200))
    ly.cell(PROBE).insert(kdb.CellInstArray(sub.cell_index(), kdb.Trans(900, 3000)))
    ly.write(str(gds))
    assert kinds(tg.check_gds(gds, PROBE, tech)) == {"upper_layer"}


# ---------------------------------------------------------------- (2) rails

@pytest.mark.parametrize("box,ok", [
    ((1000, 3560, 1200, 4000), False),                     # a gap across the VDD rail
    ((0, 3995, PROBE_W, 4000), False),                     # the VDD rail 5 nm narrow at its top
    ((0, 3555, PROBE_W, 3560), True),                      # outside the rail: nothing asked there
    ((PROBE_W - 5, -220, PROBE_W, 220), False),            # the lower VSS rail 5 nm short
], ids=["gap", "narrow_5nm", "beyond_bounds", "vss_short_5nm"])
def test_rail_cut(probe_gds, scratch, tech, box, ok):
    gds = copy_gds(probe_gds, scratch)
    plant("gds_edits.py").cut_rail(gds, PROBE, *box)
    v = tg.check_gds(gds, PROBE, tech)
    assert (v == []) if ok else (kinds(v) == {"rail_cut"}), v


@pytest.mark.parametrize("cell", CELLS)
def test_vdd_rail_cut_fails_cell(cell, scratch, tech):
    gds = layout.build(cell, out_dir=scratch / "gds")
    clean = tg.check_gds(gds, cell, tech)
    plant("gds_edits.py").cut_rail(gds, cell, 1000, template.ROW_H - 220, 1200, template.ROW_H + 220)
    added = new(tg.check_gds(gds, cell, tech), clean)
    assert kinds(added) == {"rail_cut"} and "VDD" in added[0].detail, added


def test_rail_label_swapped_fails(probe_gds, scratch, tech):
    import klayout.db as kdb
    gds = copy_gds(probe_gds, scratch)
    ly = kdb.Layout()
    ly.read(str(gds))
    c = ly.cell(PROBE)
    li = ly.layer(8, 25)
    for s in list(c.shapes(li).each()):
        if s.text.string == "VDD":
            s.text = kdb.Text("VSS", s.text.trans)
    ly.write(str(gds))
    v = tg.check_gds(gds, PROBE, tech)
    assert kinds(v) == {"rail_label"}, v


# ---------------------------------------------------------------- (3) garbled, missing inputs

def test_garbled_gds_raises(probe_gds, scratch, tech):
    gds = copy_gds(probe_gds, scratch)
    plant("gds_edits.py").truncate(gds)
    with pytest.raises(tg.TemplateGateError):
        tg.check_gds(gds, PROBE, tech)


def test_missing_gds_raises(probe_gds, scratch, tech):
    gds = copy_gds(probe_gds, scratch)
    tg.check_gds(gds, PROBE, tech)          # the copy reads
    plant("gds_edits.py").remove(gds)
    with pytest.raises(tg.TemplateGateError):
        tg.check_gds(gds, PROBE, tech)


def test_missing_cell_in_gds_raises(probe_gds, tech):
    with pytest.raises(tg.TemplateGateError):
        tg.check_gds(probe_gds, "yo_nosuchcell_1", tech)


def test_missing_cell_folder_raises(scratch):
    with pytest.raises(kit.KitError):
        tg.check_cell("yo_nosuchcell_1", out_dir=scratch)


def test_missing_boundary_raises(probe_gds, scratch, tech):
    gds = copy_gds(probe_gds, scratch)
    plant("gds_edits.py").remove_box(gds, PROBE, (189, 4), (-1000, -1000, 10000, 10000))
    with pytest.raises(tg.TemplateGateError):
        tg.check_gds(gds, PROBE, tech)


def test_missing_lef_raises(probe_dir, scratch):
    copy = scratch / PROBE
    shutil.copytree(probe_dir, copy)
    (copy / f"{PROBE}.lef").unlink()
    with pytest.raises(tg.TemplateGateError, match="no LEF"):
        tg.check_cell(PROBE, out_dir=scratch / "gds", cell_dir=copy)


def test_probe_passes_check_cell(probe_dir, scratch):
    assert tg.check_cell(PROBE, out_dir=scratch / "gds", cell_dir=probe_dir) == []


@pytest.mark.parametrize("edit", [
    lambda t: t[: len(t) // 2],
    lambda t: t.replace(f"MACRO {PROBE}", "MACRO yo_other_1").replace(f"END {PROBE}", "END yo_other_1"),
], ids=["truncated", "no_macro"])
def test_garbled_lef_raises(probe_dir, scratch, tech, edit):
    bad = scratch / "x.lef"
    bad.write_text(edit(PROBE_LEF))
    with pytest.raises(tg.TemplateGateError):
        tg.check_lef(bad, PROBE, tech)


# ---------------------------------------------------------------- (4) LEF OBS on Metal2

def test_lef_obs_metal2_fails_probe(probe_dir, scratch, tech):
    lef = scratch / f"{PROBE}.lef"
    shutil.copy(probe_dir / f"{PROBE}.lef", lef)
    plant("lef_obs_metal2.py").edit(lef, PROBE)
    v = tg.check_lef(lef, PROBE, tech)
    assert [x.kind for x in v] == ["lef_obs_above_metal1"] and "Metal2" in v[0].detail, v


def test_lef_without_obs_gets_one(scratch, tech):
    lef = scratch / f"{PROBE}.lef"
    text = PROBE_LEF
    lef.write_text(text[:text.index("  OBS")] + text[text.index(f"END {PROBE}"):])
    assert tg.check_lef(lef, PROBE, tech) == []
    plant("lef_obs_metal2.py").edit(lef, PROBE)
    assert kinds(tg.check_lef(lef, PROBE, tech)) == {"lef_obs_above_metal1"}


@pytest.mark.parametrize("cell", CELLS)
def test_lef_obs_metal2_fails_cell(cell, scratch, tech):
    committed = kit.committed_file(f"cells/{cell}/{cell}.lef")
    clean = tg.check_lef(committed, cell, tech)
    lef = scratch / f"{cell}.lef"
    shutil.copy(committed, lef)
    plant("lef_obs_metal2.py").edit(lef, cell)
    added = new(tg.check_lef(lef, cell, tech), clean)
    assert [a.kind for a in added] == ["lef_obs_above_metal1"] and "Metal2" in added[0].detail, added


def test_lef_unknown_layer_fails(scratch, tech):
    lef = scratch / "x.lef"
    lef.write_text(PROBE_LEF.replace("      RECT 0.2 5.0", "    LAYER Metal9 ;\n      RECT 0.2 5.0"))
    assert kinds(tg.check_lef(lef, PROBE, tech)) == {"lef_unknown_layer"}


# ---------------------------------------------------------------- (5) pin reach

@pytest.mark.parametrize("w,h,dx,ok", [
    (PIN_W, PIN_H, 0, True),              # the pad fits exactly
    (PIN_W - 5, PIN_H, 0, False),         # 5 nm narrow
    (PIN_W, PIN_H - 5, 0, False),         # 5 nm short
    (PIN_W, PIN_H, 5, False),             # 5 nm off the track
    (PIN_H, PIN_W, 0, True),              # turned: the other pad orientation fits exactly
    (PIN_H - 5, PIN_W, 0, False),
], ids=["exact", "narrow_5nm", "short_5nm", "off_track_5nm", "turned_exact", "turned_narrow_5nm"])
def test_pin_reach_limits(probe_gds, scratch, tech, w, h, dx, ok):
    gds = copy_gds(probe_gds, scratch)
    plant("gds_edits.py").reshape_pin(gds, PROBE, "A", w, h, dx)
    v = tg.check_gds(gds, PROBE, tech)
    assert (v == []) if ok else (kinds(v) == {"pin_unreachable"} and "pin A" in v[0].detail), v


def test_pin_needs_drawn_metal(probe_gds, scratch, tech):
    """A pin shape with no drawn Metal1 under part of it offers only the rest."""
    gds = copy_gds(probe_gds, scratch)
    plant("gds_edits.py").remove_box(gds, PROBE, (8, 0), (PIN_X + PIN_W // 2 - 5, PIN_Y - 200, PIN_X + PIN_W // 2, PIN_Y + 200))
    assert kinds(tg.check_gds(gds, PROBE, tech)) == {"pin_unreachable"}


@pytest.mark.parametrize("cell", CELLS)
def test_pin_reach_on_cell(cell, scratch, tech):
    """On the real cell: the first signal pin, reshaped to the exact pad on
    its nearest track, is reachable; 5 nm narrower it is not."""
    from yokededge import signoff
    ports = [p for p in signoff.interface_ports(cell) if p not in tg.POWER]
    assert ports, f"{cell}: no signal port"
    pin = ports[0]
    out = {}
    for w in (PIN_W, PIN_W - 5):
        gds = layout.build(cell, out_dir=scratch / str(w))
        plant("gds_edits.py").reshape_pin(gds, cell, pin, w, PIN_H)
        out[w] = [v for v in tg.check_gds(gds, cell, tech) if v.kind == "pin_unreachable"
                  and v.detail.startswith(f"pin {pin}:")]
    assert out[PIN_W] == [] and len(out[PIN_W - 5]) == 1, out


# ---------------------------------------------------------------- (6) taps

def tie_xs(gds, cell=PROBE) -> list[int]:
    """Centre x of the Cont squares on the NWell-tie strip, as drawn."""
    ly, c = tg.read_gds(gds, cell)
    return sorted(p.x for p, _, _ in tg._conts(ly, c) if template.NTAP[0] <= p.y <= template.NTAP[1])


NEED = math.ceil(PROBE_SITES / 2)


def test_tie_contacts_at_the_count_pass(probe_gds, scratch, tech):
    """ceil(5 / 2) = 3 NWell-tie contacts: just inside the rule."""
    gds = copy_gds(probe_gds, scratch)
    xs = tie_xs(gds)
    assert len(xs) >= NEED, xs
    plant("gds_edits.py").remove_tie_conts(gds, PROBE, xs=xs[NEED:])
    assert len(tie_xs(gds)) == NEED
    assert tg.check_gds(gds, PROBE, tech) == []


def test_tie_contacts_one_under_the_count_fail(probe_gds, scratch, tech):
    gds = copy_gds(probe_gds, scratch)
    plant("gds_edits.py").remove_tie_conts(gds, PROBE, xs=tie_xs(gds)[NEED - 1:])
    v = tg.check_gds(gds, PROBE, tech)
    assert kinds(v) == {"ntie_cont_count"} and f"{NEED - 1} NWell-tie contacts" in v[0].detail, v


@pytest.mark.parametrize("remove_last,ok", [(False, True), (True, False)],
                         ids=["segment_keeps_one", "segment_without_contact"])
def test_tie_segment_contact(probe_gds, scratch, tech, remove_last, ok):
    """The tie cut, 0.18 um wide, midway between its last two contacts (as a
    GatPoly crossing would cut it): the right segment keeps its one contact, or
    loses it."""
    gds = copy_gds(probe_gds, scratch)
    xs = tie_xs(gds)
    mid = (xs[-2] + xs[-1]) // 2
    edits = plant("gds_edits.py")
    edits.cut_tie(gds, PROBE, mid - 90, mid + 90)
    if remove_last:
        edits.remove_tie_conts(gds, PROBE, xs=[xs[-1]])
    v = tg.check_gds(gds, PROBE, tech)
    if ok:
        assert v == []
    else:
        # one contact fewer may also bring the cell under the count
        assert "ntie_no_cont" in kinds(v) and kinds(v) <= {"ntie_no_cont", "ntie_cont_count"}, v
        assert any(x.kind == "ntie_no_cont" and f"({(mid + 90) / 1000:.3f}," in x.detail for x in v), v


def test_tie_contact_off_grid_fails(probe_gds, scratch, tech):
    import klayout.db as kdb
    gds = copy_gds(probe_gds, scratch)
    x = tie_xs(gds)[0]
    plant("gds_edits.py").remove_tie_conts(gds, PROBE, xs=[x])
    ly = kdb.Layout()
    ly.read(str(gds))
    ly.cell(PROBE).shapes(ly.layer(6, 0)).insert(kdb.Box(x - 75, 3700, x + 85, 3860))   # 5 nm right
    ly.write(str(gds))
    v = tg.check_gds(gds, PROBE, tech)
    assert kinds(v) == {"ntie_cont_off_grid"}, v


@pytest.mark.parametrize("margin,ok", [(0, True), (-5, False)])
def test_tie_extension_limit(probe_gds, scratch, margin, ok):
    """One tie contact left, the middle one: the tie reaches e past it on the
    farther side; a limit of e passes, e - 5 nm fails (the kit's 6 um cannot be
    reached in a 2.4 um cell, so the limit is passed in here)."""
    gds = copy_gds(probe_gds, scratch)
    xs = tie_xs(gds)
    x = xs[len(xs) // 2]
    plant("gds_edits.py").remove_tie_conts(gds, PROBE, xs=[y for y in xs if y != x])
    ly, c = tg.read_gds(gds, PROBE)
    hc = 80
    e = max(x - hc, PROBE_W - x - hc)
    v = [x for x in tg.check_taps(ly, c, PROBE_W, lu_d=e + margin) if x.kind == "ntie_extension"]
    assert (v == []) if ok else (len(v) == 1), v


def test_substrate_tap_contact_missing_fails(probe_gds, scratch, tech):
    gds = copy_gds(probe_gds, scratch)
    plant("gds_edits.py").remove_tie_conts(gds, PROBE, xs=[PTAP_XS[1]], y1=-150, y2=150)
    v = tg.check_gds(gds, PROBE, tech)
    assert kinds(v) == {"ptap_cont"} and "y = 0.000" in v[0].detail, v


def test_no_tie_at_all_fails(probe_gds, scratch, tech):
    gds = copy_gds(probe_gds, scratch)
    plant("gds_edits.py").cut_tie(gds, PROBE, 0, PROBE_W)
    assert {"ntie_no_cont", "ntie_cont_count"} <= kinds(tg.check_gds(gds, PROBE, tech))


@pytest.mark.parametrize("cell", CELLS)
def test_tie_contact_count_on_cell(cell, scratch, tech):
    """On the real cell: ceil(N / 2) NWell-tie contacts left pass the count,
    one fewer fails it."""
    res = {}
    for extra in (0, 1):
        gds = layout.build(cell, out_dir=scratch / str(extra))
        ly, c = tg.read_gds(gds, cell)
        n = tg.cell_width(ly, c) // template.SITE_W
        conts = sorted(p.x for p, _, _ in tg._conts(ly, c) if template.NTAP[0] <= p.y <= template.NTAP[1])
        keep = math.ceil(n / 2) - extra
        assert len(conts) >= keep, f"{cell}: only {len(conts)} tie contacts drawn"
        plant("gds_edits.py").remove_tie_conts(gds, cell, xs=conts[keep:])
        res[extra] = [v for v in tg.check_gds(gds, cell, tech) if v.kind == "ntie_cont_count"]
    assert res[0] == [] and len(res[1]) == 1, res


# ---------------------------------------------------------------- undecided inputs

def test_label_on_no_pin_shape_fails(probe_gds, scratch, tech):
    import klayout.db as kdb
    gds = copy_gds(probe_gds, scratch)
    ly = kdb.Layout()
    ly.read(str(gds))
    ly.cell(PROBE).shapes(ly.layer(8, 25)).insert(kdb.Text("B", kdb.Trans(1900, 2500)))
    ly.write(str(gds))
    assert kinds(tg.check_gds(gds, PROBE, tech)) == {"pin_label"}


def test_rail_without_pin_shape_fails(probe_gds, scratch, tech):
    gds = copy_gds(probe_gds, scratch)
    plant("gds_edits.py").remove_box(gds, PROBE, (8, 2), (0, 7555, 600, 7780))   # the label at x = 1.2 stays on it
    v = tg.check_gds(gds, PROBE, tech)
    assert kinds(v) == {"rail_pin"} and "7.560" in v[0].detail, v


def test_deck_without_lu_d_raises(scratch):
    text = kit.kit_file(kit.MAXIMAL_DRC).read_text()
    bad = scratch / "deck.drc"
    bad.write_text(text.replace('output("LU.d",', 'output("LU.dx",'))
    with pytest.raises(tg.TemplateGateError):
        tg.lu_d_limit(bad)


def test_cli_without_a_cell_is_an_error():
    import subprocess
    import sys
    proc = subprocess.run([sys.executable, "-m", "yokededge.templategate"], cwd=kit.ROOT,
                          capture_output=True, text=True)
    assert proc.returncode == 2


def test_check_cell_reads_the_committed_lef_from_git(scratch, monkeypatch):
    """check_cell takes the LEF of the commit under test (kit.committed_file),
    not the work tree's copy that `make` rewrites: a committed LEF with an
    obstruction on Metal2, handed in through kit.committed_file, is caught
    while the work tree's copy is left as it is."""
    cell = CELLS[0]
    bad = scratch / f"{cell}.lef"
    shutil.copy(kit.committed_file(f"cells/{cell}/{cell}.lef"), bad)
    plant("lef_obs_metal2.py").edit(bad, cell)
    asked = []

    def committed(rel, rev="HEAD"):
        asked.append(rel)
        return bad
    monkeypatch.setattr(kit, "committed_file", committed)
    v = tg.check_cell(cell, out_dir=scratch / "gds")
    assert asked == [f"cells/{cell}/{cell}.lef"], asked
    assert "lef_obs_above_metal1" in {x.kind for x in v}, v
