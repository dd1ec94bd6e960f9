"""Characterisation of a double-edge-triggered flip-flop into Liberty
(the specification, sections 6, 6.1 and 7.5).

Each figure comes from ngspice runs of the cell's extracted netlist (the
hand-written CDL only with `--netlist cdl`, for development) with CLK and D
driven by ideal linear ramps whose 20-80% time is the table slew (the kit's
Liberty files use 20/80% slew thresholds with slew_derate_from_library 1) and Q
loaded by a capacitor. In the setup and hold benches each ramp drives its pin
through the output resistance of the kit's sg13g2_buf_1 (yokededge/driver.py
says why: D is a pass-device input), and the offsets are taken at the pins.
Delays run from the 50% point of CLK to the 50% point of Q; transitions are
Q's 20-80% times. Times are in ns, capacitances in pF
and leakage in pW, as in the kit's Liberty files.

Usage: python -m yokededge.charlib CELL [--corner C]... [--netlist extracted|cdl]
       [--out DIR | --write]
characterises the layout build/CELL/CELL.gds (`python -m yokededge.layout CELL`
writes it) at each corner (default: typ and slow) and writes
- build/charlib/CELL/CELL_<corner>.lib, the built Liberty, with the digest of
  the sources it was made from beside it (kit.write_built): the Liberty gate
  (tests/test_liberty.py) compares the committed Liberty with this file while
  the digest matches, and characterises afresh itself otherwise;
- with --write, also cells/CELL/CELL_<corner>.lib and the specify block of
  cells/CELL/CELL.v (from the typ file): the committed views (`make` does this);
- with --out DIR, DIR/CELL_<corner>.lib only; with --netlist cdl, only
  build/charlib/CELL/cdl/CELL_<corner>.lib (development; never read by a gate).
Progress: one line per finished piece of work (a delay point, a setup or hold
entry, a pulse width, a leakage state, the pin capacitances) with the cell,
the corner, the stage, pieces done of that stage's total and ngspice runs so
far, e.g. `charlib yo_detff_yu12_1 typ: delay 12/25 (ngspice runs 37)`.

Figures and how each is found:
- CLK-Q delay and Q transition for both CLK edges and both Q directions, over
  SLEWS x LOADS (one bench per point, D moving midway between CLK edges);
- setup and hold for both CLK edges and both D directions over CON_SLEWS (D)
  x CON_SLEWS (CLK): the D-to-CLK offset at which CLK-Q grows 10% above its
  value at a long offset or capture fails (the specification, section 6.1);
- minimum CLK pulse width high and low over SLEWS;
- internal energy: Q rise/fall over SLEWS x LOADS, CLK edges that leave Q
  unchanged over SLEWS, D moves at one D slew;
- leakage per (CLK, D, Q) state, after a 1 us hold;
- CLK and D capacitance, rise and fall, the larger over the other input's state.
Setup, hold and pulse width use a fixed number of bisection steps
(BISECT_STEPS) between brackets that are checked: an undecided bracket is an
error, never a figure.

One ngspice session per run, one thread each, at most YO_CHAR_WORKERS (default
3) sessions at a time."""
import argparse
import itertools
import json
import os
import re
import shutil
import sys
import threading
import time
from concurrent.futures import ThreadPoolExecutor, as_completed
from pathlib import Path
from typing import NamedTuple

import numpy as np

from . import driver, kit, spice

# Table points: the sizes and indices of the specification, section 6.1.
SLEWS = (0.02, 0.06, 0.15, 0.4, 1.0)   # CLK slew for delay tables, ns (20-80%)
LOADS = (0.001, 0.005, 0.0115, 0.03, 0.08)   # Q load, pF
CON_SLEWS = (0.02, 0.15, 0.6)    # setup/hold: D slew x CLK slew, ns (20-80%)
CON_LOAD = 0.0115                # Q load while finding setup/hold, pF (section 5.2)
CAP_SLEW = 0.15                  # input slew for pin capacitance, ns
BISECT_STEPS = 12                # fixed bisection steps for setup and hold
BISECT_LO, BISECT_HI = -1.5, 2.0  # offset bracket, ns: LO must fail, HI must pass
LONG_OFFSET = 2.5                # "long" setup/hold offset for the reference CLK-Q, ns
DELAY_GROWTH = 1.10              # setup/hold edge: CLK-Q 10% above the reference
HALF = 4.0                       # half clock period in the setup/hold and pulse benches, ns
DELAY_HALF = 7.0                 # half clock period in the delay bench, ns
D_LEAD = 2.5                     # D moves this long before each CLK edge in the delay bench, ns
# (at slow, 1.0 ns CLK slew and 80 fF, Q takes about 3.1 ns after the CLK edge to settle)
MAXSTEP = "5p"                    # ngspice maximum time step of the fine method
SLEW_LO, SLEW_HI = 0.2, 0.8      # the kit's slew thresholds
PORTS = ("CLK", "D", "Q", "VDD", "VSS")


class Method(NamedTuple):
    """How the transients are run and the constraints searched.

    maxstep: ngspice's maximum time step of the delay, setup, hold and pulse
    width transients; options: deck options; session: one ngspice process per
    worker holding the circuit, each run changing only the sources (else one
    ngspice process per run); search: "bisect" (the whole bracket BISECT_LO..
    BISECT_HI, or the pulse width's, by exactly bisect_steps steps) or "near"
    (near_search: a bracket NEAR_WIDTH wide walked from the neighbouring table
    point's figure, then NEAR_STEPS bisection steps; COLD_STEPS over the
    whole bracket for the first point of a table).

    The benches keep their fixed timing (HALF, DELAY_HALF, D_LEAD) in both
    methods: the nodes that only a pass device drives settle over
    nanoseconds, and benches timed from their slews and loads instead (D 1 ns
    before the CLK edge, 1 ns from a pre-edge to the next move) moved CLK-Q by
    about 2 ps and setup times by up to 11 ps at typ."""
    name: str
    maxstep: str
    options: str
    session: bool
    search: str
    bisect_steps: int = BISECT_STEPS


