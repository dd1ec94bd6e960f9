"""Independent cross-check of the committed Liberty of yo_detff_yu12_1 (the
specification, sections 6, 6.1 and 7.5: each Liberty entry type is compared
with an independent simulation tightly enough to catch a factor of 2, a
swapped edge or sense, and min for max). It names yo_detff_yu12_1: the check of
every entry type is one of the gate's own cases, run once on one cell of the
DETFF kind (the specification, section 7, opening paragraph), the cell its
listed misses are written for; tests/test_liberty.py re-simulates one arc of
every built DETFF.

The benches are the decks in tests/cases/xcheck/, run on the Magic-extracted
netlist of the committed layout (built and extracted under build/xcheck/) by
yokededge/xcheck.py, which shares no code with yokededge/charlib.py: its own
stimuli, .meas statements for every figure, and fixed-step sweeps (a coarse
grid, then finer grids inside the bracket) where charlib bisects. At least
one entry of every table and of every simulated attribute of the Liberty is
compared, at typ and at slow (the cell's area is the layout's, not a
simulation figure, and is not compared here):
- cell_rise and cell_fall of the rising_edge and falling_edge arcs at CLK slew
  1.0 ns, load 0.0115 pF (tests/test_liberty.py covers falling_edge cell_rise
  at 0.15 ns, 0.0115 pF; it is repeated here at this point, where the four arcs
  lie far apart);
- rise_transition and fall_transition of both arcs at 1.0 ns, 0.001 pF;
- all eight setup/hold tables (setup_rising, setup_falling, hold_rising,
  hold_falling, each with rise_constraint and fall_constraint), each at its
  own (D slew, CLK slew) point of CON_POINTS. Criterion (section 6.1): the
  D-to-CLK offset at which the CLK-Q delay grows 10% above its value at the
  longest offset of the sweep (setup 2.0 ns, hold 1.5 ns), or capture fails;
  the figure is the smallest grid offset from which every larger grid offset
  passes, to 5 ps, taken at the pins, each source driving its pin through the
  output resistance of sg13g2_buf_1 (tests/cases/xcheck/driver.sp measures it
  apart from yokededge/driver.py; test_driver_resistance compares the two);
- min_pulse_width high (rise_constraint) and low (fall_constraint) at CLK slew
  0.02 ns: the larger over D=0 and D=1 of the narrowest passing pulse, to 5 ps;
- rise_capacitance, fall_capacitance and capacitance of CLK and D: charge
  through a 0 V series source over VDD, less the same meter with no pin, the
  larger over the other input's state (0.15 ns slew);
- leakage_power of all eight (CLK, D, Q) states: the Q=1 states settled (equal
  at 0.5 and 1 us), the Q=0 states still drifting, so the same hold as the
  Liberty header names, the mean over 900-1000 ns after the state is set;
  entered by 0.02 ns-slew edges with the time step held at 5 ps or less
  across them, see tests/cases/xcheck/leakage.sp; cell_leakage_power, which
  liberty.write takes as the mean over the eight states, against the mean of
  this bench's eight;
- rise_power and fall_power of Q at CLK slew 0.15 ns, load 0.0115 pF: VDD
  energy over a capturing edge, the mean of the rising- and falling-edge
  captures, less C*VDD^2 on a Q rise (the Liberty header's definition);
- rise_power and fall_power of CLK at CLK slew 1.0 ns (load 0.001 pF): the VDD
  energy of a CLK edge that leaves Q unchanged (Q=0, after a capture of 0 on
  the edge before; tests/cases/xcheck/power.sp); the rise entries are near
  zero everywhere in the table and largest at 1.0 ns;
- rise_power and fall_power of D (scalar, at the D slew 0.06 ns the Liberty
  names): the VDD energy of a D move against Q, the mean over CLK low and high
  (CLK slew 0.02 ns, load 0.001 pF).

Every check has planted copies (tests/cases/xcheck/plant.py): the entry times
2, and its swapped edge, sense, setup/hold, high/low or Q state where those
exist; cell_leakage_power also written as the smallest or the largest state
instead of the mean. Every plant must be caught: none moves its entry by
less than the tolerance. Entries whose bench and Liberty disagree are listed
misses (LISTED_MISSES, each with its row on UNMET.md, checked against that
row by test_listed_misses_match_the_list). Each tolerance is tried with
made-up figures just inside and just past it, above and below, and on both
sides of where an absolute floor takes over (test_tolerance_edges).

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
  meet at the start of the CLK ramp.

What the checks of CLK and D internal power showed when they were added (no
change made anywhere): CLK's rise entries lie 0.13 to 0.30 fJ above this
bench's quiet edges at both corners (power.sp run once at each of the CLK
slews 0.02, 0.15, 0.4 and 1.0 ns; tol_clk_power), and the Liberty's CLK
entries are those of a quiet edge with Q=0: this bench's quiet edges with Q=1
draw about 1.2 fJ (typ) and 0.7 fJ (slow) less on the rise and 11% (typ) and
9% (slow) less on the fall at 1.0 ns (printed by the results fixture)."""
import importlib.util
import re
import time

