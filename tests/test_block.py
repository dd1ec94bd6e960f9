"""Gate: the routed block (the specification, sections 7.7 and 8).

One run of `yokededge.block.run_all` (layout rebuilt, ORFS, then every
check) into build/block_pytest/, with the cell's real views. Then each check
is shown to fail on planted copies (edit scripts in tests/cases/block_*.py):
a DETFF moved onto a VDD-VSS-VDD row pair, a Metal2 spacing below M2.b, D
and CLK swapped in the LVS netlist, a top port label removed, a plain
register mapped onto the DETFF, constraints removed or tightened just past
the routed block's figures, a Liberty fault, missing STA report sections."""
import importlib.util
import re
import shutil
from pathlib import Path

import pytest

from yokededge import block, kit, signoff

WORK = kit.BUILD / "block_pytest"
CASES = Path(__file__).parent / "cases"


def case(name):
    spec = importlib.util.spec_from_file_location(name, CASES / f"{name}.py")
    mod = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(mod)
    return mod


@pytest.fixture(scope="module")
def run():
    return block.run_all(WORK)


@pytest.fixture(scope="module")
def res(run):
    return block.results_dir(WORK / "flow")


@pytest.fixture(scope="module")
def lefs(run):
    return [kit.kit_file(kit.STD_LEF), Path(run["views"]["lef"])]


# ------------------------------------------------------------ the whole run

def test_block_passes_every_check(run):
    assert not run["standin"] and not run["reused_flow"]
    assert run["failures"] == [] and run["passed"]


def test_block_uses_detffs_and_kit_cells(run):
    masters = run["block"]["masters"]
    assert masters.get(block.CELL) == block.detff_count()
    assert run["rows"]["checked"] == block.detff_count()
    assert any(m.startswith("sg13g2_dfrbp") for m in masters)      # the mapped register
    assert sum(n for m, n in masters.items() if m.startswith("sg13g2_inv")) >= 4


def test_sta_ran_at_both_ci_corners(run):
    assert sorted(run["sta"]) == sorted(kit.CI_CORNERS)
    for c, r in run["sta"].items():
        assert r["problems"] == [], c
        assert r["setup_ws_ns"] >= 0 and r["hold_ws_ns"] >= 0


# ------------------------------------------------------- (6.2) DETFF mapping

@pytest.mark.parametrize("dont_use", [True, False], ids=["dont-use", "no-dont-use"])
def test_dont_use_keeps_register_off_mappable_detff(run, tmp_path, dont_use):
    """Synthesis only, with a planted Liberty copy that Yosys could map a
    plain register onto: the block's DONT_USE_CELLS keeps the register off
    the DETFF; with the DETFF taken out of DONT_USE_CELLS (planted config
    copy), the register lands on it and the mapping check fails."""
    v = {k: (Path(p) if p else None) for k, p in run["views"].items()}
    v["typ"] = tmp_path / "cell_typ.lib"
    case("block_liberty_ff_group").plant(run["views"]["typ"], v["typ"])
    config = block.CONFIG
    if not dont_use:
        config = tmp_path / "config.mk"
        case("block_no_dont_use").plant(block.CONFIG, config)
    syn = block.run_flow(v, tmp_path / "synth", config=config, target="synth")
    assert (block.check_mapping(syn / "1_2_yosys.v") == []) is dont_use


def test_synthesis_keeps_register_off_detff(run):
    assert block.check_mapping(block.results_dir(WORK / "flow") / "1_2_yosys.v") == []


def test_register_mapped_onto_detff_fails(res, tmp_path):
    bad = tmp_path / "6_final.v"
    case("block_extra_detff").plant(res / "6_final.v", bad)
    assert block.check_mapping(bad) != []


# ------------------------------------------------------------ (a) row pairs

@pytest.mark.parametrize("rows", [+1, -1], ids=["one-row-up", "one-row-down"])
def test_detff_on_vdd_vss_vdd_pair_flagged(res, lefs, tmp_path, rows):
    d = block.parse_def(res / "6_final.def")
    inst = next(c for c in d.components if c[1] == block.CELL)[0]
    bad = tmp_path / "6_final.def"
    case("block_wrong_row_pair").plant(res / "6_final.def", bad, inst, rows * round(3.78 * d.dbu))
    problems, n = block.check_rows(bad, lefs)
    assert n == block.detff_count()
    assert problems and all(p.startswith(f"{inst} ") for p in problems), problems
    assert any("VDD rail" in p and "lies on VSS" in p for p in problems), problems


def test_detff_two_rows_up_is_a_right_pair(res, lefs, tmp_path):
    """Control: two kit rows (one double row) up is again a VSS-VDD-VSS pair."""
    d = block.parse_def(res / "6_final.def")
    inst = next(c for c in d.components if c[1] == block.CELL)[0]
    moved = tmp_path / "6_final.def"
    case("block_wrong_row_pair").plant(res / "6_final.def", moved, inst, round(7.56 * d.dbu))
    assert block.check_rows(moved, lefs)[0] == []