# The method the Liberty had before the characterisation was made fast: a
# 5 ps step, a fresh ngspice per run and the whole bracket by 12 bisection
# steps. tests/test_charlib_accuracy.py compares FAST with it (with 14 steps,
# a 0.21 ps bracket, so that its own resolution stays inside the tolerance).
FINE = Method("fine", MAXSTEP, "", False, "bisect")
# The method of the Liberty (see tests/test_charlib_accuracy.py for how its
# step was chosen): no initial Newton iteration at the operating point
# (ngspice goes straight to gmin stepping, which settles the two latches in
# about 160 iterations instead of 2,600; each bench sets the state by its
# pre-edges anyway), one session per worker, near_search.
FAST = Method("fast", "5p", ".option noopiter", True, "near")


class CharError(RuntimeError):
    """A characterisation run gave no figure that can be trusted."""


def workers() -> int:
    return int(os.environ.get("YO_CHAR_WORKERS", "3"))


# ---------------------------------------------------------------- netlists

def cdl_to_ngspice(text: str) -> str:
    """CDL MOS lines (`M... d g s b model params`) to the kit's subcircuit calls."""
    out = []
    for line in text.splitlines():
        s = line.strip()
        if s.upper().startswith("M") and not s.startswith("*"):
            f = s.split()
            if len(f) < 6 or f[5] not in ("sg13_lv_nmos", "sg13_lv_pmos"):
                raise CharError(f"unexpected CDL device line: {s}")
            line = "X" + " ".join(f)
        out.append(line)
    return "\n".join(out) + "\n"


def subckt_ports(text: str, cell: str) -> list[str]:
    """Port names of `.subckt cell ...` (continuation lines joined)."""
    joined = re.sub(r"\n\+", " ", text)
    m = re.search(rf"^\s*\.subckt\s+{re.escape(cell)}\s+([^\n]*)$", joined, re.I | re.M)
    if not m:
        raise CharError(f"no .subckt {cell} in the netlist")
    ports = [p for p in m.group(1).split() if "=" not in p]
    if sorted(p.upper() for p in ports) != sorted(PORTS):
        raise CharError(f".subckt {cell} ports {ports}, expected {sorted(PORTS)}")
    return ports


def gds_path(cell: str) -> Path:
    return kit.BUILD / cell / f"{cell}.gds"


def netlist(cell: str, source: str) -> tuple[str, list[str]]:
    """(ngspice text defining subckt `cell`, its port order)."""
    if source == "cdl":
        text = cdl_to_ngspice((kit.cell_dir(cell) / f"{cell}.cdl").read_text())
    elif source == "extracted":
        gds = gds_path(cell)
        if not gds.exists():
            raise CharError(f"no layout {gds}: run `python -m yokededge.layout {cell}` first")
        from .extract import extract  # the extraction stage (Magic)
        path = Path(extract(gds, cell, kit.build_dir("charlib", cell, f"extract{os.getpid()}")))
        text = path.read_text()
    else:
        raise CharError(f"unknown netlist source {source}")
    return text, subckt_ports(text, cell)


def cell_area(cell: str) -> float:
    """Width of the cell's prBoundary (189/4) in the GDS x 7.56 um (section 2.1)."""
    from .layout import read_cell
    gds = gds_path(cell)
    ly, top = read_cell(gds, cell, CharError)
    li = ly.find_layer(189, 4)
    if li is None:
        raise CharError(f"{gds} has no prBoundary layer 189/4")
    box = top.dbbox_per_layer(li)
    if box.empty():
        raise CharError(f"{cell} has no prBoundary shape")
    if abs(box.height() - 7.56) > 1e-6:
        raise CharError(f"{cell} prBoundary height {box.height()} is not 7.56 um")
    return round(box.width() * 7.56, 6)


# ---------------------------------------------------------------- stimuli

def ramp_points(t50: float, v0: float, v1: float, slew: float) -> list[tuple[float, float]]:
    """A linear ramp from v0 to v1 centred on t50 whose 20-80% time is `slew` (ns)."""
    full = slew / (SLEW_HI - SLEW_LO)
    return [(t50 - full / 2, v0), (t50 + full / 2, v1)]


def pwl_points(start: int, events: list[tuple[float, int, float]], vdd: float) -> list[tuple[float, float]]:
    """PWL corners (ns, V): start level (0/1) then events (t50 ns, new level 0/1, slew ns)."""
    pts = [(0.0, start * vdd)]
    level = start
    for t50, new, slew in sorted(events):
        if new == level:
            continue
        for t, v in ramp_points(t50, level * vdd, new * vdd, slew):
            if t <= pts[-1][0]:
                raise CharError(f"PWL events overlap at {t} ns")
            pts.append((t, v))
        level = new
    return pts


def pwl(start: float, events: list[tuple[float, int, float]], vdd: float) -> str:
    """PWL text: start level (0/1) then events (t50 ns, new level 0/1, slew ns)."""
    return pwl_text(pwl_points(start, events, vdd))


def pwl_text(pts) -> str:
    return "PWL(" + " ".join(f"{t:.6g}n {v:.6g}" for t, v in pts) + ")"


def deck(corner: str, net: str, ports: list[str], cell: str, clk: str, d: str,
         load: float, tstop: float | None, data: str, maxstep: str = MAXSTEP,
         options: str = "", res: tuple[float, float] | None = None) -> str:
    """One bench deck; with tstop None, a session deck (no analysis: the
    session's runs set the sources and run the transients). With `res`
    (ohm of D's and CLK's driver, yokededge/driver.py) each source drives its
    pin through that resistor (RD, RCLK); without, the pin itself."""
    bind = {"CLK": "clk", "D": "d", "Q": "q", "VDD": "vdd", "VSS": "0"}
    dut = "XDUT " + " ".join(bind[p.upper()] for p in ports) + f" {cell}"
    if res is None:
        sources = [f"VCLK clk 0 {clk}", f"VD d 0 {d}"]
    else:
        sources = [f"VCLK clks 0 {clk}", f"RCLK clks clk {res[1]:.6g}",
                   f"VD ds 0 {d}", f"RD ds d {res[0]:.6g}"]
    lines = [
        spice.header(corner, f"charlib {cell}"),
        options,
        net,
        dut,
        "VDD vdd 0 {vdd}",
        *sources,
        f"CLOAD q 0 {load:.6g}p",
    ]
    if tstop is None:
        return "\n".join(lines + [".control", "set num_threads=1", ".endc", ".end", ""])
    return "\n".join(lines + [
        f".tran 1p {tstop:.6g}n 0 {maxstep}",
        ".control",
        "set num_threads=1",
        "run",
        f"wrdata {data} v(clk) v(d) v(q) i(vdd) i(vclk) i(vd)",
        ".endc",
        ".end",
        "",
    ])


