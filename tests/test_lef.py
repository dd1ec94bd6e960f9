"""LEF gate (the specification, sections 2.4, 7.4 and 9.1): the committed
LEF equals the one regenerated from the layout; every LEF pin lies on a
drawn Metal1 pin shape of its name; signal pins reach the Metal2 tracks;
a moved pin, a truncated LEF and a missing file fail. The committed LEF of
every built cell (kit.cells()) equals its regenerated one; the gate's own
cases run on the cell the fault scripts are written for (test_drc.CELL).

The committed LEFs are read from git (the commit under test; `make` rewrites
the work tree's copies). The regenerated ones are those `make` built
(build/lef/, yokededge.lef) while they were built from the sources in the
work tree; otherwise this file writes them afresh from the layout."""
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from yokededge import kit, lef, template
from test_drc import CELL, CELLS, build_clean, fault_file, run_edit_script

COMMITTED = f"cells/{CELL}/{CELL}.lef"
COMMITTED_SITE = lef.SITE_LEF.relative_to(kit.ROOT).as_posix()


@pytest.fixture(scope="module")
def gds():
    return build_clean("test_lef")


@pytest.fixture(scope="module")
def regenerated(gds):
    built = kit.read_built(lef.built_lef(CELL))
    if built is not None:
        return built
    out = kit.build_dir("signoff", "test_lef", "lef")
    return lef.write_lef(gds, CELL, out / f"{CELL}.lef")


def committed():
    """The LEF of the commit under test (git; raises when it is not committed)."""
    return kit.committed_file(COMMITTED)


def regenerated_of(cell: str) -> Path:
    """The cell's LEF as `make` built it from these sources, or written afresh."""
    built = kit.read_built(lef.built_lef(cell))
    if built is not None:
        return built
    out = kit.build_dir("signoff", "test_lef", cell, "lef")
    return lef.write_lef(build_clean("test_lef", cell), cell, out / f"{cell}.lef")


@pytest.mark.parametrize("cell", CELLS)
def test_committed_lef_equals_regenerated(cell, request):
    fresh = request.getfixturevalue("regenerated") if cell == CELL else regenerated_of(cell)
    diff = lef.compare_lef(kit.committed_file(f"cells/{cell}/{cell}.lef"), fresh)
    assert diff == [], "\n".join(diff[:40])


def test_committed_site_lef_equals_regenerated(scratch):
    fresh = kit.read_built(lef.built_lef(lef.SITE_LEF.stem))
    if fresh is None:
        fresh = scratch / lef.SITE_LEF.name
        fresh.write_text(lef.site_text())
    assert lef.compare_lef(kit.committed_file(COMMITTED_SITE), fresh) == []
    site = lef.read_lef(fresh)["sites"]
    assert site == {template.SITE: (480, 7560)}


def test_committed_lef_read_from_git_not_the_work_tree():
    """The committed side is HEAD's text even when the work tree's copy (which
    `make` rewrites) differs; a path not in HEAD raises."""
    assert committed().read_text() == kit.committed_text(COMMITTED)
    with pytest.raises(kit.KitError):
        kit.committed_text(f"cells/{CELL}/nokit.lef")


def test_macro_header_and_pins(regenerated):
    m = lef.read_lef(regenerated)["macros"][CELL]
    w, h = m["size"]
    assert h == 7560 and w % 480 == 0 and w > 0
    assert m["site"] == template.SITE and m["class"] == "CORE"
    text = regenerated.read_text()
    for line in ("ORIGIN 0 0 ;", f"FOREIGN {CELL} 0 0 ;", "SYMMETRY X Y ;"):
        assert line in text
    pins = m["pins"]
    assert sorted(pins) == ["CLK", "D", "Q", "VDD", "VSS"]
    assert (pins["CLK"]["direction"], pins["D"]["direction"], pins["Q"]["direction"]) == \
        ("INPUT", "INPUT", "OUTPUT")
    assert (pins["VDD"]["use"], pins["VSS"]["use"]) == ("POWER", "GROUND")
    # the rails: VSS at y = 0 and 7.56, VDD at 3.78, each 0.44 wide, full width
    rails = {p: sorted(r[2:5:2] for r in pins[p]["rects"] if r[1] == 0 and r[3] == w)
             for p in ("VDD", "VSS")}
    assert rails == {"VDD": [(3560, 4000)], "VSS": [(-220, 220), (7340, 7780)]}, rails
    assert m["obs"], "no OBS: every Metal1 shape outside the pins must be an obstruction"


