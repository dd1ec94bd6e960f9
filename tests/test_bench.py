"""The bench of the specification, section 5, and its gates: the stimuli
(5.1), the session's deck and result lines (5.2-5.4), the pass rule of the
maximum data rate on a planted cell whose latch cannot follow D (5.3), bench
truth on the kit's sg13g2_dfrbpq_1 (5.6), the committed figures against the
bench's run, and the reports built from them (10.1).

The bench runs, and its figures are compared, on every built cell
(kit.cells()) and the kit's flip-flop; the gate's own cases (garbled logs,
least and greatest in both orders, the planted cell) run on yo_detff_yu12_1
(CELL). The independent simulations that check each figure are in
tests/test_bench_xcheck.py."""
import json
import os
import re
import shutil
from pathlib import Path

import pytest

from conftest import load_plant
from yokededge import bench, benchreport, benchtruth, kit, liberty, spice, stimulus

CELL = "yo_detff_yu12_1"
KIT_FF = bench.KIT_REFERENCE
CELLS = kit.cells() + [KIT_FF]
CORNERS = list(kit.CI_CORNERS)
UNMET = kit.ROOT / "UNMET.md"
TRUTH_ROW = "bench truth on sg13g2_dfrbpq_1"


@pytest.fixture(scope="module")
def results():
    """The bench's figures at typ and slow: make's run when it was made from
    these sources, else run here."""
    return bench.built_or_run(CELLS, CORNERS)


def session_log(cell, corner) -> str:
    p = kit.BUILD / "bench" / cell / corner / "bench.log"
    if not p.is_file():
        raise AssertionError(f"no session log {p}")
    return p.read_text()


# ---------------------------------------------------------------- stimuli (5.1)