import pytest

from yokededge import kit, liberty, spice, xcheck

CELL = xcheck.CELL
CORNERS = ["typ", "slow"]           # every check at both corners
PLANT_PATH = kit.ROOT / "tests" / "cases" / "xcheck" / "plant.py"
SLEW_D, LOAD_D = 1.0, 0.0115        # delay point
SLEW_T, LOAD_T = 1.0, 0.001         # transition point (the arcs' transitions differ most here)
SLEW_P, LOAD_P = 0.15, 0.0115       # Q internal power point
SLEW_K = 1.0                        # CLK internal power point (the rise entry is largest here)
D_SLEW_P = 0.06                     # D internal power: the D slew the Liberty names at D's group
LOAD_K = 0.001                      # Q load of the CLK and D power benches (the table's smallest)
SLEW_KD = 0.02                      # CLK slew around D's moves (the table's smallest)
# Setup/hold: one point per table (D slew, CLK slew), where the entry, its
# double, and the entries that a swapped edge, sense or setup/hold would put
# there lie apart by more than the tolerance at both corners (hold tables at
# D slew 0.02 or 0.15 ns only: the hold bench's D ramps must not overlap).
CON_POINTS = {("setup", True, True): (0.02, 0.6),
              ("setup", True, False): (0.15, 0.15),
              ("setup", False, True): (0.15, 0.6),
              ("setup", False, False): (0.02, 0.6),
              ("hold", True, True): (0.02, 0.6),
              ("hold", True, False): (0.15, 0.15),
              ("hold", False, True): (0.02, 0.15),
              ("hold", False, False): (0.02, 0.6)}
MPW_SLEW = 0.02                     # pulse width point (both widths above the ramp limit)
MPW_POINTS = {True: MPW_SLEW, False: MPW_SLEW}
POWER = (SLEW_K, SLEW_KD, D_SLEW_P, LOAD_K)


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


def tol_cap_clk(t):
    """CLK pin capacitance: 0.5%, so that CLK's rise and fall capacitance (1.6%
    apart at slow, 1.8% at typ) and the smaller of them written as CLK's
    capacitance are told apart. The meter reads the 10 fF reference to 0.1%;
    CLK's figures (the larger over D's states) moved by 0.03% or less when this
    deck's window ended 1.0, 2.0 or 3.5 ns after the ramp or its maximum step was
    0.5 ps instead of 2 ps (one run of each, both corners). They lie 0.0 to 0.3%
    from the Liberty (whose bench enters its CLK edges from other (D, Q)
    histories). D keeps tol_cap: its figures lie up to 0.4% from the Liberty,
    and its rise and fall capacitance are a factor of 2 apart."""
    return 0.005 * abs(t)


def tol_leak(t):
    """Leakage: 10%. The Q=0 states drift (their 0.5 us figures are up to 1.7
    times the 1 us ones) and the two benches set the state about 1.5 ns apart;
    the Q=1 figures of this deck moved by 4% (348 to 362 pA at typ) between
    runs with four and five instances or tighter abstol/reltol, currents near
    ngspice's default abstol of 1 pA (and did not move when the deck went from
    five instances to eight)."""
    return 0.10 * abs(t)


def tol_power(t):
    """Internal power of Q and D: 10%. Q: both take the VDD energy over a
    capturing edge less C*VDD^2 on a Q rise, over different windows (here 0.5 ns
    before to 2 ns after the edge; charlib 2.0 ns before to 4.45 ns after), which
    moved the typ figures by 1% (rise) and 3% (fall). D: the VDD energy of D's
    moves against Q, the mean over CLK low and high; a D rise with Q=0 leaves a
    current of tenths of a uA that decays over nanoseconds, so the figure grows
    with the window: with this bench's events 5, 7, 9 and 12 ns apart (windows
    to the next CLK ramp) the D rise moved from +3% to +8% of the Liberty's
    at typ (+3% to +6% at slow); the D fall by 0.1% or less."""
    return 0.10 * abs(t)


