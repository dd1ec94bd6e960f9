"""Unit checks of the characterisation's measurement code (the specification,
section 6.1) on made-up waves: charlib.q_edge, from which every delay and
transition entry of the Liberty comes, and near_search, from which every
setup, hold and pulse-width entry comes. Both directions of Q and both orders
of the inputs; nothing here runs ngspice."""
import numpy as np
import pytest

from yokededge import charlib

VDD = 1.2


def wave(points, vdd=VDD):
    """A Wave from (t ns, Q volts) corners, sampled every 1 ps."""
    w = charlib.Wave.__new__(charlib.Wave)
    ts, qs = zip(*points)
    w.t = np.arange(0.0, ts[-1] + 1e-9, 0.001)
    w.q = np.interp(w.t, ts, qs)
    w.vdd = vdd
    return w


def test_rising_q_delay_and_transition():
    # Q from 0 to VDD between 1.0 and 1.1 ns: 50% at 1.05, 20-80% from 1.02 to 1.08
    w = wave([(0, 0), (1.0, 0), (1.1, VDD), (3.0, VDD)])
    dly, tr = charlib.q_edge(w, 0.9, 0.5, 3.0, True)
    assert dly == pytest.approx(0.15, abs=1e-6) and tr == pytest.approx(0.06, abs=1e-6)


def test_falling_q_delay_and_transition():
    w = wave([(0, VDD), (2.0, VDD), (2.2, 0), (3.0, 0)])
    dly, tr = charlib.q_edge(w, 1.9, 0.5, 3.0, False)
    assert dly == pytest.approx(0.2, abs=1e-6) and tr == pytest.approx(0.12, abs=1e-6)


def test_direction_swapped_gives_no_edge():
    """A rising Q asked for as a fall (and the other way) is no figure."""
    up = wave([(0, 0), (1.0, 0), (1.1, VDD), (3.0, VDD)])
    down = wave([(0, VDD), (1.0, VDD), (1.1, 0), (3.0, 0)])
    assert charlib.q_edge(up, 0.9, 0.5, 3.0, False) is None
    assert charlib.q_edge(down, 0.9, 0.5, 3.0, True) is None


def test_last_crossing_counts_after_a_glitch():
    """Q rises, falls back and rises again: the later rise sets the delay (longer, not shorter)."""
    w = wave([(0, 0), (1.0, 0), (1.1, VDD), (1.3, VDD), (1.4, 0), (1.6, 0), (1.7, VDD), (3.0, VDD)])
    dly, _ = charlib.q_edge(w, 0.9, 0.5, 3.0, True)
    assert dly == pytest.approx(1.65 - 0.9, abs=1e-6)


def test_q_not_on_its_rail_at_the_end_gives_no_edge():
    w = wave([(0, 0), (1.0, 0), (1.1, 0.85 * VDD), (3.0, 0.85 * VDD)])     # 85%: not within 10%
    assert charlib.q_edge(w, 0.9, 0.5, 3.0, True) is None
    w = wave([(0, 0), (1.0, 0), (1.1, 0.91 * VDD), (3.0, 0.91 * VDD)])     # 91%: within 10%
    assert charlib.q_edge(w, 0.9, 0.5, 3.0, True) is not None


def test_slower_edge_gives_the_longer_delay_in_both_orders():
    fast = wave([(0, 0), (1.0, 0), (1.1, VDD), (3.0, VDD)])
    slow = wave([(0, 0), (1.0, 0), (1.4, VDD), (3.0, VDD)])
    a = [charlib.q_edge(w, 0.9, 0.5, 3.0, True) for w in (fast, slow)]
    b = [charlib.q_edge(w, 0.9, 0.5, 3.0, True) for w in (slow, fast)]
    assert a[0][0] < a[1][0] and b[0][0] > b[1][0]
    assert a[0][1] < a[1][1] and b[0][1] > b[1][1]


# ---------------------------------------------------------------- near_search

def probe_at(edge):
    """A made-up constraint that passes at and above `edge`; the runs are kept."""
    runs = []

    def probe(x):
        runs.append(x)
        return x >= edge
    return probe, runs


@pytest.mark.parametrize("guess", [0.0, 0.1, 0.123456, 0.3, -1.0, 1.0])
def test_near_search_brackets_the_edge(guess):
    edge = 0.123456
    probe, runs = probe_at(edge)
    got = charlib.near_search(probe, -1.5, 2.0, guess)
    res = charlib.NEAR_WIDTH / 2 ** charlib.NEAR_STEPS
    assert edge <= got <= edge + res
    # exactly NEAR_STEPS bisection steps after the walk, both ends of the final bracket run
    walk = len(runs) - charlib.NEAR_STEPS
    assert 2 <= walk <= charlib.NEAR_WALK + 1
    assert got in runs and any(got - res <= x < edge for x in runs)


