"""Gate: the routed block (the specification, sections 7.7 and 8).

The block that `python -m yokededge.block` (make) built into build/block/,
when its record is current (`block.current_run`: written for the sources now
in the work tree, its result files unchanged); otherwise one run of
`yokededge.block.run_all` (layout rebuilt, ORFS, DRC, LVS) into
build/block_pytest/, with the cell's real views. Either way every verdict
is decided here (`block.check_all`: rows, power grid, DRC and LVS read from
their result files, STA), with the power grid and STA runs into
build/block_pytest/. A missing, stale or garbled record is refused (tested
on fake records, without a flow). Then each check is shown to fail on planted copies (edit scripts in tests/cases/block_*.py):
a DETFF moved onto a VDD-VSS-VDD row pair, a block-own power grid script,
the DETFFs moved out from under the power grid's TopMetal1 stripes (all, or
all but one; all but two is the passing control), a DETFF moved off its
rails (check_power_grid), a Metal2 spacing below M2.b, D and CLK swapped in
the LVS netlist, a top port label removed, a plain register mapped onto the
DETFF, constraints removed or tightened just past the routed block's
figures, a Liberty fault, missing STA report sections."""
import copy
import importlib.util
import json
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
    return block.gate_run(WORK)


@pytest.fixture(scope="module")
def res(run):
    return Path(run["paths"]["results"])


@pytest.fixture(scope="module")
def lvs_cdl(run):
    return Path(run["paths"]["lvs_cdl"])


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


def test_synthesis_keeps_register_off_detff(res):
    assert block.check_mapping(res / "1_2_yosys.v") == []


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


# ------------------------------------------- power grid: the platform's, stripes

def test_block_uses_platform_power_grid():
    assert block.config_pdn() == []


@pytest.mark.parametrize("with_file", [False, True], ids=["config-line", "config-line-and-file"])
def test_block_own_power_grid_script_flagged(tmp_path, with_file):
    bad = tmp_path / "config.mk"
    case("block_own_pdn").plant(block.CONFIG, bad, with_file)
    problems = block.config_pdn(bad)
    assert any("PDN_TCL" in p for p in problems), problems
    assert any("pdn.tcl exists" in p for p in problems) is with_file, problems


def test_config_pdn_without_config_fails(tmp_path):
    with pytest.raises(block.BlockError):
        block.config_pdn(tmp_path / "config.mk")


@pytest.fixture(scope="module")
def grid(run):
    return json.loads((WORK / "power_grid" / "grid.json").read_text())


def test_routed_block_has_detffs_under_stripes(run):
    s = run["stripes"]
    assert s["stripes_x_um"]["VDD"] and s["stripes_x_um"]["VSS"]
    assert s["stacks"]["VDD"] > 0 and s["stacks"]["VSS"] > 0
    assert s["double_height"] == block.detff_count()
    assert s["under_stripes"] >= block.MIN_UNDER_STRIPES == 2
    assert run["check_power_grid"] == []


def stripe_ranges(grid):
    stripes, _ = block.grid_stacks(grid)
    return [(b[0], b[2]) for boxes in stripes.values() for b in boxes]


@pytest.mark.parametrize("keep", [0, 1, 2], ids=["none-kept", "one-kept", "two-kept"])
def test_detffs_off_stripes(res, grid, tmp_path, keep):
    """The routed database with every DETFF moved along its row clear of the
    TopMetal1 stripes, but `keep` of those that had a stack on a rail: none
    or one fails, two (the limit) passes with exactly two."""
    landed = [x["inst"] for x in block.check_stripes(grid)[1]["landed"]]
    assert len(landed) >= 2
    bad = tmp_path / "6_final.odb"
    case("block_detff_off_stripes").plant(res / "6_final.odb", bad, landed[:keep], stripe_ranges(grid),
                                          kit.tool("openroad"))
    problems, s = block.check_stripes(block.dump_power_grid(bad, tmp_path / "grid.json"))
    assert s["under_stripes"] == keep
    assert (problems == []) is (keep >= 2), problems


def test_detff_off_rails_fails_check_power_grid(res, grid, tmp_path):
    inst = next(i["name"] for i in grid["insts"] if i["master"] == block.CELL)
    bad = tmp_path / "6_final.odb"
    case("block_detff_off_rails").plant(res / "6_final.odb", bad, inst, round(3.78 * grid["dbu"]),
                                        kit.tool("openroad"))
    problems = block.power_grid_verdict(block.run_power_grid_check(bad, tmp_path))
    assert any(p.startswith("check_power_grid -net VDD") for p in problems), problems
    assert any(p.startswith("check_power_grid -net VSS") for p in problems), problems
    assert any(f"{inst}/" in p for p in problems), problems


