"""Setup and hold with a real driver (the specification, section 6.1):
yokededge/drivergate.py drives D and CLK of the extracted cell through the
kit's sg13g2_buf_1 and compares setup and hold at the pins with the committed
Liberty at the pin slews: no more than 5% or 5 ps above it.

The Liberty does not meet this yet for every arc (UNMET.md, "setup and hold
with the kit's sg13g2_buf_1 driving D and CLK"): the bench runs on every CI
run, and the test that holds its verdict fails CI when the verdict and that
row disagree, arc by arc: the row begins "arcs over the limit: " and names
each arc over it as "<cell> <corner> <setup|hold> CLK <rise|fall> D <rise|fall>",
separated by "; " (an arc over the limit that the row does not name, a named
arc within it, or the row while every arc is within, each fails). The
comparison itself has cases just past its limit on each side.

The bench runs on every built DETFF (kit.cells("DETFF")); the gate's own
cases (the limit, a garbled Liberty) run on yo_detff_yu12_1 (CELL)."""
import re

import numpy as np

import pytest

from yokededge import charlib, drivergate, kit, layout

CELL = "yo_detff_yu12_1"
CELLS = kit.cells("DETFF")
ROW = "setup and hold with the kit's sg13g2_buf_1 driving D and CLK"


def unmet_row() -> list[str] | None:
    for ln in (kit.ROOT / "UNMET.md").read_text().splitlines():
        f = [x.strip() for x in ln.strip().strip("|").split("|")]
        if f and f[0] == ROW:
            return f
    return None


@pytest.fixture(scope="module")
def figures():
    """{cell: {corner: figures}} of every built DETFF."""
    out = {}
    for cell in CELLS:
        gds = charlib.gds_path(cell)
        if not gds.is_file() or kit.older_than_sources(gds):
            print(f"layout {cell}: wrote {layout.build(cell)}")
        net, ports = charlib.netlist(cell, "extracted")
        out[cell] = {c: drivergate.run_cell(cell, c, net, ports, kit.build_dir("test_drivergate", cell, c))
                     for c in kit.CI_CORNERS}
    return out


def test_there_are_detffs():
    assert CELLS and CELL in CELLS, CELLS


@pytest.mark.parametrize("cell", CELLS)
@pytest.mark.parametrize("corner", kit.CI_CORNERS)
def test_every_arc_has_a_figure_at_pin_slews_inside_the_table(figures, cell, corner):
    figs = figures[cell][corner]
    assert [(f["kind"], f["clk_rise"], f["d_rise"]) for f in figs] == drivergate.ARCS
    lib = kit.committed_text(f"cells/{cell}/{cell}_{corner}.lib")
    for f in figs:
        assert 0.02 <= f["d_slew"] <= 0.6 and 0.02 <= f["clk_slew"] <= 0.6, f
        drivergate.liberty_value(lib, cell, f)          # inside the table's range, or an error


def arc_name(cell: str, corner: str, f: dict) -> str:
    return (f"{cell} {corner} {f['kind']} CLK {'rise' if f['clk_rise'] else 'fall'} "
            f"D {'rise' if f['d_rise'] else 'fall'}")


def listed_arcs(row: list[str]) -> set[str]:
    """The arcs the row names at its head ("arcs over the limit: a; b; c.")."""
    m = re.match(r"arcs over the limit: ([^.]*)\.", row[3])
    if not m:
        raise AssertionError(f"the row does not begin 'arcs over the limit: ...': {row[3][:80]}")
    names = [x.strip() for x in m.group(1).split(";")]
    for n in names:
        if not re.fullmatch(r"yo_\w+ (typ|slow|fast|sf|fs|slowcold) (setup|hold) CLK (rise|fall) D (rise|fall)", n):
            raise AssertionError(f"not an arc name: {n!r}")
    return set(names)


def over_the_limit(figures: dict, libs: dict) -> dict[str, str]:
    """{arc name: the verdict's line} of every arc over the limit; figures and
    libs {cell: {corner: ...}}."""
    out = {}
    for cell, by_corner in figures.items():
        for corner, figs in by_corner.items():
            for f in figs:
                bad = drivergate.verdict([f], libs[cell][corner], cell)
                if bad:
                    out[arc_name(cell, corner, f)] = bad[0]
    return out


def agree(over: dict, row: list[str] | None) -> list[str]:
    """What disagrees between the arcs over the limit and the row ([] when they agree)."""
    if not over:
        return [] if row is None else ["every arc is within the limit: remove the row from UNMET.md"]
    if row is None or row[2] != "not met":
        return ["arcs over the section 6.1 limit but no 'not met' row on UNMET.md: " + ", ".join(over)]
    named = listed_arcs(row)
    return ([f"over the limit but not named on the row: {a} ({over[a]})" for a in sorted(set(over) - named)]
            + [f"named on the row but within the limit: {a}" for a in sorted(named - set(over))])


def test_verdict_agrees_with_the_list_of_what_is_unmet(figures):
    libs = {cell: {c: kit.committed_text(f"cells/{cell}/{cell}_{c}.lib") for c in by_corner}
            for cell, by_corner in figures.items()}
    over = over_the_limit(figures, libs)
    print("\n".join(f"{a}: {v}" for a, v in over.items()) or "every figure within 5% or 5 ps of the Liberty")
    problems = agree(over, unmet_row())
    assert problems == [], "\n".join(problems)