def test_lef_pins_lie_on_drawn_shapes(gds):
    assert lef.pins_off_shapes(committed(), gds, CELL) == []


def test_moved_pin_fails(gds, scratch):
    copy = scratch / f"{CELL}.lef"
    shutil.copy(committed(), copy)
    run_edit_script(fault_file("lef_pin_moved.py"), copy)
    bad = lef.pins_off_shapes(copy, gds, CELL)
    assert bad and all(b.startswith("D:") for b in bad), bad
    assert lef.compare_lef(committed(), copy) != []


@pytest.mark.parametrize("grow,ok", [(0, True), (5, False)])
@pytest.mark.parametrize("edge", ["right", "left", "top", "bottom"])
def test_pin_edge_limit(gds, scratch, grow, ok, edge):
    """A pin rectangle exactly on its shape passes; one edge moved out by 5 nm
    (one grid step) fails, on each of the four edges: the Metal1 rectangle of
    pin Q that reaches furthest that way, whose edge there is an edge of the
    drawn metal."""
    copy = scratch / f"{CELL}.lef"
    lines = committed().read_text().split("\n")
    # RECT x1 y1 x2 y2: the coordinate moved and its direction, by edge
    k, sign = {"right": (3, 1), "left": (1, -1), "top": (4, 1), "bottom": (2, -1)}[edge]
    inside, layer, best = False, None, None
    for i, ln in enumerate(lines):
        f = ln.split()
        if f[:2] == ["PIN", "Q"]:
            inside = True
        elif f[:2] == ["END", "Q"]:
            inside = False
        elif inside and f[:1] == ["LAYER"]:
            layer = f[1]
        elif inside and layer == "Metal1" and f[:1] == ["RECT"]:
            if best is None or sign * float(f[k]) > sign * float(lines[best].split()[k]):
                best = i
    f = lines[best].split()
    f[k] = f"{float(f[k]) + sign * grow / 1000:.3f}"
    lines[best] = f"        RECT {f[1]} {f[2]} {f[3]} {f[4]} ;"
    copy.write_text("\n".join(lines))
    assert (lef.pins_off_shapes(copy, gds, CELL) == []) == ok