def crossings(t, v, level: float, t0: float, t1: float, rising: bool) -> list[float]:
    """Times in [t0, t1] where v crosses `level` rising (or falling), interpolated."""
    idx = np.nonzero((t >= t0) & (t <= t1))[0]
    out = []
    for i in idx[:-1]:
        a, b = v[i] - level, v[i + 1] - level
        if (rising and a < 0 <= b) or (not rising and a > 0 >= b):
            out.append(float(t[i] + (t[i + 1] - t[i]) * a / (a - b)))
    return out


class Wave:
    """Waveforms of one run: t in ns; clk, d, q in V; currents in A."""

    def __init__(self, path: Path, vdd: float):
        t, cols = spice.read_wrdata(path, 6)
        self.t = t * 1e9
        self.clk, self.d, self.q, self.ivdd, self.iclk, self.id = cols
        self.vdd = vdd

    def at(self, v, t: float) -> float:
        return float(np.interp(t, self.t, v))

    def crossings(self, v, level: float, t0: float, t1: float, rising: bool) -> list[float]:
        return crossings(self.t, v, level, t0, t1, rising)

    def charge(self, i, t0: float, t1: float) -> float:
        """Integral of a current over [t0, t1] ns, in coulomb."""
        sel = (self.t >= t0) & (self.t <= t1)
        return float(np.trapezoid(i[sel], self.t[sel] * 1e-9))


def settled(w: Wave, t: float, high: bool) -> bool:
    """Q within 10% of VDD of the expected rail at time t (section 5.3)."""
    q = w.at(w.q, t)
    return q >= 0.9 * w.vdd if high else q <= 0.1 * w.vdd


def q_edge(w: Wave, t_clk: float, t0: float, t_end: float, rising: bool) -> tuple[float, float] | None:
    """(delay, 20-80% transition) of Q for a CLK 50% point t_clk, looking in
    [t0, t_end] (t0 before the CLK ramp starts), or None when Q
    does not end on the right rail. The last 50% crossing counts, so a glitch
    that turns back makes the delay longer, not shorter."""
    if not settled(w, t_end, rising):
        return None
    mid = w.crossings(w.q, 0.5 * w.vdd, t0, t_end, rising)
    if not mid:
        return None
    t50 = mid[-1]
    lo = w.crossings(w.q, SLEW_LO * w.vdd, t0, t_end, rising)
    hi = w.crossings(w.q, SLEW_HI * w.vdd, t0, t_end, rising)
    first, second = (lo, hi) if rising else (hi, lo)
    before = [t for t in first if t <= t50]
    after = [t for t in second if t >= t50]
    if not before or not after:
        raise CharError("Q 20/80% crossings not found around its 50% crossing")
    return t50 - t_clk, after[0] - before[-1]


_RUNS = [0]                       # ngspice runs finished in this process
_RUNS_LOCK = threading.Lock()


def runs_done() -> int:
    with _RUNS_LOCK:
        return _RUNS[0]


_SESSIONS: dict = {}              # open sessions by (thread, corner, run root, method)
_SESSIONS_LOCK = threading.Lock()
_SESSION_NO = itertools.count()   # each session its own folder


def _session(corner: str, cell: str, net, method: Method, driven: bool = False) -> "spice.Session":
    """This worker thread's session of the circuit `net` at `corner` (with
    `driven`, the deck whose sources drive the pins through resistors)."""
    text, ports, root = net
    key = (threading.get_ident(), corner, str(root), method.name, driven)
    with _SESSIONS_LOCK:
        sess = _SESSIONS.get(key)
        n = next(_SESSION_NO)
    if sess is None:
        flat = pwl_text([(0.0, 0.0), (1.0, 0.0)])
        sess = spice.Session(deck(corner, text, ports, cell, flat, flat, CON_LOAD, None, "",
                                  options=method.options, res=(1e3, 1e3) if driven else None),
                             Path(root) / f"session{n}")
        with _SESSIONS_LOCK:
            _SESSIONS[key] = sess
    return sess


def close_sessions(root=None) -> None:
    """End the sessions of the run folder `root` (all of them with None);
    their CPU time is then counted in spice.cpu_seconds()."""
    with _SESSIONS_LOCK:
        keys = [k for k in _SESSIONS if root is None or k[2] == str(root)]
        todo = [_SESSIONS.pop(k) for k in keys]
    for sess in todo:
        sess.close()


def pwl_vector(pts) -> str:
    """PWL corners as the vector of an ngspice `alter @src[pwl] = ...` command."""
    return "[ " + " ".join(f"{t:.6g}n {v:.6g}" for t, v in pts) + " ]"


def simulate(corner: str, cell: str, net, job: str, clk, d, load: float, tstop: float,
             method: Method = FINE, maxstep: str | None = None, options: str = "",
             res: tuple[float, float] | None = None) -> Wave:
    """One transient of the bench: CLK and D the PWL corners `clk` and `d`
    ((ns, V) lists), Q loaded by `load` pF, `tstop` ns; with `res` (ohm) the
    sources drive D and CLK through those resistors (deck). In a session (method.
    session, and no deck options of the run's own) only the sources, the
    resistors, the load and the analysis change; otherwise a deck of its own
    in a fresh ngspice."""
    text, ports, root = net
    step = maxstep or method.maxstep
    if method.session and not options:
        sess = _session(corner, cell, net, method, res is not None)
        sess.command([
            f"* run {job}",
            f"alter @vclk[pwl] = {pwl_vector(clk)}",
            f"alter @vd[pwl] = {pwl_vector(d)}",
            *([f"alter rd {res[0]:.6g}", f"alter rclk {res[1]:.6g}"] if res else []),
            f"alter cload {load:.6g}p",
            f"tran 1p {tstop:.6g}n 0 {step}",
            "wrdata wave.txt v(clk) v(d) v(q) i(vdd) i(vclk) i(vd)",
            "destroy all",
        ])
        path = sess.dir / "wave.txt"
    else:
        run_dir = Path(root) / job
        run_dir.mkdir(parents=True, exist_ok=True)
        spice.run(deck(corner, text, ports, cell, pwl_text(clk), pwl_text(d), load, tstop,
                       "wave.txt", step, "\n".join(x for x in (method.options, options) if x),
                       res),
                  run_dir)
        path = run_dir / "wave.txt"
    with _RUNS_LOCK:
        _RUNS[0] += 1
    w = Wave(path, kit.CORNERS[corner]["vdd"])
    if w.t[-1] < tstop * (1 - 1e-5):
        raise CharError(f"{job}: the transient ended at {w.t[-1]} ns, not {tstop} ns")
    return w