def tol_clk_power(t):
    """CLK internal power (a quiet edge, Q=0): 10%, as every internal power.
    The rise entries are small differences of larger charges (-0.23 to +1.34
    fJ over the table at both corners, beside fall entries of 10 to 15 fJ), and
    this bench lies 0.13 to 0.30 fJ below the Liberty on the rise at CLK slews
    0.02, 0.15, 0.4 and 1.0 ns at both corners (one run at each slew with
    events 5 ns apart; 0.4 to 2.4% below it on the fall): past 10% at the
    point compared. That disagreement is a listed miss (CLK_POWER_MISS, on
    UNMET.md), not a wider tolerance."""
    return 0.10 * abs(t)


def agrees(got, want, tol) -> bool:
    """The bench figure `got` matches the Liberty figure `want` within tol(want)."""
    return abs(got - want) <= tol(want)


# ---------------------------------------------------------------- where each entry is

def _index(values, x):
    hits = [k for k, v in enumerate(values) if abs(v - x) < 1e-12]
    if len(hits) != 1:
        raise liberty.LibertyError(f"{x} is not an index point of {values}")
    return hits[0]


def table_at(pin, group, table, x1, x2=None):
    """find(lib) -> (table group, "values", flat index) of one table entry;
    group is a timing_type or "internal_power"; x1 None: a scalar table."""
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
        if x1 is None:                       # a scalar table: one value, no index
            if t.args != ["scalar"] or len(liberty.numbers(t.attr("values"))) != 1:
                raise liberty.LibertyError(f"{pin}/{group}/{table} is not a scalar table")
            return t, "values", 0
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


def cell_attr(attr):
    def find(lib):
        return liberty.cell_group(lib, CELL), attr, 0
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


def other_q(when):
    """The leakage state with the same CLK and D and the other Q."""
    return when[:-1] + "!Q" if when.endswith("&Q") else when[:-2] + "Q"


def leak_q(when):
    """DELIBERATE TEST BUG for a copy: the `when` of a state and of its
    other-Q state swapped."""
    return _swap(f'when : "{when}";', f'when : "{other_q(when)}";')


def leakage_for_mean(pick):
    """DELIBERATE TEST BUG for a copy: cell_leakage_power written as pick (min
    or max) of the states' leakage instead of their mean."""
    def edit(text):
        vals = [float(g.attr("value"))
                for g in liberty.cell_group(liberty.parse(text), CELL).groups("leakage_power")]
        return plant.set_attr(text, cell_attr("cell_leakage_power"), pick(vals))
    return edit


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


def measured_clk_power(rise):
    return lambda r: r[("power",)][("CLK", rise)]


def measured_d_power(rise):
    return lambda r: r[("power",)][("D", rise)]


def measured_cell_leakage(r):
    """The Liberty's cell_leakage_power is the mean over its eight states
    (liberty.write); the same mean of this bench's eight states."""
    lk = r[("leakage",)]
    return sum(lk[w] for w in xcheck.LEAK_STATES) / len(xcheck.LEAK_STATES)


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
for (_kind, _clk_rise, _d_rise), (_ds, _cs) in CON_POINTS.items():
    _tt = f"{_kind}_{'rising' if _clk_rise else 'falling'}"
    _table = "rise_constraint" if _d_rise else "fall_constraint"
    CHECKS[f"{_tt} {_table}"] = (
        table_at("D", _tt, _table, _ds, _cs),
        lambda r, k=("con", _kind, _clk_rise, _d_rise): r[k]["value"], tol_sweep,
        {"edge": SETUP_EDGE if _kind == "setup" else HOLD_EDGE, "sense": CON_SENSE,
         "setup/hold": SETUP_HOLD_R if _clk_rise else SETUP_HOLD_F})
for _high, _t in ((True, "rise_constraint"), (False, "fall_constraint")):
    CHECKS[f"min_pulse_width {'high' if _high else 'low'}"] = (
        table_at("CLK", "min_pulse_width", _t, MPW_SLEW),
        lambda r, h=_high: max(r[("mpw", h, 0)], r[("mpw", h, 1)]), tol_sweep,
        {"high/low": CON_SENSE})
