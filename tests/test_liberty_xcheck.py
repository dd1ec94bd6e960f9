"""Independent cross-check of the committed Liberty of yo_detff_yu12_1 (the
specification, sections 6, 6.1 and 7.5: each Liberty entry type is compared
with an independent simulation tightly enough to catch a factor of 2, a
swapped edge or sense, and min for max).

The benches are the decks in tests/cases/xcheck/, run on the Magic-extracted
netlist of the committed layout (built and extracted under build/xcheck/) by
yokededge/xcheck.py, which shares no code with yokededge/charlib.py: its own
stimuli, .meas statements for every figure, and fixed-step sweeps (a coarse
grid, then finer grids inside the bracket) where charlib bisects. One table
point per entry type, at typ; the benches without a sweep (delay, transition,
pin capacitance, leakage, internal power) also at slow, where they are cheap:
- cell_rise and cell_fall of the rising_edge and falling_edge arcs at CLK slew
  1.0 ns, load 0.0115 pF (tests/test_liberty.py covers falling_edge cell_rise
  at 0.15 ns, 0.0115 pF; it is repeated here at this point, where the four arcs
  lie far apart);
- rise_transition and fall_transition of both arcs at 1.0 ns, 0.001 pF;
- setup_rising (rise_constraint), setup_falling (fall_constraint), hold_rising
  (rise_constraint), hold_falling (fall_constraint) at D slew 0.02 ns, CLK slew
  0.6 ns. Criterion (section 6.1): the D-to-CLK offset at which the CLK-Q delay
  grows 10% above its value at the longest offset of the sweep (setup 2.0 ns,
  hold 1.5 ns), or capture fails; the figure is the smallest grid offset from
  which every larger grid offset passes, to 5 ps;
- min_pulse_width high (rise_constraint) and low (fall_constraint) at CLK slew
  0.02 ns: the larger over D=0 and D=1 of the narrowest passing pulse, to 5 ps;
- rise_capacitance, fall_capacitance and capacitance of CLK and D: charge
  through a 0 V series source over VDD, less the same meter with no pin, the
  larger over the other input's state (0.15 ns slew);
- leakage_power of !CLK&!D&Q and CLK&D&Q (Q=1, settled: equal at 0.5 and 1 us)
  and of !CLK&!D&!Q, CLK&!D&!Q and CLK&D&!Q (Q=0: they still drift, so the
  same hold as the Liberty header names, the mean over 900-1000 ns after the
  state is set; entered by 0.02 ns-slew edges with the time step held at 5 ps
  or less across them, see tests/cases/xcheck/leakage.sp);
- rise_power and fall_power of Q at CLK slew 0.15 ns, load 0.0115 pF: VDD
  energy over a capturing edge, the mean of the rising- and falling-edge
  captures, less C*VDD^2 on a Q rise (the Liberty header's definition).

Every check has planted copies (tests/cases/xcheck/plant.py): the entry times
2, and its swapped edge, sense, setup/hold or high/low where those exist. Where
a swap moves the entry by less than the tolerance it cannot be caught; those
cases are listed in NOT_CATCHABLE and checked to be so, not claimed.

Mismatches this file found when it was first run, and what changed in
yokededge/charlib.py after them (the comparisons and tolerances here were not
changed):
- leakage CLK&!D&!Q and CLK&D&!Q at typ and slow were 10 to 15 times this
  bench's: charlib's leakage runs took a 2 ns maximum step across the edges
  that set the state, which left the upper storage node at 0.27 V instead of
  0.16 V (typ, CLK&!D&!Q). charlib now forces 5 ps time points around those
  edges.
- slow Q rise_power was 27% above this bench's: charlib's Q window began 2.0 ns
  before the CLK edge, after D's move, and counted the 4.6 to 5.4 fJ that D's
  move draws through the transparent latch. charlib's CLK and D windows now
  meet at the start of the CLK ramp."""
import importlib.util
import re
import time

import pytest

from yokededge import kit, liberty, spice, xcheck