# ---------------------------------------------------------------- delay tables

# Capturing edges of the delay bench: CLK rises on even edges, falls on odd
# ones; D takes the listed value midway before each edge. Edges 0 and 1 settle
# the cell; 2, 3, 5, 6 give every (edge, Q direction) pair once; 4 (rising)
# and 7 (falling) leave Q low (their energy is CLK's internal power).
_D_AT_EDGE = [0, 0, 1, 0, 0, 1, 0, 0]
DELAY_ARCS = {  # (CLK rising, Q rising) -> edge number
    (True, True): 2, (False, False): 3, (False, True): 5, (True, False): 6,
}
QUIET_EDGES = {True: 4, False: 7}   # CLK rising / falling, Q unchanged
D_SLEW = 0.06                       # D slew in the delay bench, ns (20-80%)


def delay_point(corner, cell, net, slew, load, method=FAST):
    """At one (slew, load): CLK-Q delay and Q transition of the four arcs
    {(clk_rise, q_rise): (delay, transition)}, and the VDD energy (pJ) of
    every CLK edge and every D move of the bench {("clk", k) or ("d", k): E}.
    D moves D_LEAD ns before each CLK edge (a long setup); Q must settle on
    its rail before D's next move."""
    vdd = kit.CORNERS[corner]["vdd"]
    edges = [DELAY_HALF * (k + 1) for k in range(len(_D_AT_EDGE))]
    clk_ev = [(t, 1 if k % 2 == 0 else 0, slew) for k, t in enumerate(edges)]
    d_ev = [(t - D_LEAD, v, D_SLEW) for t, v in zip(edges, _D_AT_EDGE)]
    tstop = edges[-1] + DELAY_HALF - D_LEAD
    w = simulate(corner, cell, net, f"delay_s{slew}_l{load}", pwl_points(0, clk_ev, vdd),
                 pwl_points(0, d_ev, vdd), load, tstop, method)
    quiet_after = DELAY_HALF - D_LEAD - 0.05    # last instant before D moves again
    out = {}
    for (crise, qrise), k in DELAY_ARCS.items():
        r = q_edge(w, edges[k], edges[k] - D_LEAD + 0.5, edges[k] + quiet_after, qrise)
        if r is None:
            raise CharError(f"{corner} slew {slew} load {load}: Q did not capture at edge {k}")
        out[(crise, qrise)] = r
    for k in QUIET_EDGES.values():
        if not settled(w, edges[k] + quiet_after, False):
            raise CharError(f"{corner} slew {slew} load {load}: Q changed at edge {k}, which holds it")
    # energy drawn from VDD (pJ) in windows that hold one event each and do not
    # overlap: D's move (and what it sets off in the transparent latch) up to
    # the start of the CLK ramp, then the CLK edge and what it sets off
    energy = {}
    for k, t in enumerate(edges):
        b = ramp_points(t, 0.0, 1.0, slew)[0][0] - 0.05
        energy[("clk", k)] = -w.charge(w.ivdd, b, t + quiet_after) * vdd * 1e12
        energy[("d", k)] = -w.charge(w.ivdd, t - D_LEAD - 0.5, b) * vdd * 1e12
    return out, energy


# ---------------------------------------------------------------- setup and hold

class ConstraintStimulus(NamedTuple):
    """CLK and D of one setup or hold run (PWL corners, ns and V) and its times."""
    clk: list
    d: list
    new: int          # the value the capturing edge must take
    t_pre: float      # the pre-edge (50%), which sets Q to the old value
    t_cap: float      # the capturing edge (50%)
    t_chk: float      # Q must hold the old value here
    tstop: float


def constraint_stimulus(kind, clk_rise, d_rise, dslew, cslew, offset, vdd) -> ConstraintStimulus:
    """setup: D moves to the new value `offset` ns before the capturing edge
    (the constrained transition is that move: rising if d_rise).
    hold: D takes the captured value long before the edge and leaves it
    `offset` ns after the edge (the constrained transition is the leaving
    one: rising if d_rise, so the captured value is its opposite).
    The characterisation and the driver bench of yokededge/drivergate.py use it."""
    clk_start = 1 if clk_rise else 0          # the pre-edge goes the other way
    new = (1 if d_rise else 0) if kind == "setup" else (0 if d_rise else 1)
    t_pre, t_cap = 1.0, 1.0 + HALF
    if kind == "setup":
        d_ev = [(t_cap - offset, new, dslew)]
    else:
        d_ev = [(t_pre + 1.0, new, dslew), (t_cap + offset, 1 - new, dslew)]
    clk_ev = [(t_pre, 1 - clk_start, cslew), (t_cap, clk_start, cslew)]
    return ConstraintStimulus(pwl_points(clk_start, clk_ev, vdd), pwl_points(1 - new, d_ev, vdd),
                              new, t_pre, t_cap, t_pre + 1.5, t_cap + HALF - 1.5)


def driver_res(corner: str, clk_rise: bool, d_rise: bool) -> tuple[float, float]:
    """(D's, CLK's) driver resistance (ohm) of a setup or hold run: sg13g2_buf_1's
    output resistance for the direction of the constrained D move and of the
    capturing CLK edge (yokededge/driver.py)."""
    r = driver.resistance(corner)
    return r["rise" if d_rise else "fall"], r["rise" if clk_rise else "fall"]


def pin_cross(w: Wave, v, t0: float, t1: float, rising: bool, what: str) -> float:
    """The first 50% crossing of a pin's wave in [t0, t1] (ns); none is an error."""
    mid = w.crossings(v, 0.5 * w.vdd, t0, t1, rising)
    if not mid:
        raise CharError(f"{what}: no {'rising' if rising else 'falling'} 50% crossing in [{t0}, {t1}] ns")
    return mid[0]