for _pin, _tol in (("CLK", tol_cap_clk), ("D", tol_cap)):
    for _a in ("rise_capacitance", "fall_capacitance"):
        CHECKS[f"{_pin} {_a}"] = (pin_attr(_pin, _a), measured_cap(_pin, _a), _tol,
                                  {"sense": CAP_SENSE})
    CHECKS[f"{_pin} capacitance"] = (pin_attr(_pin, "capacitance"),
                                     measured_cap(_pin, "capacitance"), _tol,
                                     {"min for max": min_for_max(_pin)})
for _w in xcheck.LEAK_STATES:
    CHECKS[f"leakage {_w}"] = (leakage_of(_w), lambda r, w=_w: r[("leakage",)][w], tol_leak,
                               {"Q=1/Q=0": leak_q(_w)})
CHECKS["cell_leakage_power"] = (cell_attr("cell_leakage_power"), measured_cell_leakage, tol_leak,
                                {"min for mean": leakage_for_mean(min),
                                 "max for mean": leakage_for_mean(max)})
for _qr, _t in ((True, "rise_power"), (False, "fall_power")):
    CHECKS[f"Q {_t}"] = (table_at("Q", "internal_power", _t, SLEW_P, LOAD_P),
                         measured_power(_qr), tol_power, {"sense": POWER_SENSE})
    CHECKS[f"CLK {_t}"] = (table_at("CLK", "internal_power", _t, SLEW_K),
                           measured_clk_power(_qr), tol_clk_power, {"sense": POWER_SENSE})
    CHECKS[f"D {_t}"] = (table_at("D", "internal_power", _t, None),
                         measured_d_power(_qr), tol_power, {"sense": POWER_SENSE})

CASES = [(c, n) for c in CORNERS for n in CHECKS]

# Entries whose bench and Liberty disagree past the tolerance: a listed miss
# (the row of UNMET.md named here), checked against that row on every run, so
# that the row goes when they agree and no other entry may disagree.
CLK_POWER_MISS = "Liberty cross-check: CLK rise internal power of yo_detff_yu12_1"
LISTED_MISSES = {("typ", "CLK rise_power"): CLK_POWER_MISS, ("slow", "CLK rise_power"): CLK_POWER_MISS}


def unmet_status(item: str) -> str | None:
    for ln in (kit.ROOT / "UNMET.md").read_text().splitlines():
        f = [x.strip() for x in ln.strip().strip("|").split("|")]
        if len(f) == 4 and f[0] == item:
            return f[2]
    return None


# ---------------------------------------------------------------- benches

@pytest.fixture(scope="module")
def results():
    t0 = time.time()
    res = xcheck.run_all({c: (CON_POINTS, MPW_POINTS) for c in CORNERS}, POWER)
    print(f"independent benches ran in {time.time() - t0:.0f} s")
    for c in res:
        res[c][("vdd",)] = kit.CORNERS[c]["vdd"]
        p = res[c][("power",)]
        print(f"{c} quiet CLK edges (pJ), Q=0 (compared) and Q=1 (not compared): "
              f"rise {p[('CLK', True)]:.6g} / {p[('CLK', True, 'Q=1')]:.6g}, "
              f"fall {p[('CLK', False)]:.6g} / {p[('CLK', False, 'Q=1')]:.6g}; D moves "
              + ", ".join(f"{'rise' if k[1] else 'fall'} {k[2]} {v:.6g}"
                          for k, v in p.items() if len(k) == 3 and k[0] == "D"))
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
    if (corner, name) not in LISTED_MISSES:
        assert agrees(got, want, tol), (name, got, want)
    # a listed entry's agreement is decided by test_listed_misses_match_the_list


def test_listed_misses_match_the_list(results):
    """The entries of LISTED_MISSES: their row on UNMET.md says "not met"
    exactly while one of them disagrees with the bench past its tolerance."""
    for row in set(LISTED_MISSES.values()):
        keys = [k for k, r in LISTED_MISSES.items() if r == row]
        off = []
        for corner, name in keys:
            find, measured, tol, _ = CHECKS[name]
            want, got = value(committed_text(corner), find), measured(results[corner])
            if not agrees(got, want, tol):
                off.append(f"{corner} {name}: bench {got:.6g}, table {want:.6g}")
        print(f"{row}: " + ("; ".join(off) or "every entry agrees"))
        if off:
            assert unmet_status(row) == "not met", f"no 'not met' row '{row}' on UNMET.md: {off}"
        else:
            assert unmet_status(row) is None, f"every entry agrees: remove '{row}' from UNMET.md"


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