def test_detff_rotated_flagged(res, lefs, tmp_path):
    text = (res / "6_final.def").read_text()
    new, n = re.subn(rf"(- \S+ {block.CELL} \+ PLACED \( -?\d+ -?\d+ \) )(N|FS|S|FN)( ;)", r"\1E\3", text, count=1)
    assert n == 1
    (tmp_path / "r.def").write_text(new)
    problems, _ = block.check_rows(tmp_path / "r.def", lefs)
    assert any("orientation E" in p for p in problems)


def test_rows_without_rails_or_cells_fail(res, lefs, tmp_path):
    text = (res / "6_final.def").read_text()
    (tmp_path / "norail.def").write_text(text.replace("SHAPE FOLLOWPIN", "SHAPE STRIPE"))
    with pytest.raises(block.BlockError):
        block.check_rows(tmp_path / "norail.def", lefs)
    (tmp_path / "nodet.def").write_text(text.replace(f" {block.CELL} ", " sg13g2_fill_8 "))
    with pytest.raises(block.BlockError):
        block.check_rows(tmp_path / "nodet.def", lefs)
    with pytest.raises(block.BlockError):
        block.check_rows(res / "6_final.def", lefs[:1])          # no LEF for the cell
    with pytest.raises(block.BlockError):
        block.check_rows(tmp_path / "missing.def", lefs)


# ------------------------------------------------------------------ (b) DRC

def test_drc_marker_in_block_fails(res, tmp_path):
    bad = tmp_path / "6_final.gds"
    case("block_m2_spacing").plant(res / "6_final.gds", bad, block.TOP)
    markers = dict(block.run_drc(bad, tmp_path / "drc"))
    assert markers.get("M2.b", 0) >= 1, markers


def test_drc_without_layout_fails(tmp_path):
    with pytest.raises(signoff.SignoffError):
        block.run_drc(tmp_path / "none.gds", tmp_path / "drc")


# ------------------------------------------------------------------ (c) LVS

def test_lvs_d_clk_swapped_fails(run, res, tmp_path):
    cdl = WORK / "lvs" / f"{block.TOP}.cdl"
    d = block.parse_def(res / "6_final.def")
    inst = next(c for c in d.components if c[1] == block.CELL)[0]
    bad = tmp_path / "block.cdl"
    case("block_swap_d_clk").plant(cdl, bad, inst, signoff.subckt_ports(run["views"]["cdl"], block.CELL))
    assert not block.run_lvs(res / "6_final.gds", bad, tmp_path / "lvs").passed


def test_lvs_port_label_removed_fails(res, tmp_path):
    bad = tmp_path / "6_final.gds"
    case("block_drop_port_label").plant(res / "6_final.gds", bad, block.TOP, "din")
    assert not block.run_lvs(bad, WORK / "lvs" / f"{block.TOP}.cdl", tmp_path / "lvs").passed


def test_lvs_without_netlist_fails(res, tmp_path):
    with pytest.raises(signoff.SignoffError):
        block.run_lvs(res / "6_final.gds", tmp_path / "none.cdl", tmp_path / "lvs")


# ------------------------------------------------------------------ (d) STA

def sta_log(corner="typ"):
    return (WORK / "sta" / corner / "sta.log").read_text()


def verdict(text, corner="typ"):
    return block.sta_verdict(corner, text, WORK / "sta" / corner / "sta_constraints.sdc",
                             block.spec_constraints())


def test_sta_log_reads_back_clean(run):
    for c in kit.CI_CORNERS:
        assert verdict(sta_log(c), c).problems == []


@pytest.mark.parametrize("section", block.STA_SECTIONS)
def test_sta_report_section_missing_fails(run, section):
    text = sta_log().replace(f"YO-SECTION {section}\n", "", 1)
    with pytest.raises(block.BlockError):
        verdict(text)


@pytest.mark.parametrize("section", ["limits", "setup", "hold", "annotation", "check_setup"])
def test_sta_report_section_emptied_fails(run, section):
    text = sta_log()
    start = text.index(f"YO-SECTION {section}\n") + len(f"YO-SECTION {section}\n")
    end = text.index("YO-SECTION ", start)
    with pytest.raises(block.BlockError):
        verdict(text[:start] + text[end:])


def test_sta_warning_fails(run):
    text = sta_log().replace("YO-SECTION spef\n", "YO-SECTION spef\nWarning: planted.\n", 1)
    assert any("warning" in p for p in verdict(text).problems)