def pg_log():
    return (WORK / "power_grid" / "check_power_grid.log").read_text()


def test_check_power_grid_log_reads_back_clean(run):
    assert block.power_grid_verdict(pg_log()) == []


@pytest.mark.parametrize("old,new", [
    ("YO-PG end VSS rc 0 result 1", "YO-PG end VSS rc 0 result 0"),
    ("YO-PG end VDD rc 0 result 1", "YO-PG end VDD rc 1 result PSM-0069"),
    ("[INFO PSM-0040] All shapes on net VSS are connected.\n", ""),
    ("YO-PG begin VDD\n", "YO-PG begin VDD\n[WARNING PSM-0039] Unconnected instance planted.\n"),
    ("YO-PG begin VSS\n", "YO-PG begin VSS\nan unparsed line\n"),
], ids=["result-0", "rc-1", "no-connected-line", "warning", "extra-line"])
def test_check_power_grid_bad_log_fails(run, old, new):
    text = pg_log()
    assert old in text
    assert block.power_grid_verdict(text.replace(old, new, 1)) != []


@pytest.mark.parametrize("old,new", [
    ("YO-PG end VDD rc 0 result 1\n", ""),
    ("YO-PG begin VSS\n", ""),
    ("YO-PG begin VSS\n", "YO-PG begin VSS\nYO-PG begin VSS\n"),
], ids=["no-end", "no-begin", "doubled"])
def test_check_power_grid_garbled_log_fails(run, old, new):
    text = pg_log()
    assert old in text
    with pytest.raises(block.BlockError):
        block.power_grid_verdict(text.replace(old, new, 1))


@pytest.mark.parametrize("garbage", [False, True], ids=["missing", "not-a-database"])
def test_power_grid_checks_without_database_fail(tmp_path, garbage):
    odb = tmp_path / "6_final.odb"
    if garbage:
        odb.write_text("not a database\n")
    with pytest.raises(block.BlockError):
        block.run_power_grid_check(odb, tmp_path)
    with pytest.raises(block.BlockError):
        block.dump_power_grid(odb, tmp_path / "grid.json")


def test_stripe_check_reads_stacks_not_stripes_alone(grid):
    """A stack with one level missing (no Metal3-Metal4 vias) is no stack:
    the check finds none and fails rather than counting the stripes."""
    g = copy.deepcopy(grid)
    g["vias"] = [v for v in g["vias"] if v["bottom"] != "Metal3"]
    with pytest.raises(block.BlockError):
        block.check_stripes(g)


@pytest.mark.parametrize("net", block.GRID_NETS)
def test_stripe_check_without_stripes_fails(grid, net):
    g = copy.deepcopy(grid)
    g["wires"] = [w for w in g["wires"] if not (w["net"] == net and w["layer"] == "TopMetal1"
                                                and w["shape"] == "STRIPE")]
    with pytest.raises(block.BlockError):
        block.check_stripes(g)


def test_stripe_check_needs_own_net(grid):
    """A stack lands only on a rail of its own net: with the rail nets of
    every DETFF exchanged (VDD on the edges, VSS in the middle) the rails
    are refused as the wrong template."""
    g = copy.deepcopy(grid)
    for i in g["insts"]:
        if i["master"] == block.CELL:
            for r in i["master_rails"]:
                r["net"] = r["pin"] = {"VDD": "VSS", "VSS": "VDD"}[r["pin"]]
    with pytest.raises(block.BlockError):
        block.check_stripes(g)


def test_stripe_check_without_detff_or_with_bad_rails_fails(grid):
    g = copy.deepcopy(grid)
    g["insts"] = [i for i in g["insts"] if not i["master"].startswith("yo_")]
    with pytest.raises(block.BlockError):
        block.check_stripes(g)
    g = copy.deepcopy(grid)
    inst = next(i for i in g["insts"] if i["master"] == block.CELL)
    for r in inst["master_rails"]:
        r["net"] = "VSS"
    with pytest.raises(block.BlockError):
        block.check_stripes(g)
    g = copy.deepcopy(grid)
    next(i for i in g["insts"] if i["master"] == block.CELL)["orient"] = "R90"
    with pytest.raises(block.BlockError):
        block.check_stripes(g)
    with pytest.raises(block.BlockError):
        block.check_stripes({"dbu": 1000})


@pytest.mark.parametrize("orient,placed", [("R0", (10, 20, 11, 21)), ("MX", (10, 24, 11, 25)),
                                           ("MY", (13, 20, 14, 21)), ("R180", (13, 24, 14, 25))])