CELL = xcheck.CELL
CORNERS = ["typ", "slow"]           # sweeps (setup, hold, pulse width) at typ only
PLANT_PATH = kit.ROOT / "tests" / "cases" / "xcheck" / "plant.py"
SLEW_D, LOAD_D = 1.0, 0.0115        # delay point
SLEW_T, LOAD_T = 1.0, 0.001         # transition point (the arcs' transitions differ most here)
SLEW_P, LOAD_P = 0.15, 0.0115       # internal power point
CON_DSLEW, CON_CSLEW = 0.02, 0.6    # setup/hold point (D slew, CLK slew)
MPW_SLEW = 0.02                     # pulse width point (both widths above the ramp limit)
CON_POINTS = {("setup", True, True): (CON_DSLEW, CON_CSLEW),
              ("setup", False, False): (CON_DSLEW, CON_CSLEW),
              ("hold", True, True): (CON_DSLEW, CON_CSLEW),
              ("hold", False, False): (CON_DSLEW, CON_CSLEW)}
MPW_POINTS = {True: MPW_SLEW, False: MPW_SLEW}


def load_plant():
    spec = importlib.util.spec_from_file_location("xcheck_plant", PLANT_PATH)
    mod = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(mod)
    return mod


plant = load_plant()


def committed_text(corner: str) -> str:
    """The Liberty of the commit under test, from git (`make` rewrites the
    work tree's copy); raises when it is not committed."""
    return kit.committed_text(f"cells/{CELL}/{CELL}_{corner}.lib")


# ---------------------------------------------------------------- tolerances, with reasons

def tol_bench(t):
    """Delays and transitions: 5% or 2 ps, the larger (the specification's own
    bench tolerance, section 7.5). Both benches use linear ramps with the same
    20-80% slew and measure with the same thresholds."""
    return max(0.05 * abs(t), 0.002)


def tol_sweep(t):
    """Setup, hold, pulse width: 10% or 15 ps, the larger. The figure moves in
    5 ps grid steps (charlib's bisection ends within 1 ps), and the 10%-growth
    edge sits where CLK-Q rises slowly with the offset, so a small difference
    in CLK-Q between the benches moves it further than it moves a delay; a
    factor of 2 moves it by 100%."""
    return max(0.10 * abs(t), 0.015)


def tol_cap(t):
    """Pin capacitance: 5%. The same meter reads a 10 fF capacitor to 0.1%."""
    return 0.05 * abs(t)


def tol_leak(t):
    """Leakage: 10%. The Q=0 states drift (their 0.5 us figures are up to 1.7
    times the 1 us ones) and the two benches set the state about 1.5 ns apart;
    the Q=1 figures of this deck moved by 4% (348 to 362 pA at typ) between
    runs with four and five instances or tighter abstol/reltol, currents near
    ngspice's default abstol of 1 pA."""
    return 0.10 * abs(t)


def tol_power(t):
    """Internal power: 10%. Both take the VDD energy over a capturing edge less
    C*VDD^2 on a Q rise, over different windows (here 0.5 ns before to 2 ns
    after the edge; charlib 2.0 ns before to 4.45 ns after), which moved the
    typ figures by 1% (rise) and 3% (fall)."""
    return 0.10 * abs(t)


# ---------------------------------------------------------------- where each entry is

def _index(values, x):
    hits = [k for k, v in enumerate(values) if abs(v - x) < 1e-12]
    if len(hits) != 1:
        raise liberty.LibertyError(f"{x} is not an index point of {values}")
    return hits[0]


def table_at(pin, group, table, x1, x2=None):
    """find(lib) -> (table group, "values", flat index) of one table entry;
    group is a timing_type or "internal_power"."""
    def find(lib):
        p = liberty.pin(liberty.cell_group(lib, CELL), pin)
        if group == "internal_power":
            gs = p.groups("internal_power")
            if len(gs) != 1:
                raise liberty.LibertyError(f"pin {pin}: {len(gs)} internal_power groups")
            g = gs[0]
        else:
            g = liberty.timing(p, group)
        ts = g.groups(table)
        if len(ts) != 1:
            raise liberty.LibertyError(f"{pin}/{group}: {len(ts)} {table} tables")
        t = ts[0]
        k1 = _index(liberty.numbers(t.attr("index_1")), x1)
        if x2 is None:
            return t, "values", k1
        i2 = liberty.numbers(t.attr("index_2"))
        return t, "values", k1 * len(i2) + _index(i2, x2)
    return find