@pytest.mark.parametrize("corner,name,kind", PLANTS)
def test_planted_copy_fails(results, corner, name, kind):
    find, measured, tol, _ = CHECKS[name]
    bad = value(_planted(corner, name, kind), find)
    got = measured(results[corner])
    print(f"{corner} {name} {kind}: bench {got:.6g}, planted {bad:.6g}, "
          f"|difference| / tolerance {abs(got - bad) / tol(bad):.2f}")
    assert not agrees(got, bad, tol), f"{kind} plant not caught: bench {got}, planted {bad}"


# ---------------------------------------------------------------- the tolerances themselves

# Made-up figures: (tolerance, Liberty figure, the tolerance there). A tolerance
# with an absolute floor is tried just below and just above the figure where
# the floor takes over (and on a negative figure), the others at a figure of
# their entry's size.
TOL_EDGES = [
    (tol_bench, 0.039, 0.002), (tol_bench, 0.041, 0.00205), (tol_bench, 0.5, 0.025),
    (tol_sweep, 0.149, 0.015), (tol_sweep, 0.151, 0.0151), (tol_sweep, -0.149, 0.015),
    (tol_sweep, -0.3, 0.03),
    (tol_cap, 0.0156, 0.00078),
    (tol_cap_clk, 0.0088, 0.000044),
    (tol_leak, 8000.0, 800.0), (tol_leak, 300.0, 30.0),
    (tol_power, 0.02, 0.002), (tol_power, 0.0029, 0.00029),
    (tol_clk_power, 0.0013, 0.00013), (tol_clk_power, -0.0002, 0.00002),
    (tol_clk_power, 0.0149, 0.00149),
]


@pytest.mark.parametrize("tol,want,width", TOL_EDGES,
                         ids=[f"{t.__name__}-{w:g}" for t, w, _ in TOL_EDGES])
def test_tolerance_edges(tol, want, width):
    """A bench figure just inside the tolerance passes and one just past it
    fails, above and below the Liberty figure."""
    assert tol(want) == pytest.approx(width, rel=1e-9)
    for sign in (1, -1):
        assert agrees(want + sign * 0.99 * width, want, tol)
        assert not agrees(want + sign * 1.01 * width, want, tol)


# ---------------------------------------------------------------- the benches themselves

@pytest.mark.parametrize("corner", CORNERS)
def test_pin_meter_reads_the_reference_capacitor(results, corner):
    c = results[corner][("pincap",)]
    assert all(abs(x - 0.010) <= 0.001 * 0.010 for x in c["reference_pf"]), c["reference_pf"]


@pytest.mark.parametrize("corner", CORNERS)
def test_leakage_q1_states_settled(results, corner):
    lk = results[corner][("leakage",)]
    for w in [w for w in xcheck.LEAK_STATES if w.endswith("&Q")]:
        assert abs(lk[w] - lk[w + " at 0.5 us"]) <= 0.01 * lk[w], (w, lk)


@pytest.mark.parametrize("corner", CORNERS)
def test_constraint_reference_delay_is_a_capture(results, corner):
    for key in CON_POINTS:
        r = results[corner][("con",) + key]
        assert 0.05 < r["ref_delay"] < 2.0, (key, r)
        print(f"{corner} {key}: reference CLK-Q {r['ref_delay']:.4f} ns, coarse grid {r['coarse']}")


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



@pytest.mark.parametrize("corner", CORNERS)
def test_driver_resistance(corner):
    """The setup/hold benches' driver (yokededge/driver.py) against this file's
    own measure of sg13g2_buf_1's output resistance (tests/cases/xcheck/driver.sp),
    each direction within 1%: a swapped NMOS/PMOS figure is about 1.6 times off."""
    from yokededge import driver
    mine, other = driver.resistance(corner), xcheck.driver_res(corner)
    print(corner, mine, other)
    for key in ("fall", "rise"):
        assert abs(mine[key] - other[key]) <= 0.01 * other[key], (key, mine, other)
    assert other["rise"] > 1.3 * other["fall"]      # the swap would be caught
