"""Accuracy of the characterisation method (the specification, sections 6.1
and 7.5): the method the Liberty is made with (yokededge.charlib.FAST: one
ngspice session per worker, no initial Newton iteration at the operating
point, the setup, hold and pulse-width searches of near_search) against the
method it replaced (charlib.FINE: a fresh ngspice per run and the whole bracket
bisected), on a fixed set of points of every table type at typ and slow.

Each figure must lie within 1% or 0.5 ps (times) and 1% (energy, leakage,
capacitance) of the reference: liberty.within, the rule of the Liberty
regeneration gate. The reference bisects by 14 steps instead of FINE's 12, so
that its own resolution (3.5 ns / 2**14 = 0.21 ps) stays inside the 0.5 ps.
FAST's time step was chosen here: at 5 ps every point passes; at 10 ps (the
planted patch tests/cases/charlib_faults/coarse_step.patch, applied to a copy
of charlib.py) the hold with D falling at its slowest slew moves by about
3 ps at typ, past 1%, and the test must fail.

The points are the corners of each table, fixed here; none is drawn at
random. This is a check of the method, one of the gate's own cases: it runs
once, on one DETFF, yo_detff_yu12_1 (the specification, section 7, opening
paragraph)."""
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest
from conftest import patched_module

from yokededge import charlib, kit, layout, liberty

CELL = "yo_detff_yu12_1"
CORNERS = kit.CI_CORNERS
PATCHES = Path(__file__).parent / "cases" / "charlib_faults"
REFERENCE = charlib.FINE._replace(name="fine14", bisect_steps=14)

# (slew ns, load pF) of the delay points: delay, transition and the internal
# energy of Q (every point), of CLK (smallest load) and of D (smallest slew and load)
DELAY_POINTS = [(charlib.SLEWS[0], charlib.LOADS[0]), (charlib.SLEWS[-1], charlib.LOADS[0]),
                (charlib.SLEWS[-1], charlib.LOADS[-1])]
# (kind, CLK rising, D rising, D slew, CLK slew): each kind, both edges, both D directions,
# the smallest and the largest slews
CONSTRAINT_POINTS = [
    ("setup", True, False, charlib.CON_SLEWS[0], charlib.CON_SLEWS[1]),
    ("setup", False, True, charlib.CON_SLEWS[-1], charlib.CON_SLEWS[-1]),
    ("hold", True, False, charlib.CON_SLEWS[-1], charlib.CON_SLEWS[0]),
    ("hold", False, True, charlib.CON_SLEWS[0], charlib.CON_SLEWS[-1]),
]
MPW_POINTS = [(True, charlib.SLEWS[0]), (False, charlib.SLEWS[2])]
LEAK_POINTS = [(1, 1, 0), (0, 0, 1)]


def _is_time(name: str) -> bool:
    return name.split()[0] in ("delay", "transition", "setup", "hold", "mpw")


def figures(mod, method, corner: str, net) -> dict:
    """Every figure of the fixed points at one corner by `method` of module
    `mod` (charlib or a planted copy), keyed by a name that says what it is."""
    vdd = kit.CORNERS[corner]["vdd"]
    jobs = {}
    with ThreadPoolExecutor(max_workers=mod.workers()) as pool:
        for s, ld in DELAY_POINTS:
            jobs[("delay", s, ld)] = pool.submit(mod.delay_point, corner, CELL, net, s, ld, method)
        for pt in CONSTRAINT_POINTS:
            jobs[pt] = pool.submit(mod.constraint, corner, CELL, net, *pt, method)
        for high, s in MPW_POINTS:
            jobs[("mpw", high, s)] = pool.submit(mod.min_pulse, corner, CELL, net, high, s, method)
        for st in LEAK_POINTS:
            jobs[("leak",) + st] = pool.submit(mod.leakage_state, corner, CELL, net, *st, method)
        jobs[("caps",)] = pool.submit(mod.pin_caps, corner, CELL, net, method)
        try:
            res = {k: f.result() for k, f in jobs.items()}
        finally:
            mod.close_sessions()
    out = {}
    for s, ld in DELAY_POINTS:
        arcs, energy = res[("delay", s, ld)]
        for (cr, qr), (dly, tr) in arcs.items():
            tag = f"CLK {'rise' if cr else 'fall'} Q {'rise' if qr else 'fall'} slew {s} load {ld}"
            out[f"delay {tag}"] = dly
            out[f"transition {tag}"] = tr
        for qr in (True, False):
            out[f"power Q {'rise' if qr else 'fall'} slew {s} load {ld}"] = mod.q_power(energy, ld, vdd, qr)
        if ld == charlib.LOADS[0]:
            for cr in (True, False):
                out[f"power CLK {'rise' if cr else 'fall'} slew {s}"] = mod.clk_power(energy, cr)
        if (s, ld) == (charlib.SLEWS[0], charlib.LOADS[0]):
            for dr in (True, False):
                out[f"power D {'rise' if dr else 'fall'}"] = mod.d_power(energy, dr)
    for pt in CONSTRAINT_POINTS:
        out[f"{pt[0]} CLK {'rise' if pt[1] else 'fall'} D {'rise' if pt[2] else 'fall'} "
            f"dslew {pt[3]} cslew {pt[4]}"] = res[pt]
    for high, s in MPW_POINTS:
        out[f"mpw {'high' if high else 'low'} slew {s}"] = res[("mpw", high, s)]
    for st in LEAK_POINTS:
        out[f"leakage CLK={st[0]} D={st[1]} Q={st[2]}"] = res[("leak",) + st]
    for (pin, d), vals in res[("caps",)].items():
        out[f"capacitance {pin} {d}"] = max(vals)
    return out