def pin_attr(pin, attr):
    def find(lib):
        return liberty.pin(liberty.cell_group(lib, CELL), pin), attr, 0
    return find


def leakage_of(when):
    def find(lib):
        gs = [g for g in liberty.cell_group(lib, CELL).groups("leakage_power")
              if g.attr("when") == when]
        if len(gs) != 1:
            raise liberty.LibertyError(f"{len(gs)} leakage_power groups for {when}")
        return gs[0], "value", 0
    return find


def value(text: str, find) -> float:
    g, name, k = find(liberty.parse(text))
    nums = liberty.numbers(g.attr(name))
    if nums is None:
        raise liberty.LibertyError(f"{name} is not numeric")
    return nums[k]


# ---------------------------------------------------------------- the checks

# DELIBERATE TEST BUGS (the edits themselves are in tests/cases/xcheck/plant.py):
# each is applied by _planted() to a copy of the committed Liberty only.
def _swap(a, b):
    return lambda text: plant.swap(text, a, b)


EDGE = _swap("timing_type : rising_edge;", "timing_type : falling_edge;")
SETUP_EDGE = _swap("timing_type : setup_rising;", "timing_type : setup_falling;")
HOLD_EDGE = _swap("timing_type : hold_rising;", "timing_type : hold_falling;")
SETUP_HOLD_R = _swap("timing_type : setup_rising;", "timing_type : hold_rising;")
SETUP_HOLD_F = _swap("timing_type : setup_falling;", "timing_type : hold_falling;")
CON_SENSE = _swap("rise_constraint (", "fall_constraint (")      # also MPW high/low
CELL_SENSE = _swap("cell_rise (", "cell_fall (")
TR_SENSE = _swap("rise_transition (", "fall_transition (")
CAP_SENSE = _swap("rise_capacitance :", "fall_capacitance :")
POWER_SENSE = _swap("rise_power (", "fall_power (")
LEAK_Q = _swap('when : "!CLK&!D&Q";', 'when : "!CLK&!D&!Q";')


def min_for_max(pin):
    """DELIBERATE TEST BUG for a copy: the pin's capacitance written as the
    smaller of rise and fall."""
    def edit(text):
        p = liberty.pin(liberty.cell_group(liberty.parse(text), CELL), pin)
        low = min(float(p.attr("rise_capacitance")), float(p.attr("fall_capacitance")))
        return plant.set_attr(text, pin_attr(pin, "capacitance"), low)
    return edit


def measured_delay(arc, table):
    return lambda r: r[("delay",)][(arc, table)]


def measured_power(q_rise):
    def get(r):
        d = r[("delay",)]
        e = sum(d[(arc, "rise_energy" if q_rise else "fall_energy")]
                for arc in ("rising_edge", "falling_edge")) / 2
        vdd = r[("vdd",)]
        return e - (LOAD_P * vdd * vdd if q_rise else 0.0)
    return get


def measured_cap(pin, which):
    def get(r):
        c = r[("pincap",)]
        if which == "capacitance":
            return max(c[(pin, "rise")] + c[(pin, "fall")])
        return max(c[(pin, which.split("_")[0])])
    return get


# name: (find, measured(results), tolerance, {plant name: edit})
CHECKS = {}
for _arc, _edge_other in (("rising_edge", "falling_edge"), ("falling_edge", "rising_edge")):
    for _t in ("cell_rise", "cell_fall"):
        CHECKS[f"{_arc} {_t}"] = (table_at("Q", _arc, _t, SLEW_D, LOAD_D), measured_delay(_arc, _t),
                                  tol_bench, {"edge": EDGE, "sense": CELL_SENSE})
    for _t in ("rise_transition", "fall_transition"):
        CHECKS[f"{_arc} {_t}"] = (table_at("Q", _arc, _t, SLEW_T, LOAD_T), measured_delay(_arc, _t),
                                  tol_bench, {"edge": EDGE, "sense": TR_SENSE})