def constraint_run(corner, cell, net, kind, clk_rise, d_rise, dslew, cslew, offset, method=FAST):
    """One setup or hold run with the sources `offset` ns apart
    (constraint_stimulus), the pins driven through driver_res: (CLK-Q delay
    from CLK's 50% point at the pin, or None if capture fails; the offset at
    the pins, D's 50% point to CLK's, or None when D's move lies past the run)."""
    vdd = kit.CORNERS[corner]["vdd"]
    st = constraint_stimulus(kind, clk_rise, d_rise, dslew, cslew, offset, vdd)
    new, t_cap, t_chk, tstop = st.new, st.t_cap, st.t_chk, st.tstop
    job = f"{kind}_{'r' if clk_rise else 'f'}{'r' if d_rise else 'f'}_d{dslew}_c{cslew}"
    w = simulate(corner, cell, net, job, st.clk, st.d, CON_LOAD, tstop, method,
                 res=driver_res(corner, clk_rise, d_rise))
    # the pre-edge must have left Q at the old value
    if not settled(w, t_chk, new == 0):
        raise CharError(f"{job}: the pre-edge did not set Q")
    t_clk = pin_cross(w, w.clk, t_cap - 1.0, t_cap + 1.0, clk_rise, f"{job} CLK")
    # Q must reach the new value and still hold it at the end (a hold
    # violation shows as Q turning back once D has left)
    r = q_edge(w, t_clk, max(t_cap - 1.0, t_chk), tstop, new == 1)
    # the constrained D move at the pin: setup, D's move to the new value;
    # hold, D leaving it (the direction of d_rise either way)
    t_move = t_cap - offset if kind == "setup" else t_cap + offset
    pin = None
    if t_move + 0.5 < tstop:          # the long hold's D leaves after the run's end
        t_d = pin_cross(w, w.d, t_move - 1.0, min(t_move + 1.5, tstop), d_rise, f"{job} D")
        pin = t_clk - t_d if kind == "setup" else t_d - t_clk
    return (None if r is None else r[0]), pin


def bisect(passes, lo: float, hi: float, steps: int) -> float:
    """Smallest passing offset to within (hi-lo)/2**steps, by exactly `steps`
    bisection steps; `lo` must fail and `hi` must pass (checked), so an
    undecided bracket is an error, never a figure. Returns the passing end."""
    if not passes(hi):
        raise CharError(f"bisection: the upper bracket {hi} does not pass")
    if passes(lo):
        raise CharError(f"bisection: the lower bracket {lo} passes")
    return bisect_bracket(passes, lo, hi, steps)


# near_search: the bracket width of the walk from a neighbouring point's
# figure, the fixed number of bisection steps inside it (32 ps / 2**7 = 0.25 ps),
# and the most walking steps one search may take.
NEAR_WIDTH = 0.032               # ns
NEAR_STEPS = 7                   # bisection steps in the walked bracket
NEAR_WALK = 40                   # walking steps at most (1.28 ns); more is an error
COLD_STEPS = 14                  # bisection steps over BISECT_LO..BISECT_HI without a neighbour (0.21 ps)


def near_search(probe, lo_lim: float, hi_lim: float, guess: float, first: bool | None = None,
                width: float = NEAR_WIDTH, steps: int = NEAR_STEPS,
                max_walk: int = NEAR_WALK) -> float:
    """Smallest passing x in [lo_lim, hi_lim] by a fixed number of bisection
    steps (the specification, section 6.1) inside a bracket found from a
    neighbouring table point's figure `guess`: walk from the guess by `width`
    (down while x passes, up while it fails) until the outcome changes, which
    gives a bracket [lo, hi] no wider than `width` whose two ends were both
    run, lo failing and hi passing; then exactly `steps` bisection steps in
    it; the figure is the passing end (width / 2**steps above the edge at
    most). probe(x) -> bool; `first` is probe(guess) when already run. A limit
    is run at most once: lo_lim passing or hi_lim failing is an error (an
    undecided bracket is never a figure), and so is a walk longer than
    max_walk steps: the search is limited by count."""
    x = min(max(guess, lo_lim), hi_lim)
    ok = probe(x) if first is None else first
    lo = hi = None
    walked = 0
    while True:
        if ok:
            hi = x
        else:
            lo = x
        if lo is not None and hi is not None:
            break
        if ok and x <= lo_lim:
            raise CharError(f"search: the lower limit {lo_lim} passes")
        if not ok and x >= hi_lim:
            raise CharError(f"search: the upper limit {hi_lim} does not pass")
        if walked == max_walk:
            raise CharError(f"search: no bracket within {max_walk} steps of {width} ns from {guess}")
        x = max(x - width, lo_lim) if ok else min(x + width, hi_lim)
        ok = probe(x)
        walked += 1
    return bisect_bracket(probe, lo, hi, steps)


def bisect_bracket(passes, lo: float, hi: float, steps: int) -> float:
    """Exactly `steps` bisection steps in [lo, hi], whose ends the caller has
    run (lo fails, hi passes); the passing end."""
    for _ in range(steps):
        mid = 0.5 * (lo + hi)
        if passes(mid):
            hi = mid
        else:
            lo = mid
    return hi


def constraint(corner, cell, net, kind, clk_rise, d_rise, dslew, cslew, method=FAST,
               guess: float | None = None) -> float:
    """Setup or hold time (ns) at the pins: the offset at which CLK-Q grows 10%
    above its long-offset value or capture fails (the specification, section
    6.1). The search runs over the offset of the sources, between BISECT_LO
    (must fail) and BISECT_HI (must pass): by method.bisect_steps bisection
    steps over that bracket ("bisect"), or ("near") by near_search from
    `guess`, a neighbouring table point's figure, and by COLD_STEPS steps over
    the whole bracket when there is none. The figure is the pin offset of the
    run at the passing end."""
    args = (corner, cell, net, kind, clk_rise, d_rise, dslew, cslew)
    ref, _ = constraint_run(*args, LONG_OFFSET, method)
    if ref is None:
        raise CharError(f"{kind} {args[4:]}: no capture at the long offset")
    pins = {}

    def passes(offset):
        dly, pins[offset] = constraint_run(*args, offset, method)
        return dly is not None and dly <= DELAY_GROWTH * ref

    if method.search == "bisect":
        x = bisect(passes, BISECT_LO, BISECT_HI, method.bisect_steps)
    elif guess is None:
        x = bisect(passes, BISECT_LO, BISECT_HI, COLD_STEPS)
    else:
        x = near_search(passes, BISECT_LO, BISECT_HI, guess)
    if pins.get(x) is None:
        raise CharError(f"{kind} {args[4:]}: D's move at the passing offset {x} ns is not in its run")
    return pins[x]