def test_truncated_lef_fails(scratch):
    text = committed().read_text()
    for cut in (len(text) // 2, text.rindex("END LIBRARY")):
        bad = scratch / "cut.lef"
        bad.write_text(text[:cut])
        with pytest.raises(lef.LefError):
            lef.read_lef(bad)
        with pytest.raises(lef.LefError):
            lef.compare_lef(committed(), bad)


def test_missing_lef_fails(scratch):
    with pytest.raises(lef.LefError):
        lef.compare_lef(committed(), scratch / "none.lef")


def test_missing_gds_fails(scratch):
    with pytest.raises(lef.LefError):
        lef.write_lef(scratch / "none.gds", CELL, scratch / "x.lef")


def test_signal_pins_reach_metal2_tracks(regenerated):
    """The template's rule (yokededge/template.py): each signal pin covers at
    least one x = 0.48 i, a Metal2 track of the kit's technology LEF."""
    assert lef.track_pitches() == (template.M2_PITCH, template.M1_PITCH)
    m = lef.read_lef(regenerated)["macros"][CELL]
    for p in ("CLK", "D", "Q"):
        xs = [x for _, *r in m["pins"][p]["rects"] for x in lef.m2_tracks(r)]
        assert xs, f"pin {p} covers no Metal2 track"


@pytest.mark.parametrize("x1,x2,xs", [
    (480, 720, [480]),     # left edge on the track
    (240, 480, [480]),     # right edge on the track
    (485, 955, []),        # 5 nm right of one track, 5 nm left of the next
    (0, 200, [0]),
])
def test_m2_track_limits(x1, x2, xs):
    assert lef.m2_tracks((x1, 0, x2, 100), 480) == xs


@pytest.mark.parametrize("rect,n", [
    ((480, 420, 480, 420), 1),          # a point exactly on a crossing
    ((485, 420, 955, 840), 0),          # 5 nm right of x = 0.48: misses both x tracks
    ((475, 425, 955, 835), 0),          # 5 nm inside both y tracks
    ((475, 415, 960, 845), 4),
])
def test_track_points_limits(rect, n):
    assert len(lef.track_points(rect, (480, 420))) == n


def test_kit_pins_cover_track_crossings():
    """The track check agrees with the kit: every signal pin of sg13g2_inv_1 and
    sg13g2_dfrbpq_1 in the kit's LEF covers a point (0.48 i, 0.42 j)."""
    kit_lef = lef.read_lef(kit.kit_file(kit.STD_LEF))
    for name in ("sg13g2_inv_1", "sg13g2_dfrbpq_1"):
        for p, pin in kit_lef["macros"][name]["pins"].items():
            if pin["use"] in ("POWER", "GROUND"):
                continue
            assert any(lef.track_points(r) for _, *r in pin["rects"]), (name, p)


def test_openroad_reads_the_lefs(regenerated, scratch):
    """OpenROAD reads the kit's tech LEF, the site LEF and the cell LEF, and
    the macro sits on the project's site."""
    site = scratch / "site.lef"
    site.write_text(lef.site_text())
    tcl = scratch / "read.tcl"
    tcl.write_text(
        f"read_lef {kit.kit_file(kit.TECH_LEF)}\nread_lef {site}\nread_lef {regenerated}\n"
        f"set m [[ord::get_db] findMaster {CELL}]\n"
        "puts \"MASTER [$m getName] [[$m getSite] getName] [$m getWidth] [$m getHeight]\"\n")
    proc = subprocess.run([kit.tool("openroad"), "-no_init", "-no_splash", "-exit", str(tcl)],
                          capture_output=True, text=True, cwd=scratch)
    out = proc.stdout + proc.stderr
    assert proc.returncode == 0, out
    assert "[ERROR" not in out and "[WARNING" not in out, out
    line = [ln for ln in out.splitlines() if ln.startswith("MASTER ")]
    assert line and line[0].split()[1:4] == [CELL, template.SITE, line[0].split()[3]], out
    assert line[0].split()[4] == "7560", out


def test_cli_without_a_cell_is_an_error():
    """`python -m yokededge.lef` with no cell is a usage error, not a silent pass."""
    proc = subprocess.run([sys.executable, "-m", "yokededge.lef"], cwd=kit.ROOT,
                          capture_output=True, text=True)
    assert proc.returncode == 2


def test_antenna_gate_area_matches_the_schematic(regenerated):
    """ANTENNAGATEAREA of each input pin equals the W x L of the gates on its net
    in the hand-written CDL (read here through extract.read_netlist, which
    flattens the core subcircuit); the output and D carry diffusion only."""
    from yokededge import extract
    sch = extract.read_netlist(kit.CELLS / CELL / f"{CELL}.cdl", CELL)
    gate = {}
    for d in sch.devices:
        gate[d.g] = gate.get(d.g, 0.0) + d.w * d.l * 1e12
    text = regenerated.read_text()
    for pin in ("CLK", "D", "Q"):
        block = text[text.index(f"PIN {pin}\n"):text.index(f"END {pin}\n")]
        m = re.search(r"ANTENNAGATEAREA ([0-9.]+)", block)
        want = gate.get(pin, 0.0)
        if want:
            assert m and abs(float(m.group(1)) - want) < 1e-4, (pin, m and m.group(1), want)
        else:
            assert m is None, pin
    for pin in ("D", "Q"):
        block = text[text.index(f"PIN {pin}\n"):text.index(f"END {pin}\n")]
        m = re.search(r"ANTENNADIFFAREA ([0-9.]+)", block)
        assert m and float(m.group(1)) > 0.1, pin