def misses(fast: dict, ref: dict) -> list[str]:
    """Figures of `fast` farther from `ref` than 1% of `ref` (or 0.5 ps for a time), and
    names missing on either side."""
    if set(fast) != set(ref):
        return [f"names differ: {sorted(set(fast) ^ set(ref))}"]
    return [f"{k}: fast {fast[k]:.6g} vs reference {ref[k]:.6g}"
            for k in sorted(ref) if not liberty.within(fast[k], ref[k], _is_time(k))]


@pytest.fixture(scope="module")
def nets():
    gds = charlib.gds_path(CELL)
    if not gds.is_file() or kit.older_than_sources(gds):
        print(f"layout {CELL}: wrote {layout.build(CELL)}")
    root = kit.build_dir("test_charlib_accuracy")
    text, ports = charlib.netlist(CELL, "extracted")
    return {c: (text, ports, root / c) for c in CORNERS}


@pytest.fixture(scope="module")
def reference(nets):
    return {c: figures(charlib, REFERENCE, c, nets[c]) for c in CORNERS}


@pytest.fixture(scope="module")
def fast(nets):
    return {c: figures(charlib, charlib.FAST, c, nets[c]) for c in CORNERS}


@pytest.mark.parametrize("corner", CORNERS)
def test_fast_method_matches_the_fine_method(fast, reference, corner):
    got = misses(fast[corner], reference[corner])
    assert got == [], "\n".join(got)


def test_every_table_type_is_compared(reference):
    kinds = {k.split()[0] for r in reference.values() for k in r}
    assert kinds == {"delay", "transition", "setup", "hold", "mpw", "power", "leakage",
                     "capacitance"}


def load_planted(patch: Path, scratch: Path):
    """charlib.py with `patch` applied, as module yokededge.planted_<stem> (a
    copy; the product is not touched). The patch must say it is a deliberate test bug."""
    head = patch.read_text().splitlines()[:3]
    assert any("deliberate test bug" in ln.lower() for ln in head), patch
    return patched_module(Path(charlib.__file__), patch, scratch, f"planted_{patch.stem}")


def test_coarser_step_fails(nets, reference, scratch):
    """The planted patch sets FAST's step to 10 ps: some figure leaves the tolerance."""
    mod = load_planted(PATCHES / "coarse_step.patch", scratch)
    assert mod.FAST.maxstep == "10p"
    nets10 = {c: (n[0], n[1], Path(str(n[2]) + "_coarse")) for c, n in nets.items()}
    got = [m for c in CORNERS for m in misses(figures(mod, mod.FAST, c, nets10[c]), reference[c])]
    assert got, "the 10 ps step passed the accuracy test"


# ---------------------------------------------------------------- the comparison itself

def test_misses_just_past_each_limit():
    t, e = "hold CLK rise D fall dslew 0.6 cslew 0.02", "power Q rise slew 0.02 load 0.001"
    ref = {t: 0.2, e: 0.03, "delay x": 0.02}
    ok = {t: 0.2 * 1.0099, e: 0.03 * 0.9901, "delay x": 0.02 + 0.00049}
    assert misses(ok, ref) == []
    for k, v in [(t, 0.2 * 1.0101), (t, 0.2 * 0.9899), (e, 0.03 * 1.0102), (e, 0.03 * 0.9898),
                 ("delay x", 0.02 + 0.00051), ("delay x", 0.02 - 0.00051)]:
        bad = dict(ok)
        bad[k] = v
        assert len(misses(bad, ref)) == 1, (k, v)
    # energy has no 0.5 ps floor: 0.5e-3 off a 0.02 pJ figure fails
    assert misses({e: 0.0205}, {e: 0.02})
    assert misses({t: 0.2}, {t: 0.2, e: 0.03})       # a figure missing is a miss


def test_patch_is_marked():
    for patch in PATCHES.glob("*.patch"):
        head = patch.read_text().splitlines()[:3]
        assert any("deliberate test bug" in ln.lower() for ln in head), patch
