"""The simulation gate (the specification, section 7.3) and its stimulus
(section 5.1): ngspice on the extracted netlist of every built cell
(kit.cells()) at typ and slow gives the Verilog model's Q sequence on both
clock edges; planted faults and garbled inputs must fail; the capture
criterion of section 5.3 has cases just past its limit on each side.

CELL, yo_detff_yu12_1, also holds the storage-node report of section 4.1,
which the specification asks of Yu's cell, and the gate's own cases: the
planted patches are written for its layout script and model."""
import os
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from conftest import fresh_dir
from yokededge import extract as ex
from yokededge import kit, simgate, stimulus

OUT = kit.BUILD / "test_simulation"
CELL = "yo_detff_yu12_1"
CELLS = kit.cells()
FAULTS = kit.ROOT / "tests" / "cases" / "faults"
MODEL_FAULTS = kit.ROOT / "tests" / "cases" / "model_faults"


def _fresh(name: str) -> Path:
    return fresh_dir(OUT / name)


def _patched_cell_copy(patch: Path, folder: Path) -> Path:
    """Copy cells/<CELL>/ into folder and apply patch there with `patch -p1`."""
    if not patch.is_file():
        pytest.fail(f"patch missing: {patch}")
    copy = folder / CELL
    shutil.copytree(kit.CELLS / CELL, copy)
    proc = subprocess.run(["patch", "-p1", "--batch", "--forward", "-d", str(copy), "-i", str(patch)],
                          stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    assert proc.returncode == 0, f"{patch.name} did not apply: {proc.stdout}"
    return copy


# ------------------------------------------------------------ the clean cell

@pytest.fixture(scope="module")
def extracted():
    from yokededge import layout  # yokededge.layout; its absence fails these tests
    d = _fresh("clean")
    gds = layout.build(CELL, out_dir=d / "gds")
    return ex.extract(gds, CELL, d / "ext")


@pytest.fixture(scope="module")
def clean_result(extracted):
    res = simgate.gate(CELL, extracted, OUT / "clean" / "sim")
    (OUT / "clean" / "report.txt").write_text(res.report() + "\n")
    print(res.report())
    return res


def test_there_are_cells():
    assert CELLS and CELL in CELLS, (CELLS, CELL)


@pytest.mark.parametrize("cell", CELLS)
def test_clean_cell_passes_at_typ_and_slow(cell, request):
    if cell == CELL:                    # its run also holds the storage-node levels
        res = request.getfixturevalue("clean_result")
    else:
        from yokededge import layout
        d = _fresh(f"clean_{cell}")
        netlist = ex.extract(layout.build(cell, out_dir=d / "gds"), cell, d / "ext")
        res = simgate.gate(cell, netlist, d / "sim", storage_nodes=False)
        print(res.report())
    assert [c.corner for c in res.corners] == ["typ", "slow"]
    assert res.passed, res.report()
    for c in res.corners:
        assert c.verdict.compared["rise"] >= 20 and c.verdict.compared["fall"] >= 20


def test_storage_node_levels_recorded(clean_result):
    for c in clean_result.corners:
        vdd = kit.CORNERS[c.corner]["vdd"]
        assert set(c.storage) == {"N1", "N3"}
        for lv in c.storage.values():
            assert lv["pass_windows"] > 0 and lv["hold_windows"] > 0
            assert 0.2 * vdd < lv["pass_max_v"] < 1.1 * vdd
            assert 0.5 * vdd < lv["hold_max_v"] < 1.1 * vdd


# ------------------------------------------------------------ the storage-node report (section 4.1)

REPORT = f"reports/{CELL}_storage_nodes.md"
_NUM = re.compile(r"-?\d+(?:\.\d+)?")


def report_mismatches(committed: str, fresh: str) -> list[str]:
    """The committed storage-node report against a fresh one: the same text
    with every number taken out, bit counts equal, levels within 1% or 2 mV."""
    a, b = committed.splitlines(), fresh.splitlines()
    if len(a) != len(b):
        return [f"{len(a)} lines committed vs {len(b)} regenerated"]
    out = []
    for k, (x, y) in enumerate(zip(a, b), 1):
        if _NUM.sub("#", x) != _NUM.sub("#", y):
            out.append(f"line {k}: {x!r} vs {y!r}")
            continue
        for u, v in zip(_NUM.findall(x), _NUM.findall(y)):
            if "." not in u and "." not in v:
                if u != v:
                    out.append(f"line {k}: {u} vs {v}")
            elif abs(float(u) - float(v)) > max(0.01 * abs(float(v)), 0.002):
                out.append(f"line {k}: {u} vs {v}")
    return out


def test_storage_node_report_equals_regenerated(clean_result):
    """The committed report (the commit under test) against the one this
    gate's own simulation of the extracted cell gives at typ and slow."""
    fresh = simgate.storage_report(clean_result)
    errs = report_mismatches(kit.committed_text(REPORT), fresh)
    assert errs == [], "\n".join(errs)


@pytest.mark.parametrize("old,new,fails", [
    ("| typ | 1.20 | N1 | 1.188 |", "| typ | 1.20 | N1 | 1.199 |", False),    # +0.9%: within 1%
    ("| typ | 1.20 | N1 | 1.188 |", "| typ | 1.20 | N1 | 1.201 |", True),     # +1.1%
    ("| typ | 1.20 | N1 | 1.188 |", "| typ | 1.20 | N1 | 1.175 |", True),     # -1.1%
    ("| slow | 1.08 | N3 | 0.546 |", "| slow | 1.08 | N3 | 0.540 |", True),   # 1.1% (6 mV)
    ("| typ | pass | 23, 22 | 0 |", "| typ | pass | 23, 21 | 0 |", True),      # a bit count
    ("| slow | pass |", "| slow | FAIL |", True),                              # the verdict
], ids=["inside", "above", "below", "slow-node", "bit-count", "verdict"])
def test_storage_node_report_limits(old, new, fails):
    text = kit.committed_text(REPORT)
    assert old in text, old
    assert report_mismatches(text.replace(old, new, 1), text) != [] if fails else \
        report_mismatches(text.replace(old, new, 1), text) == []


def test_storage_node_report_row_missing_fails():
    text = kit.committed_text(REPORT)
    cut = "\n".join(ln for ln in text.splitlines() if not ln.startswith("| slow | 1.08 | N3")) + "\n"
    assert report_mismatches(cut, text)


def test_d_clk_swapped_fails_the_gate():
    from yokededge import layout
    d = _fresh("d_clk_swapped")
    copy = _patched_cell_copy(FAULTS / "d_clk_swapped.patch", d)
    gds = layout.build(CELL, cell_dir=copy, out_dir=d / "gds")
    netlist = ex.extract(gds, CELL, d / "ext", cdl=copy / f"{CELL}.cdl")
    res = simgate.gate(CELL, netlist, d / "sim", storage_nodes=False)
    assert not res.passed
    assert all(c.verdict.mismatches for c in res.corners), res.report()


def test_posedge_only_model_fails_the_gate(extracted):
    d = _fresh("posedge_only")
    copy = _patched_cell_copy(MODEL_FAULTS / "posedge_only.patch", d)
    # the faulty model itself: it departs from the stimulus on falling edges only
    st = stimulus.load("gate_mix")
    q = simgate.verilog_expected(copy / f"{CELL}.v", CELL, st, d / "model")
    wrong = {st.edge_kind(i) for i in range(simgate.SKIP_BITS, len(st.bits)) if q[i] != st.bits[i]}
    assert wrong == {"fall"}
    res = simgate.gate(CELL, extracted, d / "sim", model=copy / f"{CELL}.v", storage_nodes=False)
    assert not res.passed
    for c in res.corners:
        assert any(kind == "fall" for _i, kind, _e, _g in c.verdict.mismatches), c.verdict.summary()


# ------------------------------------------------------------ garbled inputs

def test_empty_netlist_fails():
    d = _fresh("empty_netlist")
    (d / "x.spice").write_text("")
    with pytest.raises(ex.ExtractError):
        simgate.gate(CELL, d / "x.spice", d / "sim")


def test_netlist_missing_a_port_fails(extracted):
    d = _fresh("missing_port")
    lines = extracted.read_text().splitlines()
    for n, line in enumerate(lines):
        if line.lower().startswith(".subckt"):
            tok = line.split()
            assert "D" in tok
            tok.remove("D")
            lines[n] = " ".join(tok)
    (d / "x.spice").write_text("\n".join(lines) + "\n")
    with pytest.raises(simgate.GateError, match="lacks port"):
        simgate.gate(CELL, d / "x.spice", d / "sim", storage_nodes=False)


def _path_without(tool: str, folder: Path) -> str:
    bare = folder / "bin"
    bare.mkdir()
    for name in ("ngspice", "iverilog", "vvp", "magic"):
        if name != tool:
            os.symlink(kit.tool(name), bare / name)
    return str(bare)


@pytest.mark.parametrize("tool", ["iverilog", "ngspice"])
def test_missing_tool_fails(extracted, tool, monkeypatch):
    d = _fresh(f"no_{tool}")
    monkeypatch.setenv("PATH", _path_without(tool, d))
    with pytest.raises(kit.KitError, match=tool):
        simgate.gate(CELL, extracted, d / "sim", corners=("typ",), storage_nodes=False)


def test_missing_model_fails(extracted):
    d = _fresh("no_model")
    with pytest.raises(simgate.GateError, match="Verilog model missing"):
        simgate.gate(CELL, extracted, d / "sim", model=d / "none.v", storage_nodes=False)


def test_model_that_does_not_compile_fails(extracted):
    d = _fresh("bad_model")
    (d / "bad.v").write_text("module yo_detff_yu12_1 (Q, CLK, D); output Q endmodule\n")
    with pytest.raises(simgate.GateError, match="iverilog failed"):
        simgate.gate(CELL, extracted, d / "sim", model=d / "bad.v", storage_nodes=False)


def test_no_corners_fails(extracted):
    with pytest.raises(simgate.GateError, match="no corners"):
        simgate.gate(CELL, extracted, _fresh("no_corners"), corners=())


# ------------------------------------------------------------ the Verilog model

def test_model_captures_on_both_edges():
    st = stimulus.load("gate_mix")
    q = simgate.verilog_expected(kit.CELLS / CELL / f"{CELL}.v", CELL, st, _fresh("model"))
    assert q == st.bits


def test_model_has_liberty_specify_markers():
    text = (kit.CELLS / CELL / f"{CELL}.v").read_text()
    begin, end = "// specify from Liberty: begin", "// specify from Liberty: end"
    assert text.count(begin) == 1 and text.count(end) == 1 and text.index(begin) < text.index(end)
    block = text[text.index(begin):text.index(end)]
    for name in ("tCLKQ_rise_r", "tCLKQ_rise_f", "tCLKQ_fall_r", "tCLKQ_fall_f"):
        assert f"specparam {name} =" in block
    assert "always @(posedge CLK or negedge CLK)" in text


# ------------------------------------------------------------ capture criterion

VDD = 1.2


def _levels_wave(stim, values):
    """A synthetic Q: value i held from just after edge i to sample i."""
    t, v = [0.0], [values[0]]
    for i, val in enumerate(values):
        a = stim.edge_time(i) * 1e-12 + 1e-12
        b = stim.sample_time(i) * 1e-12 + 1e-12
        t += [a, b]
        v += [val, val]
    return np.array(t), np.array(v)


def _verdict(values, stim=None):
    stim = stim or stimulus.Stimulus("synthetic", "1010110010")
    t, v = _levels_wave(stim, values)
    times = np.array([stim.sample_time(i) for i in range(len(stim.bits))]) * 1e-12
    got = "".join(simgate.level(x, VDD) for x in simgate.sample(t, v, times))
    return simgate.judge(got, stim.bits, stim)


def _rails(bits):
    return [VDD if b == "1" else 0.0 for b in bits]


def test_clean_rails_pass():
    assert _verdict(_rails("1010110010")).passed


@pytest.mark.parametrize("bit,off,passes", [
    ("1", 0.099, True), ("1", 0.101, False),
    ("0", 0.099, True), ("0", 0.101, False),
])
def test_ten_percent_limit_each_side(bit, off, passes):
    bits = "1010110010"
    i = next(k for k in range(2, len(bits)) if bits[k] == bit)
    values = _rails(bits)
    values[i] = VDD * (1 - off) if bit == "1" else VDD * off
    v = _verdict(values)
    assert v.passed is passes
    if not passes:
        assert [m[0] for m in v.mismatches] == [i]


def test_one_bad_bit_among_many_fails():
    stim = stimulus.load("gate_mix")
    values = _rails(stim.bits)
    values[30] = VDD * 0.5
    v = _verdict(values, stim)
    assert not v.passed and [m[0] for m in v.mismatches] == [30]
    assert v.compared["rise"] + v.compared["fall"] == len(stim.bits) - 2


def test_first_two_bits_not_judged_third_is():
    values = _rails("1010110010")
    values[0] = values[1] = VDD * 0.5
    assert _verdict(values).passed
    values[2] = VDD * 0.5
    assert not _verdict(values).passed


def test_wrong_level_on_rail_fails():
    values = _rails("1010110010")
    values[5] = VDD - values[5]
    assert not _verdict(values).passed


def test_unknown_model_value_fails():
    stim = stimulus.Stimulus("synthetic", "1010110010")
    got = stim.bits
    assert not simgate.judge(got, got[:4] + "x" + got[5:], stim).passed


def test_no_falling_edge_compared_fails():
    stim = stimulus.Stimulus("short", "101")
    assert not simgate.judge("101", "101", stim).passed


def test_sample_outside_waveform_fails():
    with pytest.raises(simgate.GateError, match="outside the waveform"):
        simgate.sample([0.0, 1e-9], [0.0, 0.0], [2e-9])


# ------------------------------------------------------------ the stimuli

def test_committed_stimuli_equal_regenerated():
    d = _fresh("stimuli")
    fresh = {p.name: p.read_text() for p in stimulus.write_all(d)}
    committed = {p.name: p.read_text() for p in stimulus.STIM_DIR.glob("*")}
    assert committed == fresh


def test_stimulus_patterns_and_activities():
    by_name = {s.name: s for s in stimulus.stimuli()}
    for pattern, activity in stimulus.PATTERNS.items():
        st = by_name[f"pattern_{pattern}"]
        assert len(st.bits) == 16 and st.bits == pattern * 2 and st.activity() == activity
    assert all(p in stimulus.GATE_MIX for p in stimulus.PATTERNS)


def test_gate_stimulus_exercises_both_edges_both_ways():
    st = stimulus.load("gate_mix")
    seen = set()
    for i in range(simgate.SKIP_BITS, len(st.bits)):
        seen.add((st.edge_kind(i), st.bits[i]))
        if st.bits[i] != st.bits[i - 1]:
            seen.add((st.edge_kind(i), st.bits[i - 1] + "->" + st.bits[i]))
    assert seen == {(k, x) for k in ("rise", "fall") for x in ("0", "1", "0->1", "1->0")}


def test_stimulus_timing():
    st = stimulus.load("gate_mix")
    assert (st.bit_ps, st.edge_ps) == (1000, 100)  # 1 Gb/s: a 500 MHz DETFF clock, 100 ps edges
    clk = simgate._crossings(st.clock_points())
    highs = [b - a for (a, la), (b, _lb) in zip(clk, clk[1:]) if la == 1]
    lows = [b - a for (a, la), (b, _lb) in zip(clk, clk[1:]) if la == 0]
    assert set(highs) == set(lows) == {1000}  # 50% duty, period 2 ns
    edges = [t for t, _l in clk]
    for t, _l in simgate._crossings(st.data_points()):
        k = next(j for j, e in enumerate(edges) if e > t)
        assert t - edges[k - 1] == edges[k] - t  # midway between two capturing edges
    for i in range(len(st.bits)):  # Q sampled just before the next capturing edge's ramp starts
        assert edges[i] < st.sample_time(i) == edges[i + 1] - st.edge_ps // 2


def test_garbled_stimulus_fails():
    good = stimulus.load("gate_mix").text()
    with pytest.raises(ValueError):
        stimulus.parse(good.replace("bits 1010", "bits 10x0"))
    with pytest.raises(ValueError):
        stimulus.parse(good.replace("edge_ps 100\n", ""))
    with pytest.raises(ValueError):
        stimulus.parse(good + "stray line\n")
    with pytest.raises(FileNotFoundError):
        stimulus.load("no_such_stimulus")


@pytest.mark.parametrize("typ_ok,slow_ok", [(True, True), (True, False), (False, True), (False, False)])
def test_one_corner_failing_fails_the_gate(typ_ok, slow_ok):
    """The gate runs over corners: one corner failing while the other passes
    fails it, whichever corner it is; no corners at all is no pass."""
    def corner(name, ok):
        v = simgate.Verdict(ok, {"rise": 1, "fall": 1}, [] if ok else [(2, "rise", "1", "0")], "", "")
        return simgate.CornerResult(name, v, 0.0)
    res = simgate.GateResult(CELL, [corner("typ", typ_ok), corner("slow", slow_ok)])
    assert res.passed == (typ_ok and slow_ok)
    assert not simgate.GateResult(CELL, []).passed


# ------------------------------------------------------------ greatest and least on unequal inputs

@pytest.mark.parametrize("order", ["first_high", "last_high"])
def test_storage_levels_take_the_greatest_and_least_in_both_orders(order):
    """holding_one_levels on a made-up wave of N1 (captured on rising edges):
    two hold windows at unequal levels, and two pass windows at unequal levels,
    in both orders: the hold maximum is the higher window's, the hold minimum
    the lower window's, the pass maximum the higher pass window's."""
    st = stimulus.load("gate_mix")
    holds = [i for i in range(simgate.SKIP_BITS, len(st.bits))
             if st.edge_kind(i) == "rise" and st.bits[i] == "1"]
    passes = [i for i in holds if st.bits[i - 1] == "0"]
    assert len(holds) >= 2 and len(passes) >= 2, (holds, passes)
    t_ps = np.arange(0, st.edge_time(len(st.bits)) + 1000, 1.0)
    v = np.full_like(t_ps, 0.3)
    hi, lo = (1.15, 0.95) if order == "first_high" else (0.95, 1.15)
    for k, i in enumerate(holds):
        level = hi if k == 0 else lo if k == 1 else 1.05
        v[(t_ps >= st.edge_time(i)) & (t_ps <= st.sample_time(i))] = level
    p_hi, p_lo = (0.62, 0.55) if order == "first_high" else (0.55, 0.62)
    for k, i in enumerate(passes):
        a, b = st.edge_time(i) - st.bit_ps // 2, st.edge_time(i) - st.edge_ps // 2
        v[(t_ps >= a) & (t_ps <= b)] = p_hi if k == 0 else p_lo if k == 1 else 0.58
    got = simgate.holding_one_levels(t_ps * 1e-12, v, st, "N1")
    assert got["hold_max_v"] == 1.15 and got["hold_min_v"] == 0.95, got
    assert got["pass_max_v"] == 0.62, got
    assert got["hold_windows"] == len(holds) and got["pass_windows"] == len(passes), got