def constraint_table(corner, cell, net, kind, clk_rise, d_rise, method=FAST) -> dict:
    """The CON_SLEWS x CON_SLEWS table of one setup or hold arc {(dslew, cslew): ns},
    point by point, each searched from its neighbour's figure (the previous CLK
    slew, or the previous D slew at the first CLK slew)."""
    out = {}
    for i, ds in enumerate(CON_SLEWS):
        for j, cs in enumerate(CON_SLEWS):
            if j > 0:
                guess = out[(ds, CON_SLEWS[j - 1])]
            elif i > 0:
                guess = out[(CON_SLEWS[i - 1], cs)]
            else:
                guess = None
            out[(ds, cs)] = constraint(corner, cell, net, kind, clk_rise, d_rise, ds, cs,
                                       method, guess)
    return out


# ---------------------------------------------------------------- minimum pulse width

MPW_HI = 2.0                   # widest pulse tried, ns: it must pass


def pulse_run(corner, cell, net, high: bool, new: int, slew: float, width: float,
              method=FAST) -> bool:
    """Does a CLK pulse (high if `high`) of `width` ns (50% to 50%) leave Q at
    `new`? The edge opening the pulse shows the latch that sampled D=new for a
    long time; the latch made transparent by that edge held the old value and
    must take `new` within the pulse, since it drives Q after the closing
    edge. Pass: Q crosses 50% towards `new` once, never back, and ends within
    10% of VDD of its rail."""
    vdd = kit.CORNERS[corner]["vdd"]
    c0 = 1 if high else 0            # CLK level before the pre-edge
    t_pre, t_open = 1.0, 1.0 + HALF
    t_d, t_chk = t_pre + 1.0, t_pre + 1.5
    tstop = t_open + width + HALF / 2
    clk_ev = [(t_pre, 1 - c0, slew), (t_open, c0, slew), (t_open + width, 1 - c0, slew)]
    d_ev = [(t_d, new, D_SLEW)]
    job = f"mpw_{'h' if high else 'l'}{new}_s{slew}"
    w = simulate(corner, cell, net, job, pwl_points(c0, clk_ev, vdd),
                 pwl_points(1 - new, d_ev, vdd), CON_LOAD, tstop, method)
    if not settled(w, t_chk, new == 0):
        raise CharError(f"{job}: the pre-edge did not set Q")
    if not settled(w, tstop, new == 1):
        return False
    towards = w.crossings(w.q, 0.5 * vdd, t_chk, tstop, new == 1)
    back = w.crossings(w.q, 0.5 * vdd, t_chk, tstop, new == 0)
    return len(towards) == 1 and not back


def min_pulse(corner, cell, net, high: bool, slew: float, method=FAST) -> float:
    """Minimum CLK pulse width (ns, 50% to 50%), high or low, at one CLK slew:
    the larger over D=0 and D=1, between the narrowest pulse that still reaches
    both rails (its ramps meet; if that pulse passes, it is the figure) and
    MPW_HI, which must pass. "bisect": each D value by method.bisect_steps
    bisection steps over that whole bracket. "near": D=0 by near_search
    walking up from the narrowest pulse; D=1 first at D=0's figure, which is
    then the larger (the figure) if it passes, else by near_search walking up
    from it (a pass there would be a non-monotonic pulse rule: the walk starts
    from a failing end)."""
    lo = slew / (SLEW_HI - SLEW_LO) + 0.001

    def probe(new):
        return lambda wd: pulse_run(corner, cell, net, high, new, slew, wd, method)

    if method.search == "bisect":
        out = []
        for new in (0, 1):
            passes = probe(new)
            out.append(lo if passes(lo) else bisect(passes, lo, MPW_HI, method.bisect_steps))
        return worst_of(out)
    figure = lo
    for new in (0, 1):
        first = probe(new)(figure)
        if not first:
            figure = near_search(probe(new), lo, MPW_HI, figure, first=first)
    return figure


def worst_of(xs) -> float:
    xs = list(xs)
    if not xs:
        raise CharError("worst of nothing")
    return float(max(xs))


# ---------------------------------------------------------------- leakage and pin capacitance

LEAK_STATES = [(c, d, q) for c in (0, 1) for d in (0, 1) for q in (0, 1)]


LEAK_HOLD = 1000.0   # ns the state is held before leakage is read (see below)
LEAK_WINDOW = 100.0  # ns at the end over which the VDD current is averaged
# Time steps of the leakage runs: a 2 ns maximum step, and forced time points
# every 5 ps around the edges that set the state. Without the fine points the
# node that only a pass device holds is left at a wrong level after the edge
# (0.27 V instead of about 0.16 V on yo_detff_yu12_1 at typ), and the
# CLK-high, Q=0 leakage came out 10 to 15 times too high (found by the
# independent bench of tests/test_liberty_xcheck.py).
LEAK_MAXSTEP = "2n"
LEAK_FINE = (0.5, 3.5, 0.005)   # ns: from, to, step of forced time points around the edges that set the state


def leakage_state(corner, cell, net, clk, d, q, method=FAST) -> float:
    """VDD leakage power (pW) with CLK=clk, D=d held and Q=q stored: the mean
    VDD current over the last LEAK_WINDOW ns of a LEAK_HOLD ns hold, with
    Gear integration so that no trapezoidal ringing enters the current.
    A low level kept on a node that only a pass device drives is not static:
    its current drifts for microseconds, and on yo_detff_yu12_1's extracted
    netlist with CLK held high, D=1 and Q=0, Q was seen to flip between 3 and
    10 us at slow (between 30 and 100 us at typ). The 1 us hold keeps clear of
    that; Q is checked to hold its state at the end."""
    vdd = kit.CORNERS[corner]["vdd"]
    # an edge into CLK=clk captures q, then D moves to d
    clk_w = pwl_points(1 - clk, [(1.0, clk, 0.02)], vdd)
    d_w = pwl_points(q, [(2.0, d, 0.02)], vdd)
    t0, t1, dt = LEAK_FINE
    fine = " ".join(f"{t0 + i * dt:.4f}n 0" for i in range(int(round((t1 - t0) / dt)) + 1))
    w = simulate(corner, cell, net, f"leak_c{clk}d{d}q{q}", clk_w, d_w, CON_LOAD, LEAK_HOLD,
                 method, maxstep=LEAK_MAXSTEP,
                 options=f".option method=gear\n* time points only: forced steps around the edges\nVFINE fine 0 PWL(0n 0 {fine})")
    if not settled(w, 10.0, q == 1) or not settled(w, LEAK_HOLD, q == 1):
        raise CharError(f"leakage state CLK={clk} D={d} Q={q} not held")
    i = -w.charge(w.ivdd, LEAK_HOLD - LEAK_WINDOW, LEAK_HOLD) / (LEAK_WINDOW * 1e-9)
    if i <= 0:
        raise CharError(f"leakage state CLK={clk} D={d} Q={q}: VDD current {i} A is not positive")
    return i * vdd * 1e12