@pytest.mark.parametrize("kind", ["max", "min"])
@pytest.mark.parametrize("slack,ok", [("-0.0001", False), ("0.0000", True)], ids=["just-negative", "zero"])
def test_sta_slack_limit(run, kind, slack, ok):
    text = sta_log()
    head = "YO-SECTION setup" if kind == "max" else "YO-SECTION hold"
    i = text.index(head)
    new = text[:i] + re.sub(rf"^worst slack {kind} \S+$", f"worst slack {kind} {slack}",
                            text[i:], count=1, flags=re.M)
    problems = [p for p in verdict(new).problems if p.startswith(("setup", "hold"))]
    assert (problems == []) is ok, problems


@pytest.mark.parametrize("kind", block.LIMIT_KINDS)
def test_sta_limit_violated_in_report_fails(run, kind):
    text = sta_log()
    i = text.index(f"\n{kind}\n")
    new = text[:i] + re.sub(r"\S+ \(MET\)$", "-0.0001 (VIOLATED)", text[i:], count=1, flags=re.M)
    assert any(p.startswith(kind) for p in verdict(new).problems)


def limited_sdc(tmp_path, cmd, value):
    text = block.SDC.read_text()
    new, n = re.subn(rf"^{cmd} \S+", f"{cmd} {value}", text, count=1, flags=re.M)
    assert n == 1
    out = tmp_path / "constraint.sdc"
    out.write_text(new)
    return out


# (report kind, SDC command, step past the routed block's worst figure)
LIMITS = [("max fanout", "set_max_fanout", 1), ("max capacitance", "set_max_capacitance", 0.0002),
          ("max slew", "set_max_transition", 0.0002)]


@pytest.mark.parametrize("kind,cmd,step", LIMITS, ids=[l[0] for l in LIMITS])
@pytest.mark.parametrize("side", [-1, +1], ids=["below-worst", "above-worst"])
def test_sta_limit_just_past_routed_figure(run, res, tmp_path, kind, cmd, step, side):
    """The real STA with a limit just below the figure of the pin that the
    routed block's report names flags a violation; just above it, that pin
    passes (another pin may have a larger figure under a looser Liberty limit)."""
    pin, worst = run["sta"]["typ"]["limits"][kind][0], run["sta"]["typ"]["limits"][kind][2]
    value = worst + side * step
    value = int(value) if kind == "max fanout" else round(value, 4)
    sdc = limited_sdc(tmp_path, cmd, value)
    text = block.run_sta("typ", run["views"]["typ"], res, tmp_path / "sta", sdc=sdc)
    r = block.sta_verdict("typ", text, tmp_path / "sta" / "sta_constraints.sdc",
                          block.spec_constraints())
    if side < 0:
        assert any(p.startswith(f"{kind} violated") for p in r.problems), r.problems
    else:
        assert not any(p.startswith(f"{kind} violated at {pin}:") for p in r.problems), r.problems


@pytest.mark.parametrize("dropped,problem", [("set_timing_derate", "derate"),
                                              ("set_output_delay", "check_setup")])
def test_sta_without_an_sdc_line_fails(run, res, tmp_path, dropped, problem):
    """No derates, or no output delay (an unconstrained output): STA fails."""
    sdc = tmp_path / "constraint.sdc"
    sdc.write_text("".join(ln for ln in block.SDC.read_text().splitlines(True)
                           if not ln.startswith(dropped)))
    text = block.run_sta("typ", run["views"]["typ"], res, tmp_path / "sta", sdc=sdc)
    r = block.sta_verdict("typ", text, tmp_path / "sta" / "sta_constraints.sdc", block.spec_constraints())
    if problem == "derate":
        assert any("derate" in p for p in r.problems), r.problems
    else:
        assert any(p.startswith(problem) for p in r.problems), r.problems


@pytest.mark.parametrize("corner", kit.CI_CORNERS)
def test_sta_liberty_fault_fails(run, res, tmp_path, corner):
    bad = tmp_path / "cell.lib"
    case("block_liberty_bad_timing_type").plant(run["views"][corner], bad)
    text = block.run_sta(corner, bad, res, tmp_path / "sta")
    r = block.sta_verdict(corner, text, tmp_path / "sta" / "sta_constraints.sdc", block.spec_constraints())
    assert any("warning" in p for p in r.problems), r.problems


def test_sta_without_parasitics_fails(run, res, tmp_path):
    fake = tmp_path / "res"
    fake.mkdir()
    for f in ("6_final.v",):
        shutil.copy(res / f, fake / f)
    (fake / "6_final.spef").write_text("")
    try:
        text = block.run_sta("typ", run["views"]["typ"], fake, tmp_path / "sta")
        r = block.sta_verdict("typ", text, tmp_path / "sta" / "sta_constraints.sdc",
                              block.spec_constraints())
    except block.BlockError:
        return
    assert r.problems