def test_row_and_verdict_disagreeing_one_arc_at_a_time_fails():
    """agree() on made-up verdicts: one arc over the limit missing from the row,
    one named arc within it, no row, a row with nothing over: each is reported."""
    a, b, c = (f"{CELL} typ hold CLK fall D rise", f"{CELL} slow setup CLK rise D fall",
               f"{CELL} slow hold CLK rise D fall")
    row = ["x", "6.1", "not met", f"arcs over the limit: {a}; {b}. rest"]
    both = {a: "v", b: "v"}
    assert agree(both, row) == []
    assert agree({a: "v"}, row) == [f"named on the row but within the limit: {b}"]
    extra = dict(both, **{c: "v"})
    assert agree(extra, row) == [f"over the limit but not named on the row: {c} (v)"]
    assert agree(both, None)[0].startswith("arcs over the section 6.1 limit")
    assert agree({}, row)[0].startswith("every arc is within the limit")
    assert agree({}, None) == []
    with pytest.raises(AssertionError, match="does not begin"):
        agree(both, ["x", "6.1", "not met", "setup is over the limit"])
    with pytest.raises(AssertionError, match="not an arc name"):
        agree(both, ["x", "6.1", "not met", f"arcs over the limit: {CELL} typ hold CLK down D rise."])


@pytest.mark.parametrize("measured,table,ok", [
    (0.105, 0.100, True), (0.10510, 0.100, False),      # 5% of 100 ps (5 ps) above
    (0.0550, 0.050, True), (0.05510, 0.050, False),     # 5 ps floor (5% would be 2.5 ps)
    (-0.095, -0.100, True), (-0.0949, -0.100, False),   # a negative hold: 5 ps above
    (0.060, 0.100, True), (-0.300, -0.100, True),       # below the table: one-sided limit
], ids=["5pct-in", "5pct-past", "5ps-in", "5ps-past", "neg-in", "neg-past", "below", "below-neg"])
def test_limit_each_side(measured, table, ok):
    assert drivergate.within(measured, table) == ok


def _fig(kind, cr, dr, value):
    return {"kind": kind, "clk_rise": cr, "d_rise": dr, "value": value, "d_slew": 0.15,
            "clk_slew": 0.15}


def test_one_figure_past_the_limit_among_passing_ones_fails():
    lib = kit.committed_text(f"cells/{CELL}/{CELL}_typ.lib")
    figs = [_fig(k, cr, dr, drivergate.liberty_value(lib, CELL, _fig(k, cr, dr, 0)))
            for k, cr, dr in drivergate.ARCS]
    assert drivergate.verdict(figs, lib, CELL) == []
    figs[3] = dict(figs[3], value=figs[3]["value"] + max(0.05 * abs(figs[3]["value"]), 0.005) + 0.0002)
    bad = drivergate.verdict(figs, lib, CELL)
    assert len(bad) == 1 and bad[0].startswith("setup CLK fall D fall"), bad


def test_slew_outside_the_table_is_an_error():
    lib = kit.committed_text(f"cells/{CELL}/{CELL}_typ.lib")
    with pytest.raises(Exception, match="outside the index range"):
        drivergate.liberty_value(lib, CELL, dict(_fig("setup", True, True, 0.1), d_slew=0.01))


def test_garbled_liberty_is_an_error():
    lib = kit.committed_text(f"cells/{CELL}/{CELL}_typ.lib")
    with pytest.raises(Exception, match="ends inside a group"):
        drivergate.liberty_value(lib[: len(lib) // 2], CELL, _fig("setup", True, True, 0.1))


def _run(t_ns, v):
    r = drivergate.Run.__new__(drivergate.Run)
    r.t = np.asarray(t_ns, dtype=float)
    r.clk = r.d = r.q = np.asarray(v, dtype=float)
    r.vdd = 1.2
    return r


@pytest.mark.parametrize("order", ["glitch_first", "glitch_last"])
def test_edge_takes_the_first_or_the_last_move_as_asked(order):
    """Run.edge on a made-up pin wave that crosses 50% rising twice (a move that
    turns back, then the real one), in both orders of the two moves' slews:
    last=False gives the first crossing, last=True the last one, each with
    its own 20-80% time."""
    t = np.arange(0.0, 3.0, 0.0005)
    fast = np.interp(t, [0.95, 1.05, 1.3, 1.4], [0.0, 1.2, 1.2, 0.0])     # first move, 20-80%: 60 ps
    slow = np.interp(t, [1.9, 2.1], [0.0, 1.2])                              # second move, 20-80%: 120 ps
    if order == "glitch_last":
        fast = np.interp(t, [0.9, 1.1, 1.3, 1.4], [0.0, 1.2, 1.2, 0.0])     # first move 120 ps
        slow = np.interp(t, [1.95, 2.05], [0.0, 1.2])                        # second move 60 ps
    r = _run(t, np.maximum(fast, slow))
    t_first, s_first = r.edge(r.d, 0.5, 2.9, True)
    t_last, s_last = r.edge(r.d, 0.5, 2.9, True, last=True)
    assert t_first == pytest.approx(1.0, abs=0.002) and t_last == pytest.approx(2.0, abs=0.002)
    want = (0.06, 0.12) if order == "glitch_first" else (0.12, 0.06)
    assert s_first == pytest.approx(want[0], abs=0.002) and s_last == pytest.approx(want[1], abs=0.002)