def pin_caps(corner, cell, net, method=FAST) -> dict:
    """Input capacitance (pF) of CLK and D, rise and fall, from the charge each
    ideal source delivers over its ramp and 1 ns after, over VDD, for each
    state of the other input. Returns {(pin, 'rise'|'fall'): [values...]}."""
    vdd = kit.CORNERS[corner]["vdd"]
    s = CAP_SLEW
    # CLK toggles with D low, then with D high; D toggles with CLK low, then high
    clk_ev = [(2.0, 1, s), (4.0, 0, s), (8.0, 1, s), (10.0, 0, s), (16.0, 1, s)]
    d_ev = [(6.0, 1, s), (12.0, 0, s), (14.0, 1, s), (18.0, 0, s), (20.0, 1, s)]
    w = simulate(corner, cell, net, "pincap", pwl_points(0, clk_ev, vdd),
                 pwl_points(0, d_ev, vdd), CON_LOAD, 22.0, method)
    half = s / (SLEW_HI - SLEW_LO) / 2
    out = {}
    for pin, cur, events in (("CLK", w.iclk, clk_ev), ("D", w.id, d_ev)):
        for t50, new, _ in events:
            # current into the pin = minus the source's branch current
            qin = -w.charge(cur, t50 - half - 0.01, t50 + half + 1.0)
            c = abs(qin) / vdd * 1e12
            out.setdefault((pin, "rise" if new else "fall"), []).append(c)
    return out


# ---------------------------------------------------------------- all of it

def characterise(cell: str, corner: str, source: str = "extracted", method: Method = FAST) -> dict:
    """Every figure of one corner, ready for liberty.write()."""
    # one run folder per characterisation process, removed when it succeeds
    root = kit.build_dir("charlib", cell, corner, f"run{os.getpid()}_{method.name}")
    net = netlist(cell, source) + (root,)
    jobs = {}
    try:
        with ThreadPoolExecutor(max_workers=workers()) as pool:
            # the longest jobs first: the setup and hold tables, then pulse widths
            for kind in ("setup", "hold"):
                for cr in (True, False):
                    for dr in (True, False):
                        if method.search == "near":
                            jobs[(kind, cr, dr)] = pool.submit(
                                constraint_table, corner, cell, net, kind, cr, dr, method)
                            continue
                        for ds in CON_SLEWS:
                            for cs in CON_SLEWS:
                                jobs[(kind, cr, dr, ds, cs)] = pool.submit(
                                    constraint, corner, cell, net, kind, cr, dr, ds, cs, method)
            for high in (True, False):
                for s in SLEWS:
                    jobs[("mpw", high, s)] = pool.submit(min_pulse, corner, cell, net, high, s,
                                                         method)
            for s in SLEWS:
                for ld in LOADS:
                    jobs[("delay", s, ld)] = pool.submit(delay_point, corner, cell, net, s, ld,
                                                         method)
            for st in LEAK_STATES:
                jobs[("leak",) + st] = pool.submit(leakage_state, corner, cell, net, *st, method)
            jobs[("caps",)] = pool.submit(pin_caps, corner, cell, net, method)
            res = collect(jobs, f"charlib {cell} {corner}")
    finally:
        close_sessions(root)
    for key in [k for k in res if len(k) == 3 and k[0] in ("setup", "hold")]:
        for (ds, cs), v in res.pop(key).items():
            res[key + (ds, cs)] = v
    c = kit.CORNERS[corner]
    data = dict(cell=cell, corner=corner, source=source, vdd=c["vdd"], temp=c["temp"],
                area=cell_area(cell), slews=SLEWS, loads=LOADS, con_slews=CON_SLEWS,
                delay={}, constraint={}, leakage={}, power={}, caps=res[("caps",)])
    vdd = c["vdd"]
    for (cr, qr) in DELAY_ARCS:
        for i, s in enumerate(SLEWS):
            for j, ld in enumerate(LOADS):
                dly, tr = res[("delay", s, ld)][0][(cr, qr)]
                data["delay"].setdefault((cr, qr), np.zeros((len(SLEWS), len(LOADS))))[i, j] = dly
                data["delay"].setdefault((cr, qr, "tr"), np.zeros((len(SLEWS), len(LOADS))))[i, j] = tr
    for kind in ("setup", "hold"):
        for cr in (True, False):
            for dr in (True, False):
                t = np.zeros((len(CON_SLEWS), len(CON_SLEWS)))
                for i, ds in enumerate(CON_SLEWS):
                    for j, cs in enumerate(CON_SLEWS):
                        t[i, j] = res[(kind, cr, dr, ds, cs)]
                data["constraint"][(kind, cr, dr)] = t
    for st in LEAK_STATES:
        data["leakage"][st] = res[("leak",) + st]
    # Internal energy (pJ). Q: VDD energy of a capturing edge less the energy
    # VDD gives the load on a Q rise (C*VDD^2), the mean of the rising- and
    # falling-edge arcs of that Q direction. CLK: VDD energy of the edges that
    # leave Q unchanged, at the smallest load. D: VDD energy of D's moves in the
    # bench at the smallest slew and load (D slew D_SLEW), mean of CLK low and high.
    for qr in (True, False):
        t = np.zeros((len(SLEWS), len(LOADS)))
        for i, s in enumerate(SLEWS):
            for j, ld in enumerate(LOADS):
                t[i, j] = q_power(res[("delay", s, ld)][1], ld, vdd, qr)
        data["power"][("Q", qr)] = t
    for cr in (True, False):
        data["power"][("CLK", cr)] = np.array(
            [clk_power(res[("delay", s, LOADS[0])][1], cr) for s in SLEWS])
    e0 = res[("delay", SLEWS[0], LOADS[0])][1]
    data["power"][("D", True)] = d_power(e0, True)
    data["power"][("D", False)] = d_power(e0, False)
    data["d_slew"] = D_SLEW
    data["mpw"] = {high: np.array([res[("mpw", high, s)] for s in SLEWS]) for high in (True, False)}
    shutil.rmtree(root)
    return data


