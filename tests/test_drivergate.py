"""Setup and hold with a real driver (the specification, section 6.1):
yokededge/drivergate.py drives D and CLK of the extracted cell through the
kit's sg13g2_buf_1 and compares setup and hold at the pins with the committed
Liberty at the pin slews: no more than 5% or 5 ps above it.

The Liberty does not meet this yet (UNMET.md, "setup and hold with the kit's
sg13g2_buf_1 driving D and CLK"): the bench runs on every CI run, and the
test that holds its verdict fails CI when the verdict and that row disagree
(a figure over the limit without the row, or the row while every figure is
within). The comparison itself has cases just past its limit on each side."""
import pytest

from yokededge import charlib, drivergate, kit, layout

CELL = "yo_detff_yu12_1"
ROW = "setup and hold with the kit's sg13g2_buf_1 driving D and CLK"


def unmet_row() -> list[str] | None:
    for ln in (kit.ROOT / "UNMET.md").read_text().splitlines():
        f = [x.strip() for x in ln.strip().strip("|").split("|")]
        if f and f[0] == ROW:
            return f
    return None


@pytest.fixture(scope="module")
def figures():
    gds = charlib.gds_path(CELL)
    if not gds.is_file() or kit.older_than_sources(gds):
        print(f"layout {CELL}: wrote {layout.build(CELL)}")
    net, ports = charlib.netlist(CELL, "extracted")
    return {c: drivergate.run_cell(CELL, c, net, ports, kit.build_dir("test_drivergate", c))
            for c in kit.CI_CORNERS}


@pytest.mark.parametrize("corner", kit.CI_CORNERS)
def test_every_arc_has_a_figure_at_pin_slews_inside_the_table(figures, corner):
    figs = figures[corner]
    assert [(f["kind"], f["clk_rise"], f["d_rise"]) for f in figs] == drivergate.ARCS
    lib = kit.committed_text(f"cells/{CELL}/{CELL}_{corner}.lib")
    for f in figs:
        assert 0.02 <= f["d_slew"] <= 0.6 and 0.02 <= f["clk_slew"] <= 0.6, f
        drivergate.liberty_value(lib, CELL, f)          # inside the table's range, or an error


def test_verdict_agrees_with_the_list_of_what_is_unmet(figures):
    bad = []
    for corner, figs in figures.items():
        lib = kit.committed_text(f"cells/{CELL}/{CELL}_{corner}.lib")
        bad += [f"{corner}: {b}" for b in drivergate.verdict(figs, lib, CELL)]
    print("\n".join(bad) or "every figure within 5% or 5 ps of the Liberty")
    row = unmet_row()
    if bad:
        assert row is not None and row[2] == "not met", \
            "figures over the section 6.1 limit but no 'not met' row on UNMET.md:\n" + "\n".join(bad)
    else:
        assert row is None, "every figure is within the limit: remove the row from UNMET.md"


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
    with pytest.raises(Exception):
        drivergate.liberty_value(lib[: len(lib) // 2], CELL, _fig("setup", True, True, 0.1))