def test_near_search_walks_the_right_way_in_both_orders():
    """From above the edge it walks down, from below it walks up: the same figure."""
    a, ra = probe_at(0.5)
    b, rb = probe_at(0.5)
    up = charlib.near_search(a, -1.5, 2.0, 0.4)
    down = charlib.near_search(b, -1.5, 2.0, 0.6)
    assert ra[1] > ra[0] and rb[1] < rb[0]
    assert 0.5 <= up <= 0.5 + charlib.NEAR_WIDTH / 2 ** charlib.NEAR_STEPS
    assert 0.5 <= down <= 0.5 + charlib.NEAR_WIDTH / 2 ** charlib.NEAR_STEPS


def test_near_search_undecided_limits_fail():
    with pytest.raises(charlib.CharError, match="lower limit"):
        charlib.near_search(lambda x: True, -1.5, 2.0, -1.45)
    with pytest.raises(charlib.CharError, match="upper limit"):
        charlib.near_search(lambda x: False, -1.5, 2.0, 1.95)


def test_near_search_is_limited_by_count():
    probe, runs = probe_at(0.5)
    with pytest.raises(charlib.CharError, match="no bracket within 3 steps"):
        charlib.near_search(probe, -1.5, 2.0, -1.4, max_walk=3)
    assert len(runs) == 4          # the guess and three steps
    with pytest.raises(charlib.CharError, match="no bracket within"):
        charlib.near_search(probe_at(0.12)[0], -1.5, 2.0, 1.9)      # 56 steps of 32 ps away


# ---------------------------------------------------------------- the driver of the setup/hold benches

def test_driver_resistance_read_from_its_log():
    """yokededge/driver.py: the fall (NMOS) and rise (PMOS) figures come from
    their own currents, not swapped: 0.12 V / 100 uA = 1.2 kohm, 0.12 V / 50 uA."""
    from yokededge import driver
    log = "i(vpl) = 1.000000e-04\ni(vph) = -5.00000e-05\n"
    r = driver.parse(log, 1.2)
    assert r["fall"] == pytest.approx(1200.0) and r["rise"] == pytest.approx(2400.0)
    r2 = driver.parse("i(vpl) = 5.0e-05\ni(vph) = -1.0e-04\n", 1.2)
    assert r2["fall"] == pytest.approx(2400.0) and r2["rise"] == pytest.approx(1200.0)


@pytest.mark.parametrize("log,match", [
    ("i(vph) = -5.0e-05\n", r"no current i\(vpl\)"),                # a line missing
    ("i(vpl) = 1.0e-04\n", r"no current i\(vph\)"),
    ("i(vpl) = 0.000000e+00\ni(vph) = -5.0e-05\n", "no current"),   # no current: no resistance
    ("i(vpl) = garbled\ni(vph) = -5.0e-05\n", r"no current i\(vpl\)"),
    ("", r"no current i\(vpl\)"),
])
def test_driver_log_missing_or_garbled_is_an_error(log, match):
    from yokededge import driver
    with pytest.raises(driver.DriverError, match=match):
        driver.parse(log, 1.2)


def test_constraint_runs_take_the_resistance_of_the_move():
    """A falling D move takes the NMOS figure, a rising one the PMOS figure;
    CLK likewise by its capturing edge."""
    from yokededge import driver
    saved = dict(driver._CACHE)
    try:
        driver._CACHE["typ"] = {"fall": 1000.0, "rise": 2000.0}
        assert charlib.driver_res("typ", True, False) == (1000.0, 2000.0)
        assert charlib.driver_res("typ", False, True) == (2000.0, 1000.0)
    finally:
        driver._CACHE.clear()
        driver._CACHE.update(saved)


def test_cell_area_without_prboundary_names_the_layout(tmp_path, monkeypatch):
    """A layout with no prBoundary layer is charlib's own error, naming the file."""
    import klayout.db as db
    ly = db.Layout()
    top = ly.create_cell("nocell")
    top.shapes(ly.layer(8, 0)).insert(db.Box(0, 0, 480, 7560))
    gds = tmp_path / "nocell.gds"
    ly.write(str(gds))
    monkeypatch.setattr(charlib, "gds_path", lambda cell: gds)
    with pytest.raises(charlib.CharError, match=r"nocell\.gds has no prBoundary layer 189/4"):
        charlib.cell_area("nocell")


@pytest.mark.parametrize("edges", [(0.30, 0.50), (0.50, 0.30)], ids=["d1-larger", "d0-larger"])
@pytest.mark.parametrize("method", ["FAST", "FINE"])
def test_pulse_width_takes_the_larger_of_d0_and_d1_in_both_orders(monkeypatch, edges, method):
    """min_pulse on a made-up pulse rule (D=0 passes from edges[0] ns, D=1 from
    edges[1]): the figure is the larger edge, whichever D value holds it, with
    the search of either method; worst_of likewise."""
    def fake(corner, cell, net, high, new, slew, width, m):
        return width >= edges[new]
    monkeypatch.setattr(charlib, "pulse_run", fake)
    got = charlib.min_pulse("typ", "nocell", None, True, 0.02, getattr(charlib, method))
    assert max(edges) <= got <= max(edges) + 0.001, got
    assert charlib.worst_of(list(edges)) == max(edges) == charlib.worst_of(list(reversed(edges)))