for _kind, _clk_rise, _edge, _sh in (("setup", True, SETUP_EDGE, SETUP_HOLD_R), ("setup", False, SETUP_EDGE, SETUP_HOLD_F),
                                      ("hold", True, HOLD_EDGE, SETUP_HOLD_R), ("hold", False, HOLD_EDGE, SETUP_HOLD_F)):
    _tt = f"{_kind}_{'rising' if _clk_rise else 'falling'}"
    _table = "rise_constraint" if _clk_rise else "fall_constraint"
    CHECKS[f"{_tt} {_table}"] = (
        table_at("D", _tt, _table, CON_DSLEW, CON_CSLEW),
        lambda r, k=("con", _kind, _clk_rise, _clk_rise): r[k]["value"], tol_sweep,
        {"edge": _edge, "sense": CON_SENSE, "setup/hold": _sh})
for _high, _t in ((True, "rise_constraint"), (False, "fall_constraint")):
    CHECKS[f"min_pulse_width {'high' if _high else 'low'}"] = (
        table_at("CLK", "min_pulse_width", _t, MPW_SLEW),
        lambda r, h=_high: max(r[("mpw", h, 0)], r[("mpw", h, 1)]), tol_sweep,
        {"high/low": CON_SENSE})
for _pin in ("CLK", "D"):
    for _a in ("rise_capacitance", "fall_capacitance"):
        CHECKS[f"{_pin} {_a}"] = (pin_attr(_pin, _a), measured_cap(_pin, _a), tol_cap,
                                  {"sense": CAP_SENSE})
    CHECKS[f"{_pin} capacitance"] = (pin_attr(_pin, "capacitance"),
                                     measured_cap(_pin, "capacitance"), tol_cap,
                                     {"min for max": min_for_max(_pin)})
for _w in ("!CLK&!D&Q", "CLK&D&Q", "!CLK&!D&!Q", "CLK&!D&!Q", "CLK&D&!Q"):
    CHECKS[f"leakage {_w}"] = (leakage_of(_w), lambda r, w=_w: r[("leakage",)][w], tol_leak,
                               {"Q=1/Q=0": LEAK_Q} if _w in ("!CLK&!D&Q", "!CLK&!D&!Q") else {})
for _qr, _t in ((True, "rise_power"), (False, "fall_power")):
    CHECKS[f"Q {_t}"] = (table_at("Q", "internal_power", _t, SLEW_P, LOAD_P),
                         measured_power(_qr), tol_power, {"sense": POWER_SENSE})

SWEPT = {n for n in CHECKS if "constraint" in n or n.startswith("min_pulse_width")}
CASES = [(c, n) for c in CORNERS for n in CHECKS if c == "typ" or n not in SWEPT]

# Swaps that move the entry by less than its tolerance, so that this bench
# cannot catch them: CLK rise_capacitance and fall_capacitance lie 1.3% apart
# at typ (0.00966 and 0.00954 pF) and 1.1% at slow (0.00932 and 0.00922 pF),
# within 5%; so do CLK's capacitance (the larger) and the smaller of the two.
NOT_CATCHABLE = {("CLK rise_capacitance", "sense"), ("CLK fall_capacitance", "sense"),
                 ("CLK capacitance", "min for max")}


# ---------------------------------------------------------------- benches

@pytest.fixture(scope="module")
def results():
    t0 = time.time()
    res = xcheck.run_all({"typ": (CON_POINTS, MPW_POINTS), "slow": ({}, {})})
    print(f"independent benches ran in {time.time() - t0:.0f} s")
    for c in res:
        res[c][("vdd",)] = kit.CORNERS[c]["vdd"]
    return res


def _report(name, got, want, tol):
    print(f"{name}: bench {got:.6g}, table {want:.6g}, tolerance {tol:.3g} "
          f"({100 * (got - want) / want:+.1f}%)" if want else f"{name}: {got} vs {want}")


@pytest.mark.parametrize("corner,name", CASES)
def test_entry_matches_independent_bench(results, corner, name):
    find, measured, tol, _ = CHECKS[name]
    want = value(committed_text(corner), find)
    got = measured(results[corner])
    _report(f"{corner} {name}", got, want, tol(want))
    assert abs(got - want) <= tol(want), (name, got, want)


PLANTS = [(c, n, p) for c, n in CASES for p in ["x2"] + list(CHECKS[n][3])]