def test_place_box(orient, placed):
    assert block.place_box([0, 0, 1, 1], [4, 5], orient, [10, 20]) == placed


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

def test_lvs_d_clk_swapped_fails(run, res, lvs_cdl, tmp_path):
    cdl = lvs_cdl
    d = block.parse_def(res / "6_final.def")
    inst = next(c for c in d.components if c[1] == block.CELL)[0]
    bad = tmp_path / "block.cdl"
    case("block_swap_d_clk").plant(cdl, bad, inst, signoff.subckt_ports(run["views"]["cdl"], block.CELL))
    assert not block.run_lvs(res / "6_final.gds", bad, tmp_path / "lvs").passed


def test_lvs_port_label_removed_fails(res, lvs_cdl, tmp_path):
    bad = tmp_path / "6_final.gds"
    case("block_drop_port_label").plant(res / "6_final.gds", bad, block.TOP, "din")
    assert not block.run_lvs(bad, lvs_cdl, tmp_path / "lvs").passed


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


# ------------------------------------------- the record of the build's run
# Fake result folders and records only: no flow, DRC or LVS runs here.

def fake_run(work):
    """A folder laid out as a block run leaves it, with fake result files."""
    res = block.results_dir(work / "flow")
    res.mkdir(parents=True)
    for f in block.FINAL + ("1_2_yosys.v",):
        (res / f).write_text(f"fake {f}\n")
    (work / "drc").mkdir()
    (work / "drc" / "6_final_yo_block_full.lyrdb").write_text("fake lyrdb\n")
    lvs = work / "lvs" / "run"
    lvs.mkdir(parents=True)
    for f in ("6_final.log", "6_final.lvsdb"):
        (lvs / f).write_text(f"fake {f}\n")
    (work / "lvs" / f"{block.TOP}.cdl").write_text("fake cdl\n")
    return dict(results=res, drc_dir=work / "drc", drc_exit=0, lvs_dir=lvs,
                lvs_cdl=work / "lvs" / f"{block.TOP}.cdl")


FAKE_VIEWS = {"lef": Path("fake.lef")}


@pytest.fixture
def recorded(tmp_path):
    work = tmp_path / "block"
    built = fake_run(work)
    block.write_record(work, built, FAKE_VIEWS, block.block_digest())
    return work, built


def test_current_record_is_read(recorded):
    work, built = recorded
    rec = block.current_run(work)
    assert rec is not None
    for k in ("results", "drc_dir", "lvs_dir", "lvs_cdl"):
        assert rec[k] == built[k].resolve(), k
    assert rec["drc_exit"] == 0 and rec["digest"] == block.block_digest()


def test_missing_record_is_refused(tmp_path):
    fake_run(tmp_path / "block")
    assert block.current_run(tmp_path / "block") is None


def test_record_of_other_sources_is_refused(tmp_path):
    """A record whose digest differs from the sources now: refused, both in
    the digest file beside it and inside the record."""
    work = tmp_path / "block"
    built = fake_run(work)
    block.write_record(work, built, FAKE_VIEWS, "0" * 64)
    assert block.current_run(work) is None
    rec = json.loads((work / block.RECORD).read_text())
    rec["digest"] = "0" * 64
    kit.write_built(work / block.RECORD, json.dumps(rec), block.block_digest())
    assert block.current_run(work) is None


def test_record_goes_stale_when_a_block_source_changes(tmp_path, monkeypatch):
    src = tmp_path / "constraint.sdc"
    src.write_text("set_max_fanout 8 [current_design]\n")
    monkeypatch.setattr(block, "block_sources", lambda real=block.block_sources: real() + [src])
    work = tmp_path / "block"
    block.write_record(work, fake_run(work), FAKE_VIEWS, block.block_digest())
    assert block.current_run(work) is not None
    src.write_text("set_max_fanout 9 [current_design]\n")
    assert block.current_run(work) is None


def test_block_sources_cover_the_block_and_cell_views():
    names = {p.relative_to(kit.ROOT).as_posix() for p in kit.source_files(block.block_sources())}
    for f in ("config.mk", "constraint.sdc", "sta.tcl", "yo_block.v", "power_grid.py", "power_grid.tcl"):
        assert f"block/{f}" in names, f
    c = f"cells/{block.CELL}/{block.CELL}"
    for f in (f"{c}.lef", f"{c}_typ.lib", f"{c}_slow.lib", f"{c}.cdl",
              f"cells/{block.CELL}/layout.py", "cells/yo_dh_site.lef", "yokededge/block.py"):
        assert f in names, f
    with pytest.raises(kit.KitError):
        kit.source_digest([kit.ROOT / "block" / "nokit.tcl"])