@pytest.mark.parametrize("clock,bits", [("detff", 256), ("setff", 128)])
def test_run128_stimuli(clock, bits):
    """128 clock cycles: two bits a cycle for a DETFF (clock at half the bit
    rate), one for the single-edge cell (clock at the bit rate); 50% duty,
    100 ps edges, D moving midway between two capturing edges."""
    for pattern, activity in stimulus.PATTERNS.items():
        st = stimulus.load(f"{clock}_run128_{pattern}")
        assert st.clock == clock and len(st.bits) == bits and st.cycles == 128
        assert st.bits == pattern * (bits // 8) and st.activity() == activity
        assert (st.bit_ps, st.edge_ps) == (1000, 100)
        assert st.clock_period_ps == (2000 if clock == "detff" else 1000)
        rises = [t for (t, lv), (_t2, lv2) in zip(st.clock_points(), st.clock_points()[1:]) if lv == 0 and lv2 == 1]
        falls = [t for (t, lv), (_t2, lv2) in zip(st.clock_points(), st.clock_points()[1:]) if lv == 1 and lv2 == 0]
        high = [f - r for r, f in zip(rises, falls)]
        assert set(high) == {st.clock_period_ps // 2}   # 50% duty: rise to fall is half a period
        edges = sorted(rises + falls) if clock == "detff" else rises
        caps = [t + st.edge_ps // 2 for t in edges]
        for t0, lv in st.data_points()[1::2]:
            t50 = t0 + st.edge_ps // 2
            k = next(j for j, e in enumerate(caps) if e > t50)
            assert t50 - caps[k - 1] == caps[k] - t50


def test_setff_sequences():
    for pattern in stimulus.PATTERNS:
        st = stimulus.load(f"setff_pattern_{pattern}")
        assert st.clock == "setff" and st.bits == pattern * 2 and st.edge_kind(1) == "rise"


@pytest.mark.parametrize("old,new", [("clock detff", "clock triple"), ("clock_period_ps 2000", "clock_period_ps 1000"),
                                     ("clock_duty_pct 50", "clock_duty_pct 40"), ("clock_duty_pct 50\n", "")])
def test_garbled_clock_line_fails(old, new):
    good = stimulus.load("detff_run128_11001100").text()
    assert old in good
    with pytest.raises(ValueError):
        stimulus.parse(good.replace(old, new))


# ---------------------------------------------------------------- the deck (5.2, 5.4)

def test_deck_rules(results):
    net = Path(results[(KIT_FF, "typ")]["netlist"])
    d = bench.deck(KIT_FF, "typ", net)
    assert "num_threads=1" in d and ".option minbreak=1e-15" in d
    assert re.search(r"^\.subckt sg13g2_buf_1 X A VDD VSS$", d, re.M)       # the kit's driver, read at run time
    assert len(re.findall(r"^X\w+ \w+ \w+ (vdrv|vref) 0 sg13g2_buf_1$", d, re.M)) == 4
    assert re.search(r"^CLOAD q 0 1\.15e-14$", d, re.M)
    xdut = re.search(r"^XDUT (.*) yo_bench_dut$", d, re.M).group(1).split()
    ports = bench.dut_text(net, KIT_FF)[1]
    assert dict(zip(ports, xdut))["RESET_B"] == "vdd"
    assert "==" not in d.split(".control")[-2]   # the data mux: see bench.circuit


def _project_paths():
    """Every path under the repository, without going into a folder named
    .git, build or .venv (whose files the test below leaves out): gates
    running beside this one make and remove folders under build/, and a walk
    into a folder that is gone stops with an error."""
    def fail(err):
        raise err
    for root, dirs, files in os.walk(kit.ROOT, onerror=fail):
        dirs[:] = [d for d in dirs if d not in (".git", "build", ".venv")]
        yield from (Path(root) / n for n in dirs + files)


def test_kit_cell_not_in_project():
    """The kit's flip-flop is extracted at run time from the kit's GDS, never copied in."""
    hits = [p for p in _project_paths() if p.is_file() and ".git" not in p.parts and "build" not in p.parts
            and ".venv" not in p.parts and p.suffix in (".gds", ".spice", ".cdl", ".sp")
            and "sg13g2_dfrbpq_1" in p.read_text(errors="ignore") and ".subckt" in p.read_text(errors="ignore").lower()]
    assert not hits


def test_wrong_cell_kind():
    with pytest.raises(bench.BenchError):
        bench.kind_of("nokit_dff")


# ---------------------------------------------------------------- parsing the session

@pytest.mark.parametrize("cell", CELLS)
def test_parse_reproduces_figures(results, cell):
    res = results[(cell, "typ")]
    again = bench.parse(session_log(cell, "typ"), cell, "typ")
    for k in ("clkq_ps", "dq_ps", "power", "rate", "pdp_fj"):
        assert again[k] == res[k]


@pytest.mark.parametrize("edit", ["drop_clkq", "garble_power", "drop_dqstep", "drop_check", "garble_rate"])
def test_garbled_session_log_fails(results, edit):
    log = session_log(CELL, "typ")
    if edit == "drop_clkq":
        bad = re.sub(r"^YO clkq fall rise .*\n", "", log, count=1, flags=re.M)
    elif edit == "garble_power":
        bad = re.sub(r"^(YO power 11001100 )\S+", r"\1x1.2", log, count=1, flags=re.M)
    elif edit == "drop_dqstep":
        bad = re.sub(r"^YO dqstep rise fall 3 .*\n", "", log, count=1, flags=re.M)
    elif edit == "drop_check":
        bad = re.sub(r"^YO check 2.5 .*\n", "", log, count=1, flags=re.M)
    else:
        bad = re.sub(r"^(YO rate 11001100 fall )\S+", r"\1nan?", log, count=1, flags=re.M)
    assert bad != log
    with pytest.raises(bench.BenchError):
        bench.parse(bad, CELL, "typ")


def test_failed_check_is_an_error(results):
    """A failure at a longer period (1.02 to 2.5 x) is an error, never a figure."""
    log = session_log(CELL, "typ")
    bad = re.sub(r"^(YO check 1.6 11001100 rise \S+) 1$", r"\1 0", log, count=1, flags=re.M)
    assert bad != log
    with pytest.raises(bench.BenchError, match="not a figure"):
        bench.parse(bad, CELL, "typ")


@pytest.mark.parametrize("message", ["Error: Timestep too small; initial timepoint: time = 1.2e-09",
                                     "Error: measure  dqm  trig : failed"])
def test_stopped_run_fails(message):
    with pytest.raises(spice.SpiceError):
        spice.check_log(f"YO clkq rise rise 1e-10 2e-11 1.2\n{message}\n")


def test_rate_takes_the_longest_period(results):
    """The figure is the lowest rate over the streams: the longest per-stream
    period, whichever stream it is."""
    for (cell, corner), res in results.items():
        per = res["rate"]["per_stream_bit_ps"]
        assert res["rate"]["bit_ps"] == max(per.values())
        assert res["rate"]["set_by"] in per and per[res["rate"]["set_by"]] == max(per.values())
        assert abs(res["rate"]["gbps"] - 1000 / res["rate"]["bit_ps"]) < 1e-9
        if res["kind"] == "detff":
            assert set(per) == {"10101010/rise", "10101010/fall", "11001100/rise", "11001100/fall"}


@pytest.mark.parametrize("where", ["first", "last"])
def test_dq_takes_the_least_in_both_orders(results, where):
    """The minimum D-Q is the least of the tried runs wherever it lies among
    them; a max in its place would give the largest."""
    log = session_log(CELL, "typ")
    rows = [m for m in re.finditer(r"^YO dqstep rise fall (\d+) (\S+) (\S+) (\S+)$", log, re.M)]
    assert len(rows) == bench.DQ_STEPS
    pick = rows[0] if where == "first" else rows[-1]
    out, last = [], 0
    for m in rows:
        f1 = "2.5E-10" if m is pick else "4E-10"
        f2 = "4.1E-10" if m is pick else "4.2E-10"
        out.append(log[last:m.start()] + f"YO dqstep rise fall {m.group(1)} {m.group(2)} {f1} {f2}")
        last = m.end()
    edited = "".join(out) + log[last:]
    res = bench.parse(edited, CELL, "typ")
    assert res["dq_ps"]["rise"]["fall"] == pytest.approx(250.0)
    assert res["dq_at_ps"]["rise"]["fall"] == pytest.approx(float(pick.group(2)) * 1e12)


@pytest.mark.parametrize("order", [(500, 600, 550, 520), (600, 500, 520, 550)])
def test_rate_takes_the_longest_in_both_orders(results, order):
    log = session_log(CELL, "typ")
    names = ["10101010 rise", "10101010 fall", "11001100 rise", "11001100 fall"]
    for name, ps in zip(names, order):
        log, n = re.subn(rf"^YO rate {name} \S+ 1$", f"YO rate {name} {ps}E-12 1", log, flags=re.M)
        assert n == 1
    log, n = re.subn(r"^YO pmax \S+$", "YO pmax 600E-12", log, flags=re.M)
    assert n == 1
    res = bench.parse(log, CELL, "typ")
    assert res["rate"]["bit_ps"] == pytest.approx(600.0)
    assert res["rate"]["set_by"] == names[order.index(600)].replace(" ", "/")


# ---------------------------------------------------------------- the pass rule of 5.3

@pytest.fixture(scope="module")
def plant_streams(results):
    net = Path(results[(CELL, "typ")]["netlist"])
    plant = load_plant(kit.ROOT / "tests" / "cases" / "bench_plants" / "latch_cannot_follow_d.py")
    d = kit.BUILD / "scratch" / "test_bench" / "latch_cannot_follow_d"
    if d.exists():
        shutil.rmtree(d)
    d.mkdir(parents=True)
    bad = d / net.name
    bad.write_text(plant.apply(net.read_text()))
    assert bad.read_text() != net.read_text()
    return (bench.streams_pass(CELL, "typ", net, bench.BASE_BIT_PS, d / "clean"),
            bench.streams_pass(CELL, "typ", bad, bench.BASE_BIT_PS, d / "planted"))


def test_plain_stream_passes_a_latch_that_cannot_follow_d(plant_streams):
    clean, planted = plant_streams
    assert all(clean.values())                 # the cell as built passes every stream at 1 Gb/s
    assert planted["10101010/rise"]            # the plain 10101010 figure would have passed it
    assert not all(planted.values())           # the figure of section 5.3 does not
    assert not planted["11001100/rise"]


# ---------------------------------------------------------------- bench truth (5.6)

def kit_libs():
    return {c: benchtruth.kit_liberty_text(c) for c in benchtruth.CORNERS}


def unmet_lists_truth() -> bool:
    return any(ln.startswith(f"| {TRUTH_ROW} |") and "| not met |" in ln for ln in UNMET.read_text().splitlines())


def test_bench_truth(results):
    """Section 5.6 on the bench's own run. Not met is a listed miss: UNMET.md
    must then hold the row, and must not once it is met."""
    rows = benchtruth.verdict({c: results[(KIT_FF, c)] for c in benchtruth.CORNERS}, kit_libs())
    assert len(rows) == 2 * len(benchtruth.CORNERS)
    met = all(r.ok for r in rows)
    print("\n".join(benchtruth.lines(rows)))
    assert unmet_lists_truth() == (not met), \
        "UNMET.md and the section 5.6 verdict disagree: " + "; ".join(benchtruth.lines(rows)[2:])


def test_bench_method_on_the_kit_netlist_without_coupling(results):
    """The reason written on UNMET.md for section 5.6, checked: the same CLK-Q
    runs on the kit flip-flop's extracted netlist with the coupling
    capacitors between nets removed (Magic's capacitance to the substrate,
    the lines it marks FLOATING, kept; a copy of the netlist, a diagnosis and
    not a figure of the bench) lie within 2% of the kit's Liberty at typ and
    slow, while the netlist with its coupling capacitance is slower."""
    net = Path(results[(KIT_FF, "typ")]["netlist"])
    d = kit.BUILD / "scratch" / "test_bench" / "kit_devices_alone"
    if d.exists():
        shutil.rmtree(d)
    d.mkdir(parents=True)
    bare = d / net.name
    lines = net.read_text().splitlines()
    caps = [ln for ln in lines if re.match(r"^C\d+ ", ln) and "**FLOATING" not in ln]
    assert len(caps) > 20 and any("**FLOATING" in ln for ln in lines)
    bare.write_text("\n".join(ln for ln in lines if ln not in caps) + "\n")
    libs = kit_libs()
    for corner in benchtruth.CORNERS:
        got = bench.clkq_only(KIT_FF, corner, bare, d / corner)
        lib = benchtruth.liberty_clkq(libs[corner], got["clk_slew_ps"]["rise"])
        full = results[(KIT_FF, corner)]["clkq_ps"]["rise"]
        for q in ("rise", "fall"):
            bare_q = got["clkq_ps"]["rise"][q]
            print(f"{corner} Q {q}: without coupling {bare_q:.1f} ps, with it {full[q]:.1f} ps, Liberty {lib[q]:.1f} ps")
            assert abs(bare_q / lib[q] - 1) <= 0.02
            assert full[q] > bare_q


def fake(corner, rise, fall, slew=25.0):
    return {"cell": KIT_FF, "corner": corner, "load_ff": 11.5, "clk_slew_ps": {"rise": slew},
            "clkq_ps": {"rise": {"rise": rise, "fall": fall}}}


def lib_at(corner, slew=25.0):
    return benchtruth.liberty_clkq(kit_libs()[corner], slew)


@pytest.mark.parametrize("factor,ok", [(1.0999, True), (1.1001, False), (0.9001, True), (0.8999, False)])
@pytest.mark.parametrize("where", [("typ", "rise"), ("typ", "fall"), ("slow", "rise"), ("slow", "fall")])
def test_truth_limit_each_side_one_item(factor, ok, where):
    """One corner and Q direction moved just past (or just inside) 10% on either
    side while the rest sit on the Liberty: the verdict follows that one item."""
    res = {}
    for c in benchtruth.CORNERS:
        lib = lib_at(c)
        f = {q: lib[q] * (factor if (c, q) == where else 1.0) for q in ("rise", "fall")}
        res[c] = fake(c, f["rise"], f["fall"])
    rows = benchtruth.verdict(res, kit_libs())
    assert all(r.ok for r in rows) == ok
    bad = [(r.corner, r.qdir) for r in rows if not r.ok]
    assert bad == ([] if ok else [where])


def test_truth_uses_the_measured_slew():
    """The Liberty is read at the slew measured at the pin: the same delays at
    another slew give other Liberty figures."""
    a = lib_at("typ", 20.0)
    b = lib_at("typ", 300.0)
    assert b["rise"] > a["rise"] * 1.1 and b["fall"] > a["fall"] * 1.1


def test_truth_edges_not_swapped():
    """Q rise is compared with cell_rise and Q fall with cell_fall, on the kit's
    figures as they are (its rise and fall differ by a few percent): bench
    figures equal to the Liberty's give a ratio of exactly 1, and the same
    figures with rise and fall traded give the Liberty's own fall/rise ratio."""
    lib = lib_at("typ")
    assert abs(lib["rise"] / lib["fall"] - 1) > 0.005, lib      # the trade can be seen
    res = {c: fake(c, *(lambda l: (l["rise"], l["fall"]))(lib_at(c))) for c in benchtruth.CORNERS}
    rows = benchtruth.verdict(res, kit_libs())
    assert all(r.ok and abs(r.ratio - 1) < 1e-9 for r in rows), rows
    res["typ"] = fake("typ", lib["fall"], lib["rise"])
    typ = {r.qdir: r for r in benchtruth.verdict(res, kit_libs()) if r.corner == "typ"}
    assert typ["rise"].ratio == pytest.approx(lib["fall"] / lib["rise"], rel=1e-9)
    assert typ["fall"].ratio == pytest.approx(lib["rise"] / lib["fall"], rel=1e-9)


@pytest.mark.parametrize("damage", ["missing", "garbled", "no_cell", "no_arc", "no_corner", "slew_out"])
def test_truth_cannot_run(damage):
    libs = kit_libs()
    res = {c: fake(c, *(lambda l: (l["rise"], l["fall"]))(lib_at(c))) for c in benchtruth.CORNERS}
    if damage == "missing":
        del libs["slow"]
    elif damage == "garbled":
        i = libs["typ"].find("cell (sg13g2_dfrbpq_1)")
        libs["typ"] = libs["typ"][:i + 3000]
    elif damage == "no_cell":
        libs["typ"] = libs["typ"].replace("cell (sg13g2_dfrbpq_1)", "cell (nokit_dff)")
    elif damage == "no_arc":
        i = libs["typ"].find("cell (sg13g2_dfrbpq_1)")
        libs["typ"] = libs["typ"][:i] + libs["typ"][i:].replace("rising_edge", "falling_edge", 1)
    elif damage == "no_corner":
        del res["typ"]
    else:
        res["typ"]["clk_slew_ps"]["rise"] = 5000.0
    with pytest.raises(benchtruth.TruthError):
        benchtruth.verdict(res, libs)


def test_kit_liberty_file_missing(monkeypatch):
    monkeypatch.setitem(kit.CORNERS, "typ", dict(kit.CORNERS["typ"], kit_lib="nokit_typ"))
    with pytest.raises(kit.KitError):
        benchtruth.kit_liberty_text("typ")


# ---------------------------------------------------------------- committed figures and reports

FIGS = ("clkq_ps", "clk_slew_ps", "dq_ps", "dq_mean_ps", "pdp_fj")


def flat(x, prefix=""):
    if isinstance(x, dict):
        out = {}
        for k, v in x.items():
            out.update(flat(v, f"{prefix}/{k}"))
        return out
    if isinstance(x, list):
        out = {}
        for i, v in enumerate(x):
            out.update(flat(v, f"{prefix}[{i}]"))
        return out
    return {prefix: x}


def close(key: str, a, b) -> bool:
    """Within 1% of the run, or 0.5 ps for a time (the Liberty gate's rule,
    liberty.within, which takes ns); anything not a number must be equal."""
    if isinstance(a, bool) or isinstance(b, bool) or not isinstance(a, (int, float)) or not isinstance(b, (int, float)):
        return a == b
    if "_ps" in key:
        return liberty.within(a / 1000, b / 1000, True)
    return liberty.within(a, b, False)


@pytest.mark.parametrize("cell", CELLS)
@pytest.mark.parametrize("corner", CORNERS)
def test_committed_figures_equal_the_run(results, cell, corner):
    """Each committed figure (reports/bench/, from git) within 1% of the bench's run."""
    committed = json.loads(kit.committed_text(f"reports/bench/{cell}_{corner}.json"))
    fresh = benchreport.committed_form(dict(results[(cell, corner)], command=committed.get("command")))
    a, b = flat(committed), flat(fresh)
    assert set(a) == set(b)
    bad = [f"{k}: committed {a[k]} vs run {b[k]}" for k in a if not close(k, a[k], b[k])]
    assert not bad, bad[:5]


def test_figure_moved_by_two_percent_fails():
    committed = json.loads(kit.committed_text(f"reports/bench/{CELL}_typ.json"))
    moved = json.loads(json.dumps(committed))
    moved["dq_mean_ps"] *= 1.02
    moved["power"]["11001100"]["total_uw"] *= 1.02
    assert not close("dq_mean_ps", moved["dq_mean_ps"], committed["dq_mean_ps"])
    assert not close("total_uw", moved["power"]["11001100"]["total_uw"], committed["power"]["11001100"]["total_uw"])


def committed_reports(tmp: Path) -> Path:
    """reports/bench/*.json and the cell views the ranking reads, as committed, in tmp."""
    import subprocess
    out = tmp / "bench"
    out.mkdir(parents=True)
    ls = subprocess.run(["git", "-C", str(kit.ROOT), "ls-tree", "--name-only", "HEAD", "reports/bench/"],
                        capture_output=True, text=True, check=True).stdout.split()
    assert ls, "no committed bench figures in reports/bench/"
    for rel in ls:
        (out / Path(rel).name).write_text(kit.committed_text(rel))
    cells = tmp / "cells"
    for cell in {k[0] for k in benchreport.read_all(out)} - {KIT_FF}:
        (cells / cell).mkdir(parents=True)
        for v in (f"{cell}.lef", f"{cell}.cdl"):
            (cells / cell / v).write_text(kit.committed_text(f"cells/{cell}/{v}"))
    return tmp


def test_ranking_rebuilt_from_committed_figures(tmp_path):
    d = committed_reports(tmp_path)
    res = benchreport.read_all(d / "bench")
    assert {(CELL, "typ"), (CELL, "slow"), (KIT_FF, "typ"), (KIT_FF, "slow")} <= set(res)
    assert benchreport.ranking(res, d / "cells") == kit.committed_text("reports/ranking.md")
    for cell in {k[0] for k in res}:
        assert benchreport.cell_report(cell, res) == kit.committed_text(f"reports/{cell}_bench.md")


@pytest.mark.parametrize("key,highest_first", [("gbps", True), ("pdp_fj", False), ("area_um2", False)])
@pytest.mark.parametrize("flip", [False, True])
def test_ranking_order_both_ways(key, highest_first, flip):
    rows = [{"cell": "a_cell", key: 1.0}, {"cell": "b_cell", key: 2.0}, {"cell": "c_cell", key: None}]
    if flip:
        rows = rows[::-1]
    got = benchreport.order(rows, key, highest_first)
    assert got == (["b_cell", "a_cell", "c_cell"] if highest_first else ["a_cell", "b_cell", "c_cell"])


def test_ranking_sorts_by_rate_not_pdp():
    """Two topologies whose rate and PDP orders disagree: the table follows the rate."""
    rows = [{"cell": "fast_cell", "gbps": 3.0, "pdp_fj": 9.0}, {"cell": "lean_cell", "gbps": 1.5, "pdp_fj": 2.0}]
    for r in (rows, rows[::-1]):
        assert benchreport.order(r, "gbps", True)[0] == "fast_cell"
        assert benchreport.order(r, "pdp_fj", False)[0] == "lean_cell"


def test_paper_tables_read():
    t = benchreport.paper_tables(benchreport.reference_text())
    assert set(t) == {f"Fig. {i}" for i in range(1, 6)}
    assert t["Fig. 5"]["devices"] == 12 and t["Fig. 1"]["devices"] == 10
    for fig in t.values():   # PDP = D-Q x power in the paper's own table (within its rounding)
        assert abs(fig["dq_ps"] * fig["power_uw"] / 1000 - fig["pdp_fj"]) < 0.05 * fig["pdp_fj"]
        assert fig["power_by_pattern"]["11001100"] == fig["power_uw"]


def test_paper_missing_fails(monkeypatch):
    with pytest.raises(benchreport.ReportError):
        benchreport.reference_text("nokit paper")
    with pytest.raises(benchreport.ReportError):
        benchreport.paper_tables("no tables here")


@pytest.mark.parametrize("tok", ["nan", "inf", "-inf", "NaN"])
def test_a_figure_that_is_not_finite_is_an_error(tok):
    with pytest.raises(bench.BenchError, match="not a finite number"):
        bench._num(tok, "YO clkq")


def test_a_missing_ranking_figure_is_an_error(tmp_path):
    d = committed_reports(tmp_path)
    res = benchreport.read_all(d / "bench")
    res[(CELL, "typ")]["rate"]["gbps"] = None
    with pytest.raises(benchreport.ReportError, match="missing"):
        benchreport.ranking(res, d / "cells")


def test_undecidable_bench_truth_is_an_error(tmp_path, monkeypatch):
    """The kit flip-flop's report and the datasheets do not write "not
    decided": a section 5.6 verdict that cannot be reached fails them."""
    from yokededge import datasheet
    d = committed_reports(tmp_path)
    res = benchreport.read_all(d / "bench")

    def no_liberty(corner):
        raise benchtruth.TruthError(f"the kit's Liberty at {corner} is missing (made-up)")
    monkeypatch.setattr(benchtruth, "kit_liberty_text", no_liberty)
    with pytest.raises(benchreport.ReportError, match="cannot be decided"):
        benchreport.cell_report(KIT_FF, res)
    with pytest.raises(datasheet.DatasheetError, match="cannot be decided"):
        datasheet.text(CELL, datasheet.committed_views(CELL))


@pytest.mark.parametrize("factor,ok", [(1.0099, True), (1.0101, False), (0.9901, True), (0.9899, False)],
                         ids=["1pct-above-in", "1pct-above-past", "1pct-below-in", "1pct-below-past"])
def test_committed_figure_just_past_one_percent_each_side(factor, ok):
    """A committed figure just inside and just past 1% of the run, above and
    below (a power figure, so that the 0.5 ps floor of times does not apply)."""
    committed = json.loads(kit.committed_text(f"reports/bench/{CELL}_typ.json"))
    run = committed["power"]["11001100"]["total_uw"]
    assert close("total_uw", run * factor, run) == ok


def test_missing_committed_bench_json_fails():
    """A committed bench figure file that is not in the commit is an error."""
    with pytest.raises(kit.KitError):
        kit.committed_text(f"reports/bench/{CELL}_nokit.json")