def _planted(corner, name, kind) -> str:
    """A copy of the committed Liberty with one deliberate bug (plant.py)."""
    find, _, _, edits = CHECKS[name]
    text = committed_text(corner)
    bad = plant.scale(text, find, 2.0) if kind == "x2" else edits[kind](text)
    assert bad != text
    stem = re.sub(r"[^A-Za-z0-9_]+", "_", f"{corner}_{name}_{kind}")
    out = kit.build_dir("xcheck", "planted") / f"{stem}.lib"
    out.write_text(bad)
    return out.read_text()


@pytest.mark.parametrize("corner,name,kind", [p for p in PLANTS if p[1:] not in NOT_CATCHABLE])
def test_planted_copy_fails(results, corner, name, kind):
    find, measured, tol, _ = CHECKS[name]
    bad = value(_planted(corner, name, kind), find)
    got = measured(results[corner])
    assert abs(got - bad) > tol(bad), f"{kind} plant not caught: bench {got}, planted {bad}"


@pytest.mark.parametrize("corner,name,kind", [p for p in PLANTS if p[1:] in NOT_CATCHABLE])
def test_swap_too_small_to_catch(results, corner, name, kind):
    """Documents a limit, not a pass: this swap stays within the tolerance."""
    find, measured, tol, _ = CHECKS[name]
    bad = value(_planted(corner, name, kind), find)
    assert abs(measured(results[corner]) - bad) <= tol(bad)


# ---------------------------------------------------------------- the benches themselves

@pytest.mark.parametrize("corner", CORNERS)
def test_pin_meter_reads_the_reference_capacitor(results, corner):
    c = results[corner][("pincap",)]
    assert all(abs(x - 0.010) <= 0.001 * 0.010 for x in c["reference_pf"]), c["reference_pf"]


@pytest.mark.parametrize("corner", CORNERS)
def test_leakage_q1_states_settled(results, corner):
    lk = results[corner][("leakage",)]
    for w in ("!CLK&!D&Q", "CLK&D&Q"):
        assert abs(lk[w] - lk[w + " at 0.5 us"]) <= 0.01 * lk[w], (w, lk)


def test_constraint_reference_delay_is_a_capture(results):
    for key in CON_POINTS:
        r = results["typ"][("con",) + key]
        assert 0.05 < r["ref_delay"] < 2.0, (key, r)
        print(f"{key}: reference CLK-Q {r['ref_delay']:.4f} ns, coarse grid {r['coarse']}")


@pytest.mark.parametrize("corner", CORNERS)
def test_plant_dump_keeps_every_figure(corner):
    text = committed_text(corner)
    assert liberty.compare(plant.dump(liberty.parse(text)), text) == []


def test_sweep_figure_rules():
    g = [0.0, 0.1, 0.2, 0.3, 0.4]
    assert xcheck.figure(g, [False, False, True, True, True]) == 0.2
    # a pass below a fail does not count
    assert xcheck.figure(g, [True, False, True, False, True]) == 0.4
    assert xcheck.figure(g, [True, True, True, True, False]) is None
    edge = 0.1234
    got = xcheck.stages(lambda xs: [x >= edge for x in xs], xcheck.grid(-0.5, 2.0, 0.5), [5, 4, 5])
    assert edge <= got < edge + 0.005 + 1e-9
    with pytest.raises(xcheck.XcheckError):
        xcheck.stages(lambda xs: [True] * len(xs), xcheck.grid(-0.5, 2.0, 0.5), [5])
    with pytest.raises(xcheck.XcheckError):
        xcheck.stages(lambda xs: [False] * len(xs), xcheck.grid(-0.5, 2.0, 0.5), [5])
    assert xcheck.stages(lambda xs: [True] * len(xs), [0.1, 0.3], [4], low_may_pass=True) == 0.1


def test_unfilled_deck_fails():
    with pytest.raises(xcheck.XcheckError):
        xcheck.fill("{HEADER}\n{NOKIT}\n", "typ", dict(HEADER="*"))


def test_bench_without_netlist_fails():
    with pytest.raises(spice.SpiceError):
        xcheck.delay_bench("typ", ("* no netlist\n", ["VSS", "VDD", "D", "Q", "CLK"]))