@pytest.mark.parametrize("garble", ["not-json", "truncated", "a-list", "no-files", "other-kind",
                                    "exit-code-text", "path-outside"])
def test_garbled_record_is_refused(recorded, garble):
    """A record that cannot be read, or reads as something else, beside a
    digest file that matches the sources: refused (None), never used."""
    work, _ = recorded
    text = (work / block.RECORD).read_text()
    rec = json.loads(text)
    if garble == "not-json":
        text = "{not a record\n"
    elif garble == "truncated":
        text = text[:len(text) // 2]
    elif garble == "a-list":
        text = json.dumps([rec])
    else:
        if garble == "no-files":
            del rec["files"]
        elif garble == "other-kind":
            rec["kind"] = "nokit block"
        elif garble == "exit-code-text":
            rec["drc_exit"] = "0"
        elif garble == "path-outside":
            rec["lvs_cdl"] = "../../elsewhere.cdl"
        text = json.dumps(rec)
    kit.write_built(work / block.RECORD, text, block.block_digest())
    assert block.current_run(work) is None


@pytest.mark.parametrize("change", ["edited", "removed", "extra-drc-result"])
def test_record_with_changed_results_is_refused(recorded, change):
    work, built = recorded
    if change == "edited":
        (built["results"] / "6_final.odb").write_text("another database\n")
    elif change == "removed":
        (built["lvs_dir"] / "6_final.lvsdb").unlink()
    else:
        (built["drc_dir"] / "second.lyrdb").write_text("fake\n")
    assert block.current_run(work) is None


def test_record_of_other_kit_is_refused(recorded):
    work, _ = recorded
    rec = json.loads((work / block.RECORD).read_text())
    rec["kit"] = str(kit.pdk_root() / "nokit")
    kit.write_built(work / block.RECORD, json.dumps(rec), block.block_digest())
    assert block.current_run(work) is None


def test_gate_runs_the_flow_without_a_current_record(tmp_path, monkeypatch):
    """No record, or a stale one: the gate runs the flow itself (run_all,
    replaced here by a stand-in that says it ran); with a current record it
    checks the recorded results (check_all, replaced likewise)."""
    ran, checked = [], []
    monkeypatch.setattr(block, "run_all", lambda work: ran.append(work) or {"ran": True})
    monkeypatch.setattr(block, "views", lambda *a, **k: FAKE_VIEWS)
    monkeypatch.setattr(block, "check_all",
                        lambda work, v, built, times=None: checked.append(built) or {"checked": True})
    work = tmp_path / "block"
    assert block.gate_run(tmp_path / "w", work) == {"ran": True}               # no record
    built = fake_run(work)
    block.write_record(work, built, FAKE_VIEWS, "0" * 64)
    assert block.gate_run(tmp_path / "w", work) == {"ran": True}               # stale
    (work / block.RECORD).write_text("{garbled")
    assert block.gate_run(tmp_path / "w", work) == {"ran": True}               # garbled
    assert len(ran) == 3 and not checked
    block.write_record(work, built, FAKE_VIEWS, block.block_digest())
    out = block.gate_run(tmp_path / "w", work)
    assert out["checked"] and out["from_record"] == str((work / block.RECORD).resolve())
    assert not out["reused_flow"] and not out["standin"]
    assert len(ran) == 3 and checked[0]["results"] == built["results"].resolve()


def test_new_run_drops_the_old_record(recorded):
    work, _ = recorded
    block.drop_record(work)
    assert not (work / block.RECORD).exists()
    assert not (work / (block.RECORD + ".sources")).exists()
    assert block.current_run(work) is None


def test_drc_verdict_of_a_recorded_run_reads_the_result_database(tmp_path):
    """The DRC verdict is decided from the run's result database and exit
    code, so a reused run's DRC is judged afresh: no database, or an exit
    code that disagrees, raises."""
    with pytest.raises(signoff.SignoffError):
        signoff.drc_verdict(tmp_path, block.TOP, 0)
    shutil.copy(CASES / "signoff" / "lyrdb_three_markers.rdb.xml", tmp_path / "run.lyrdb")
    assert signoff.drc_verdict(tmp_path, "fixture_top", 1) == [("M1.b", 2), ("NW.c", 1)]
    with pytest.raises(signoff.SignoffError):
        signoff.drc_verdict(tmp_path, "fixture_top", 0)