def q_power(energy: dict, load: float, vdd: float, q_rise: bool) -> float:
    """Internal energy (pJ) of a Q move, from one delay point's energies: the
    VDD energy of a capturing edge less what VDD gives the load on a Q rise
    (C*VDD^2), the mean of the rising- and falling-edge arcs of that Q direction."""
    ks = [DELAY_ARCS[(cr, q_rise)] for cr in (True, False)]
    return mean_of([energy[("clk", k)] for k in ks]) - (load * vdd * vdd if q_rise else 0.0)


def clk_power(energy: dict, clk_rise: bool) -> float:
    """Internal energy (pJ) of a CLK edge that leaves Q unchanged (taken at the smallest load)."""
    return energy[("clk", QUIET_EDGES[clk_rise])]


def d_power(energy: dict, d_rise: bool) -> float:
    """Internal energy (pJ) of a D move: the mean over the bench's D moves of that
    direction (CLK low and CLK high), taken at the smallest slew and load."""
    moves, prev = [], _D_AT_EDGE[0]
    for k, v in enumerate(_D_AT_EDGE):
        if v != prev and (v == 1) == d_rise:
            moves.append(energy[("d", k)])
        prev = v
    return mean_of(moves)


def collect(jobs: dict, label: str) -> dict:
    """Results of the futures in `jobs` (keyed by tuples whose first item is
    the stage), printing one progress line per finished job; the first
    failure is raised."""
    totals, done = {}, {}
    for k in jobs:
        totals[k[0]] = totals.get(k[0], 0) + 1
    keys = {f: k for k, f in jobs.items()}
    res = {}
    for f in as_completed(keys):
        k = keys[f]
        res[k] = f.result()
        done[k[0]] = done.get(k[0], 0) + 1
        print(f"{label}: {k[0]} {done[k[0]]}/{totals[k[0]]} (ngspice runs {runs_done()})",
              flush=True)
    return res


def built_lib(cell: str, corner: str) -> Path:
    """Where the build writes its Liberty of `cell` at `corner` (see the module text)."""
    return kit.BUILD / "charlib" / cell / f"{cell}_{corner}.lib"


def mean_of(xs) -> float:
    xs = list(xs)
    if not xs:
        raise CharError("mean of nothing")
    return float(sum(xs) / len(xs))


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.split("\n\n")[0])
    ap.add_argument("cell")
    ap.add_argument("--corner", choices=list(kit.CORNERS), action="append",
                    help="default: the CI corners (typ, slow)")
    ap.add_argument("--netlist", choices=("extracted", "cdl"), default="extracted")
    ap.add_argument("--out", type=Path, help="write DIR/CELL_<corner>.lib only "
                    "(default: build/charlib/CELL/, the built Liberty)")
    ap.add_argument("--cost-json", type=Path,
                    help="write the ngspice CPU seconds and wall seconds of each corner to this "
                         "JSON file (the characterisation benchmark, reports/ci_cost.md)")
    ap.add_argument("--write", action="store_true",
                    help="also write the committed views: cells/CELL/CELL_<corner>.lib and, "
                         "with typ, the specify block of cells/CELL/CELL.v")
    a = ap.parse_args(argv)
    from . import liberty
    if a.write and a.netlist != "extracted":
        ap.error("--write takes the extracted netlist only (the specification, section 6)")
    if a.write and a.out:
        ap.error("--write and --out exclude each other")
    digest = kit.source_digest()      # the sources as the characterisation starts
    gds = gds_path(a.cell)
    newer = kit.older_than_sources(gds) if gds.is_file() else []
    if newer:
        ap.error(f"{gds} is older than {', '.join(newer)}: "
                 f"run `python -m yokededge.layout {a.cell}` first")
    corners = a.corner or kit.CI_CORNERS
    out = kit.cell_dir(a.cell)
    cost = {}
    for corner in corners:
        print(f"charlib {a.cell} {corner}: characterising with {workers()} workers", flush=True)
        cpu0, wall0 = spice.cpu_seconds(), time.time()
        text = liberty.write(characterise(a.cell, corner, a.netlist))
        cost[corner] = {"ngspice_cpu_s": round(spice.cpu_seconds() - cpu0, 1),
                        "wall_s": round(time.time() - wall0, 1), "ngspice_runs": runs_done()}
        print(f"charlib {a.cell} {corner}: {cost[corner]['ngspice_cpu_s']} ngspice CPU-s, "
              f"{cost[corner]['wall_s']} s wall", flush=True)
        if a.out:
            a.out.mkdir(parents=True, exist_ok=True)
            paths = [a.out / f"{a.cell}_{corner}.lib"]
            paths[0].write_text(text)
        elif a.netlist == "cdl":
            paths = [kit.build_dir("charlib", a.cell, "cdl") / f"{a.cell}_{corner}.lib"]
            paths[0].write_text(text)
        else:
            paths = [kit.write_built(built_lib(a.cell, corner), text, digest)]
            if a.write:
                paths.append(out / f"{a.cell}_{corner}.lib")
                paths[-1].write_text(text)
        for path in paths:
            print(f"charlib {a.cell} {corner}: wrote {path}", flush=True)
    if a.cost_json:
        a.cost_json.parent.mkdir(parents=True, exist_ok=True)
        a.cost_json.write_text(json.dumps({
            "cell": a.cell, "corners": cost, "workers": workers(),
            "commit": kit.git_head(), "command": "python -m yokededge.charlib " + " ".join(
                argv if argv is not None else sys.argv[1:])}, indent=1) + "\n")
        print(f"charlib {a.cell}: wrote {a.cost_json}", flush=True)
    if a.write and liberty.SPEC_CORNER in corners:
        v = out / f"{a.cell}.v"
        liberty.update_verilog(v, out / f"{a.cell}_{liberty.SPEC_CORNER}.lib", a.cell)
        print(f"wrote the specify block of {v}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
