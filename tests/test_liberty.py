"""Liberty gate (the specification, sections 6, 6.1, 6.2 and 7.5): on every
built cell (kit.cells()) the committed Liberty files equal a fresh
characterisation of the extracted netlist within 1% (or 0.5 ps), and on
every built DETFF one arc re-simulated by an independent bench lies within
5% or 2 ps of its table entry. On yo_detff_yu12_1 (CELL): the Verilog
specify values come from the Liberty, OpenSTA times both CLK edges, Yosys
does not map a single-edge register onto the cell, and the planted faults
fail (the gate's own cases).

The committed Liberty and Verilog are read from git (the commit under test,
kit.committed_file), never from the work tree, which `make` rewrites. The
fresh characterisation is the one `make` built (build/charlib/, see
yokededge.charlib) while it was made from the sources in the work tree;
otherwise this file builds the layout and characterises both corners itself."""
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

import pytest

from yokededge import charlib, extract, kit, layout, liberty, spice

CELL = "yo_detff_yu12_1"
CELLS = kit.cells()
CASES = Path(__file__).parent / "cases"
FAULTS = CASES / "liberty_faults"
BENCH = CASES / "detff_clkq_bench.sp"     # one arc of a DETFF, bound to any by port name
CORNERS = kit.CI_CORNERS          # typ and slow


def rel(corner: str, cell: str = CELL) -> str:
    return f"cells/{cell}/{cell}_{corner}.lib"


def committed(corner: str) -> Path:
    """The Liberty of the commit under test (git; raises when it is not committed)."""
    return kit.committed_file(rel(corner))


def committed_verilog() -> Path:
    return kit.committed_file(f"cells/{CELL}/{CELL}.v")


def kit_lib_text(corner: str) -> str:
    return kit.std_lib(kit.CORNERS[corner]["kit_lib"]).read_text()


def work(name: str) -> Path:
    path = kit.build_dir("test_liberty", name)
    for p in path.iterdir():
        if p.is_file():
            p.unlink()
    return path


def plant(script: str, src: Path, name: str) -> Path:
    """Apply a fault edit script of tests/cases/liberty_faults to a copy of src."""
    dst = work("faults") / name
    shutil.copy(src, dst)
    proc = subprocess.run([sys.executable, str(FAULTS / script), str(dst)],
                          stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    assert proc.returncode == 0, proc.stdout
    assert dst.read_text() != src.read_text(), f"{script} changed nothing"
    return dst


_REGENERATED: dict = {}


def regenerated_of(cell: str) -> dict:
    """The fresh characterisation of both CI corners of `cell` from the
    extracted netlist: the one `make` built (build/charlib/) when it was made
    from the sources in the work tree, else characterised here (layout built
    first) and written there as the build would."""
    if cell in _REGENERATED:
        return _REGENERATED[cell]
    paths = {c: kit.read_built(charlib.built_lib(cell, c)) for c in CORNERS}
    if any(p is None for p in paths.values()):
        digest = kit.source_digest()
        print(f"layout {cell}: wrote {layout.build(cell)}")
        for corner in CORNERS:
            if paths[corner] is not None:
                continue
            t0 = time.time()
            data = charlib.characterise(cell, corner, "extracted")
            paths[corner] = kit.write_built(charlib.built_lib(cell, corner),
                                            liberty.write(data), digest)
            print(f"characterised {cell} {corner} in {time.time() - t0:.0f} s with "
                  f"{charlib.workers()} workers")
    for corner, path in paths.items():
        lib = liberty.parse(path.read_text())
        assert lib.attr("comment").endswith("characterised on the extracted netlist"), path
    _REGENERATED[cell] = paths
    return paths


@pytest.fixture(scope="session")
def regenerated() -> dict:
    """regenerated_of(CELL), for the gate's own cases."""
    return regenerated_of(CELL)


def gate(committed_text: str, regenerated_text: str) -> list[str]:
    """The Liberty gate's comparison: [] when every figure is within tolerance."""
    return liberty.compare(committed_text, regenerated_text)


# ---------------------------------------------------------------- 7.5: regeneration

@pytest.mark.parametrize("cell", CELLS)
@pytest.mark.parametrize("corner", CORNERS)
def test_committed_equals_regenerated(cell, corner):
    errs = gate(kit.committed_text(rel(corner, cell)), regenerated_of(cell)[corner].read_text())
    assert errs == [], "\n".join(errs[:20])


def _git(repo: Path, *args: str) -> str:
    proc = subprocess.run([kit.tool("git"), "-C", str(repo), "-c", "user.name=yokededge",
                           "-c", "user.email=yokededge@localhost", "-c", "commit.gpgsign=false",
                           *args], stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    assert proc.returncode == 0, f"git {' '.join(args)}: {proc.stdout}"
    return proc.stdout


def test_figure_changed_in_the_commit_fails_after_the_build(regenerated):
    """A commit whose typ Liberty has one figure 2% off the characterisation
    fails the gate although the build has rewritten the work tree's copy: the
    committed side comes from the commit. Done in a throw-away clone of this
    repository under build/scratch/; the repository itself is not touched."""
    fresh = regenerated["typ"].read_text()
    clone = kit.BUILD / "scratch" / "test_liberty" / "clone"
    if clone.exists():
        shutil.rmtree(clone)
    clone.parent.mkdir(parents=True, exist_ok=True)
    proc = subprocess.run([kit.tool("git"), "clone", "--quiet", "--shared", str(kit.ROOT),
                           str(clone)], stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                          text=True)
    assert proc.returncode == 0, proc.stdout
    lib = clone / rel("typ")
    # a commit holding exactly the fresh characterisation: the control
    lib.write_text(fresh)
    _git(clone, "commit", "--quiet", "--allow-empty", "-m", "Liberty as characterised", rel("typ"))
    # the commit under test: the largest time entry 2% larger
    s, e, big = max(_time_entries(fresh), key=lambda x: abs(x[2]))
    assert abs(big) * 0.02 > max(0.0005, 0.01 * abs(big))
    lib.write_text(_shift(fresh, s, e, big * 1.02))
    _git(clone, "commit", "--quiet", "-m", "one Liberty figure 2% off", rel("typ"))
    # the build rewrites the work tree's copy with the fresh characterisation
    lib.write_text(fresh)
    assert _git(clone, "status", "--porcelain", rel("typ")).strip(), "the rewrite left no change"
    assert gate(kit.committed_text(rel("typ"), "HEAD~1", clone), fresh) == []
    errs = gate(kit.committed_text(rel("typ"), "HEAD", clone), fresh)
    assert len(errs) == 1, errs
    # what a gate reading the work tree would have seen: nothing
    assert gate(lib.read_text(), fresh) == []
    shutil.rmtree(clone)


def test_committed_text_raises_when_the_path_is_not_committed(tmp_path, monkeypatch):
    with pytest.raises(kit.KitError):
        kit.committed_text(f"cells/{CELL}/{CELL}_nokit.lib")
    with pytest.raises(kit.KitError):
        kit.committed_text(rel("typ"), "HEAD", tmp_path)        # not a repository
    with pytest.raises(kit.KitError):
        kit.committed_text(rel("typ"), "0" * 40)                # no such commit
    monkeypatch.setenv("PATH", str(tmp_path))                    # no git
    with pytest.raises(kit.KitError):
        kit.committed_text(rel("typ"))


def test_delay_halved_fails(regenerated):
    bad = plant("delay_halved.py", committed("typ"), "halved.lib")
    errs = liberty.compare(bad.read_text(), regenerated["typ"].read_text())
    assert any("cell_rise" in e for e in errs), errs


def test_falling_edge_turned_rising_fails(regenerated):
    bad = plant("falling_to_rising.py", committed("typ"), "f2r.lib")
    errs = liberty.compare(bad.read_text(), regenerated["typ"].read_text())
    assert any("falling_edge" in e for e in errs), errs
    assert any("falling_edge" in e for e in liberty.check_cell(bad.read_text(), CELL,
                                                               kit_lib_text("typ")))


def test_tolerance_limits():
    # 0.1 ns: 1% (1 ps) is the larger allowance
    for sign in (1, -1):
        assert liberty.within(0.1 * (1 + sign * 0.0099), 0.1, True)
        assert not liberty.within(0.1 * (1 + sign * 0.0101), 0.1, True)
    # 0.01 ns: 0.5 ps is the larger allowance
    for sign in (1, -1):
        assert liberty.within(0.01 + sign * 0.00049, 0.01, True)
        assert not liberty.within(0.01 + sign * 0.00051, 0.01, True)
    # negative times (holds) take |r|
    assert liberty.within(-0.1 * 1.0099, -0.1, True)
    assert not liberty.within(-0.1 * 1.0101, -0.1, True)
    # non-time figures (pF, pW): 1% alone, however small the absolute difference
    assert liberty.within(0.002 * 1.0099, 0.002, False)
    assert not liberty.within(0.002 * 1.0101, 0.002, False)
    assert not liberty.within(300.0 * 0.9899, 300.0, False)


def test_tolerance_is_the_larger_of_both():
    # either condition passes: the allowance is max(1% of |r|, 0.5 ps), whichever order
    assert liberty.tolerance(0.01, True) == pytest.approx(0.0005)
    assert liberty.tolerance(0.2, True) == pytest.approx(0.002)
    assert liberty.tolerance(-0.2, True) == pytest.approx(0.002)
    assert liberty.tolerance(0.2, False) == pytest.approx(0.002)
    assert liberty.tolerance(0.01, False) == pytest.approx(0.0001)


def _time_entries(text: str) -> list[tuple[int, int, float]]:
    """(start, end, value) of every number in the values of time tables."""
    out = []
    for m in re.finditer(r"(cell_rise|cell_fall|rise_transition|fall_transition|"
                         r"rise_constraint|fall_constraint) \([^)]*\) \{.*?values \((.*?)\);",
                         text, re.S):
        for n in re.finditer(r"[-0-9.eE+]+", m.group(2)):
            if re.fullmatch(r"[-+]?[0-9.]+(e[-+]?\d+)?", n.group(0)):
                out.append((m.start(2) + n.start(), m.start(2) + n.end(), float(n.group(0))))
    return out


def _shift(text: str, start: int, end: int, value: float) -> str:
    return text[:start] + repr(value) + text[end:]


@pytest.mark.parametrize("sign", [1, -1])
def test_compare_on_file_copies_at_the_limits(sign):
    """One table entry of a copy moved just inside and just past each allowance."""
    text = committed("typ").read_text()
    entries = _time_entries(text)
    assert len(entries) > 40
    s, e, big = max(entries, key=lambda x: abs(x[2]))
    assert abs(big) * 0.01 > 0.0005
    assert liberty.compare(_shift(text, s, e, big * (1 + sign * 0.0099)), text) == []
    assert liberty.compare(_shift(text, s, e, big * (1 + sign * 0.0101)), text) != []
    s, e, small = min(entries, key=lambda x: abs(x[2]))
    assert abs(small) * 0.01 < 0.0005
    assert liberty.compare(_shift(text, s, e, small + sign * 0.00049), text) == []
    assert liberty.compare(_shift(text, s, e, small + sign * 0.00051), text) != []
    # a capacitance: 1% alone
    m = re.search(r"rise_capacitance : ([0-9.eE+-]+);", text)
    c = float(m.group(1))
    assert liberty.compare(text[:m.start(1)] + repr(c * 1.0099) + text[m.end(1):], text) == []
    assert liberty.compare(text[:m.start(1)] + repr(c * 1.0101) + text[m.end(1):], text) != []
    # a leakage figure
    m = re.search(r"value : ([0-9.eE+-]+);", text)
    v = float(m.group(1))
    assert liberty.compare(text[:m.start(1)] + repr(v * (1 + sign * 0.0099)) + text[m.end(1):], text) == []
    assert liberty.compare(text[:m.start(1)] + repr(v * (1 + sign * 0.0101)) + text[m.end(1):], text) != []


@pytest.mark.parametrize("old,new", [
    ('index_1 ("0.02, 0.06, 0.15, 0.4, 1");', 'index_1 ("0.02, 0.06, 0.15, 0.4, 1.009");'),
    ('index_2 ("0.02, 0.15, 0.6");', 'index_2 ("0.02, 0.15, 0.6001");'),
    ("nom_voltage : 1.2;", "nom_voltage : 1.201;"),
    ("nom_temperature : 25;", "nom_temperature : 25.1;"),
    ("slew_lower_threshold_pct_rise : 20;", "slew_lower_threshold_pct_rise : 20.1;"),
    ("input_threshold_pct_fall : 50;", "input_threshold_pct_fall : 50.2;"),
    ('time_unit : "1ns";', 'time_unit : "1ps";'),
], ids=["index_1", "index_2", "nom_voltage", "nom_temperature", "slew_threshold",
        "input_threshold", "time_unit"])
def test_compare_requires_equal_indices_units_and_conditions(old, new):
    """Not figures: an index 0.9% off, a threshold, a unit or an operating
    condition changed fails, though each is within 1%."""
    text = committed("typ").read_text()
    assert old in text, old
    errs = liberty.compare(text.replace(old, new, 1), text)
    assert errs and all("must be equal" in e or "vs" in e for e in errs), errs
    assert liberty.compare(text, text) == []


def test_worst_and_mean_not_swapped():
    assert liberty.worst([0.002, 0.003]) == 0.003
    assert liberty.worst([0.003, 0.002]) == 0.003
    assert liberty.worst([-0.2, -0.1]) == -0.1
    assert liberty.worst([-0.1, -0.2]) == -0.1
    assert liberty.mean([1.0, 3.0]) == 2.0
    assert liberty.nearest([0.02, 0.6], 0.15) == 0.02
    assert liberty.nearest([0.6, 0.02], 0.15) == 0.02
    with pytest.raises(liberty.LibertyError):
        liberty.worst([])


@pytest.mark.parametrize("corner", CORNERS)
def test_committed_pin_capacitance_is_the_larger(corner):
    cg = liberty.cell_group(liberty.parse(committed(corner).read_text()), CELL)
    for name in ("CLK", "D"):
        p = liberty.pin(cg, name)
        r, f = float(p.attr("rise_capacitance")), float(p.attr("fall_capacitance"))
        assert r != f
        assert float(p.attr("capacitance")) == max(r, f)


def test_bisection_returns_the_passing_end():
    edge = 0.123456
    got = charlib.bisect(lambda x: x >= edge, -1.5, 2.0, 12)
    assert edge <= got <= edge + 3.5 / 2 ** 12
    with pytest.raises(charlib.CharError):
        charlib.bisect(lambda x: True, -1.5, 2.0, 12)     # lower bracket passes: undecided
    with pytest.raises(charlib.CharError):
        charlib.bisect(lambda x: False, -1.5, 2.0, 12)    # upper bracket fails: undecided


def test_worst_of_pulse_widths_not_swapped():
    assert charlib.worst_of([0.2, 0.4]) == 0.4
    assert charlib.worst_of([0.4, 0.2]) == 0.4
    assert charlib.mean_of([0.2, 0.4]) == pytest.approx(0.3)


def test_characterisation_without_layout_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(charlib, "gds_path", lambda cell: tmp_path / "nokit.gds")
    with pytest.raises(charlib.CharError, match="no layout .*nokit.gds"):
        charlib.netlist(CELL, "extracted")
    with pytest.raises(charlib.CharError, match="nokit.gds"):
        charlib.cell_area(CELL)


def test_netlist_with_a_port_missing_fails():
    good = f".subckt {CELL} VSS VDD D Q CLK\n.ends\n"
    assert charlib.subckt_ports(good, CELL) == ["VSS", "VDD", "D", "Q", "CLK"]
    with pytest.raises(charlib.CharError):
        charlib.subckt_ports(good.replace(" CLK", ""), CELL)
    with pytest.raises(charlib.CharError):
        charlib.subckt_ports(good.replace(" D ", " DX "), CELL)
    with pytest.raises(charlib.CharError):
        charlib.subckt_ports("* nothing\n", CELL)


@pytest.mark.parametrize("corner", CORNERS)
def test_committed_from_the_extracted_netlist(corner):
    lib = liberty.parse(committed(corner).read_text())
    assert lib.attr("comment").endswith("characterised on the extracted netlist")


# ---------------------------------------------------------------- reading

@pytest.mark.parametrize("corner", CORNERS)
def test_committed_structure(corner):
    errs = liberty.check_cell(committed(corner).read_text(), CELL, kit_lib_text(corner))
    assert errs == [], errs


def test_truncated_or_garbled_liberty_fails_the_parser():
    text = committed("typ").read_text()
    for cut in (len(text) // 3, len(text) // 2, text.rstrip().rfind("}")):
        with pytest.raises(liberty.LibertyError):
            liberty.parse(text[:cut])
    with pytest.raises(liberty.LibertyError):
        liberty.parse(text.replace("time_unit : \"1ns\";", "time_unit : \"1ns\"", 1))
    with pytest.raises(liberty.LibertyError):
        liberty.parse(text.replace("cell (", "cell ((", 1))
    with pytest.raises(liberty.LibertyError):
        liberty.parse(text + "\nstray")
    with pytest.raises(liberty.LibertyError):
        liberty.compare(text[: len(text) // 2], text)


def test_missing_committed_file_fails():
    with pytest.raises(kit.KitError):
        kit.committed_file(f"cells/{CELL}/{CELL}_nokit.lib")


def test_header_checked_against_the_kit():
    text = committed("typ").read_text()
    bad = text.replace("slew_upper_threshold_pct_rise : 80;", "slew_upper_threshold_pct_rise : 90;")
    assert any("slew_upper_threshold_pct_rise" in e
               for e in liberty.check_cell(bad, CELL, kit_lib_text("typ")))
    # the slow file against the typ kit header: nominal voltage and temperature differ
    errs = liberty.check_cell(committed("slow").read_text(), CELL, kit_lib_text("typ"))
    assert any("nom_voltage" in e for e in errs) and any("nom_temperature" in e for e in errs)


# ---------------------------------------------------------------- 7.5: independent bench

BENCH_ARC = ("falling_edge", "cell_rise", 0.15, 0.0115)


def run_bench(corner: str, net_text: str, ports: list[str], run_dir: Path, cell: str = CELL) -> float:
    vdd = kit.CORNERS[corner]["vdd"]
    names = {"CLK": "clk", "D": "d", "Q": "q", "VDD": "vdd", "VSS": "0"}
    dut = "XCELL " + " ".join(names[p.upper()] for p in ports) + f" {cell}"
    deck = (BENCH.read_text().replace("{HEADER}", spice.header(corner, "independent bench"))
            .replace("{NETLIST}", net_text).replace("{DUT}", dut)
            .replace("{vdd/2}", f"{vdd / 2:g}").replace("{vdd}", f"{vdd:g}"))
    log = spice.run(deck, run_dir, "bench")
    m = spice.measures(log, ["tclkq", "qlow", "qhigh"])
    if not (m["qlow"] < 0.1 * vdd and m["qhigh"] > 0.9 * vdd):
        raise spice.SpiceError(f"bench: Q did not go from low to high: {m}")
    return m["tclkq"] * 1e9


def bench_netlist(cell: str = CELL) -> tuple[str, list[str]]:
    """The extracted netlist of the layout built from the sources in the work
    tree: built here (layout.build) when build/<cell>/<cell>.gds is missing or
    older than the sources, so that this gate never reads another gate's or an
    old layout."""
    gds = charlib.gds_path(cell)
    if not gds.is_file() or kit.older_than_sources(gds):
        print(f"layout {cell}: wrote {layout.build(cell)}")
    path = extract.extract(gds, cell, kit.build_dir("test_liberty", cell, "bench_extract"))
    return path.read_text(), extract.port_order(path, cell)


@pytest.mark.parametrize("cell", kit.cells("DETFF"))
def test_independent_bench_matches_table(cell):
    """Section 7.5: per cell one arc re-simulated by an independent bench, on
    every built DETFF."""
    arc, table, slew, load = BENCH_ARC
    text, ports = bench_netlist(cell)
    got = run_bench("typ", text, ports, work(f"bench_{cell}"), cell)
    cg = liberty.cell_group(liberty.parse(kit.committed_text(rel("typ", cell))), cell)
    want = liberty.table_value(liberty.timing(liberty.pin(cg, "Q"), arc), table, slew, load)
    print(f"independent bench {arc} {table} at {slew} ns, {load} pF: {got:.5f} ns, "
          f"table {want:.5f} ns ({100 * (got - want) / want:+.2f}%)")
    assert liberty.bench_within(got, want), (got, want)


def test_independent_bench_without_netlist_fails():
    with pytest.raises(spice.SpiceError):
        run_bench("typ", "* no netlist\n", list(charlib.PORTS), work("bench_empty"))


def test_bench_tolerance_limits():
    # 0.2 ns: 5% (10 ps) is the larger allowance
    for sign in (1, -1):
        assert liberty.bench_within(0.2 * (1 + sign * 0.0499), 0.2)
        assert not liberty.bench_within(0.2 * (1 + sign * 0.0501), 0.2)
    # 0.02 ns: 2 ps is the larger allowance
    for sign in (1, -1):
        assert liberty.bench_within(0.02 + sign * 0.00199, 0.02)
        assert not liberty.bench_within(0.02 + sign * 0.00201, 0.02)


# ---------------------------------------------------------------- 6: Verilog specify

def test_specify_from_liberty():
    v = committed_verilog()
    errs = liberty.specify_matches(v.read_text(), committed("typ").read_text(), CELL)
    assert errs == [], errs
    assert len(liberty.read_specify(v.read_text())) == 8


def test_specify_changed_value_fails():
    v = committed_verilog()
    bad = plant("specparam_changed.py", v, f"{CELL}.v")
    errs = liberty.specify_matches(bad.read_text(), committed("typ").read_text(), CELL)
    assert any("tCLKQ_fall_r" in e for e in errs), errs


def test_specify_markers_missing_fails():
    v = committed_verilog()
    with pytest.raises(liberty.LibertyError):
        liberty.read_specify(v.read_text().replace(liberty.SPEC_BEGIN, "// gone"))


def test_verilog_with_specify_compiles():
    v = committed_verilog()
    out = work("iverilog") / "a.out"
    proc = subprocess.run([kit.tool("iverilog"), "-gspecify", "-o", str(out), str(v)],
                          stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    assert proc.returncode == 0 and out.is_file(), proc.stdout


# ---------------------------------------------------------------- 6.2: OpenSTA and Yosys

@pytest.mark.parametrize("corner", CORNERS)
def test_sta_times_both_edges(corner):
    errs, report = liberty.sta_both_edges(committed(corner), CELL, work(f"sta_{corner}"))
    assert errs == [], "\n".join(errs) + "\n" + report


def test_sta_falling_edge_turned_rising_fails():
    bad = plant("falling_to_rising.py", committed("typ"), "f2r_sta.lib")
    errs, _ = liberty.sta_both_edges(bad, CELL, work("sta_f2r"))
    assert errs, "the STA check passed a Liberty without a falling_edge arc"


def test_sta_truncated_liberty_fails():
    text = committed("typ").read_text()
    bad = work("sta_trunc") / "trunc.lib"
    bad.write_text(text[: len(text) // 2])
    errs, _ = liberty.sta_both_edges(bad, CELL, work("sta_trunc_run"))
    assert errs


@pytest.mark.parametrize("corner", CORNERS)
def test_yosys_does_not_map_single_edge_register(corner):
    kit_lib = kit.std_lib(kit.CORNERS[corner]["kit_lib"])
    mapped = liberty.yosys_dff_mapping([kit_lib, committed(corner)], work(f"yosys_{corner}"))
    assert CELL not in mapped, mapped
    assert sum(mapped.values()) == 1 and all(c.startswith("sg13g2_") for c in mapped), mapped


def test_yosys_check_catches_a_mappable_detff():
    kit_lib = kit.std_lib(kit.CORNERS["typ"]["kit_lib"])
    bad = plant("ff_clocked_on_also.py", committed("typ"), "ff.lib")
    mapped = liberty.yosys_dff_mapping([kit_lib, bad], work("yosys_ff"))
    assert mapped.get(CELL) == 1, mapped
    assert any("ff group" in e for e in liberty.check_cell(bad.read_text(), CELL,
                                                           kit_lib_text("typ")))


def test_yosys_missing_liberty_fails():
    """A Liberty that is not there is named as missing (not left to Yosys to stumble on)."""
    gone = work("yosys_missing") / "nokit.lib"
    with pytest.raises(liberty.LibertyError, match="Liberty file missing: .*nokit.lib"):
        liberty.yosys_dff_mapping([gone], work("yosys_missing_run"))
    # the same file present: Yosys reads it and maps onto it or the kit's cells
    gone.write_text(kit.committed_text(rel("typ")))
    mapped = liberty.yosys_dff_mapping([kit.std_lib(kit.CORNERS["typ"]["kit_lib"]), gone],
                                       work("yosys_present_run"))
    assert sum(mapped.values()) == 1
