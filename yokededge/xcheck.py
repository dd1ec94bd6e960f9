"""Independent benches that cross-check a DETFF's committed Liberty entries
(the specification, sections 6, 6.1 and 7.5): at least one point of every
table and every simulated attribute.

Written apart from yokededge/charlib.py: the decks are the text files in
tests/cases/xcheck/ (PULSE and PWL sources of their own, .meas statements for
every figure); setup, hold and minimum pulse width come from sweeps at fixed
steps (a coarse grid, then finer grids inside the bracket the grid before
found), not from bisection, and each stage of a sweep is ONE ngspice run with
every point as its own instance of the cell. Only the kit paths (spice.header), the ngspice runner
(spice.run, which fails on "Timestep too small" and failed measures) and the
extractor are shared with the rest of the project.

Sweep figure: the smallest grid value from which every larger grid value
passes (so a pass that is followed by a fail further up does not count).
Setup and hold are driven as the specification, section 6.1, asks of them:
each source drives its pin through the output resistance of the kit's
sg13g2_buf_1, measured by this module's own deck (driver.sp), and the figure
is the offset at the pins of the point the sweep ends on."""
import re
import threading
from concurrent.futures import ThreadPoolExecutor

from . import extract, kit, layout, spice

CELL = "yo_detff_yu12_1"
DECKS = kit.ROOT / "tests" / "cases" / "xcheck"
OUT = kit.BUILD / "xcheck"
LOAD = 0.0115                       # pF, Q load of the constraint and pulse benches (section 5.2)
GROWTH = 1.10                       # setup/hold: CLK-Q at most 10% above its long-offset value
RAMP = 1 / 0.6                      # 0-100% ramp over 20-80% slew of a linear ramp
WORKERS = 3                         # ngspice sessions at once (one thread each)


class XcheckError(RuntimeError):
    """A bench gave no figure that can be trusted."""


def netlist() -> tuple[str, list[str]]:
    """The committed layout, built and extracted under build/xcheck/."""
    gds = layout.build(CELL, out_dir=OUT / "gds")
    path = extract.extract(gds, CELL, OUT / "extract")
    return path.read_text(), extract.port_order(path, CELL)


def dut(name: str, nodes: dict, ports: list[str]) -> str:
    """An instance line bound by port name (CLK, D, Q, VDD; VSS is ground)."""
    nodes = dict(nodes, VSS="0")
    return f"X{name} " + " ".join(nodes[p.upper()] for p in ports) + f" {CELL}"


def fill(text: str, corner: str, subs: dict) -> str:
    vdd = kit.CORNERS[corner]["vdd"]
    subs = dict(subs, vdd=f"{vdd:g}", **{"vdd/2": f"{vdd / 2:g}", "v20": f"{0.2 * vdd:g}",
                                         "v80": f"{0.8 * vdd:g}"})
    out = re.sub(r"\{([^{}]+)\}", lambda m: str(subs[m.group(1)]) if m.group(1) in subs
                 else m.group(0), text)
    left = re.findall(r"\{[^{}]+\}", out)
    if left:
        raise XcheckError(f"deck placeholders not filled: {left[:5]}")
    return out


def run(deck: str, name: str) -> dict[str, float]:
    """Run one deck; return every .meas result it defines (all must be there)."""
    names = re.findall(r"^\.meas\s+tran\s+(\w+)", deck, re.M | re.I)
    log = spice.run(deck, OUT / "runs" / name, name)
    return spice.measures(log, names)


def pwl(points: list[tuple[float, float]]) -> str:
    """PWL text from (ns, V) points, which must rise strictly in time."""
    for (t0, _), (t1, _) in zip(points, points[1:]):
        if t1 <= t0:
            raise XcheckError(f"PWL points out of order at {t1} ns")
    return "PWL(" + " ".join(f"{t:.6g}n {v:.6g}" for t, v in points) + ")"


def wave(start: float, steps: list[tuple[float, float, float]]) -> str:
    """A level `start` (V) and steps (50% time ns, new level V, 0-100% ramp ns)."""
    pts, level = [(0.0, start)], start
    for t50, new, ramp in steps:
        pts += [(t50 - ramp / 2, level), (t50 + ramp / 2, new)]
        level = new
    return pwl(pts)


# ---------------------------------------------------------------- fixed decks

def delay_bench(corner: str, net) -> dict[str, float]:
    text, ports = net
    duts = "\n".join([dut("A", dict(CLK="cka", D="d", Q="qa", VDD="vdd"), ports),
                      dut("B", dict(CLK="cka", D="d", Q="qb", VDD="vdd"), ports),
                      dut("C", dict(CLK="ckc", D="d", Q="qc", VDD="vddc"), ports)])
    deck = fill((DECKS / "delay.sp").read_text(), corner,
                dict(HEADER=spice.header(corner, "xcheck delay"), NETLIST=text, DUTS=duts))
    m = run(deck, f"delay_{corner}")
    vdd = kit.CORNERS[corner]["vdd"]
    want = [0, 1, 0, 0, 1, 0]               # Q before e1..e5 and at the end
    for inst in "abc":
        got = [m[f"q{inst}{k}"] for k in range(1, 7)]
        if any(abs(g - w * vdd) > 0.1 * vdd for g, w in zip(got, want)):
            raise XcheckError(f"delay bench, instance {inst}: Q levels {got}, expected {want}")
    out = {}
    for arc, key in (("rising_edge", "r"), ("falling_edge", "f")):
        for q, qk in (("rise", "r"), ("fall", "f")):
            out[(arc, f"cell_{q}")] = m[f"a_{key}{qk}"] * 1e9
            out[(arc, f"{q}_transition")] = m[f"b_{key}{qk}"] * 1e9
            out[(arc, f"{q}_energy")] = -m[f"c_{key}{qk}"] * vdd * 1e12    # pJ
    return out


def pincap_bench(corner: str, net) -> dict:
    text, ports = net
    deck = fill((DECKS / "pincap.sp").read_text(), corner,
                dict(HEADER=spice.header(corner, "xcheck pin capacitance"), NETLIST=text,
                     DUT=dut("P", dict(CLK="clk", D="d", Q="q", VDD="vdd"), ports)))
    m = run(deck, f"pincap_{corner}")
    vdd = kit.CORNERS[corner]["vdd"]
    pf = {k: abs(v) / vdd * 1e12 for k, v in m.items()}
    empty = {"ck": (pf["ck0_r2"], pf["ck0_f6"]), "d": (pf["d0_r10"], pf["d0_f22"])}
    out = {"reference_pf": (pf["cr_r2"], pf["cr_f6"])}
    for pin, key in (("CLK", "ck"), ("D", "d")):
        for sense, tag in (("rise", "_r"), ("fall", "_f")):
            base = empty[key][0 if sense == "rise" else 1]
            vals = [v - base for k, v in pf.items() if k.startswith(key + tag)]
            out[(pin, sense)] = vals          # one value per state of the other input
    return out


# the instances X0 .. X7 of tests/cases/xcheck/leakage.sp, in order
LEAK_STATES = ["!CLK&!D&Q", "CLK&D&Q", "!CLK&!D&!Q", "CLK&!D&!Q", "CLK&D&!Q",
               "!CLK&D&!Q", "!CLK&D&Q", "CLK&!D&Q"]


def leakage_bench(corner: str, net) -> dict:
    text, ports = net
    duts = "\n".join(dut(str(k), dict(CLK=f"c{k}", D=f"d{k}", Q=f"q{k}", VDD=f"v{k}"), ports)
                     for k in range(len(LEAK_STATES)))
    deck = fill((DECKS / "leakage.sp").read_text(), corner,
                dict(HEADER=spice.header(corner, "xcheck leakage"), NETLIST=text, DUTS=duts,
                     FINE=pwl_fine()))
    m = run(deck, f"leakage_{corner}")
    vdd = kit.CORNERS[corner]["vdd"]
    states = dict(enumerate(LEAK_STATES))
    out = {}
    for k, when in states.items():
        q = when.endswith("&Q")
        if abs(m[f"lq{k}"] - (vdd if q else 0.0)) > 0.1 * vdd:
            raise XcheckError(f"leakage state {when}: Q is {m[f'lq{k}']:.3f} V at the end")
        out[when] = -m[f"li{k}"] * vdd * 1e12          # pW, 900-1000 ns window
        out[when + " at 0.5 us"] = -m[f"lj{k}"] * vdd * 1e12
    return out


def power_bench(corner: str, net, kslew: float, dcslew: float, dslew: float, load: float,
                half: float = 5.0) -> dict:
    """CLK and D internal energy (pJ) from tests/cases/xcheck/power.sp: a quiet
    CLK rise and fall (Q=0, and Q=1 beside them) at CLK slew kslew, and D's four
    moves against Q (D slew dslew, CLK slew dcslew), events `half` ns apart.
    Returns {("CLK", rise): E} (Q=0), {("CLK", rise, "Q=1"): E},
    {("D", rise): mean over CLK low and high}, and each D move on its own."""
    text, ports = net
    vdd = kit.CORNERS[corner]["vdd"]
    h = half
    kr, cr, dr = kslew * RAMP, dcslew * RAMP, dslew * RAMP
    ckd_levels = [0, vdd, 0, vdd, 0, vdd, 0]           # CLK after each edge at h .. 7h
    d_moves = [2.5 * h, 3.5 * h, 5.5 * h, 6.5 * h]      # D: rise, fall, rise, fall
    subs = dict(
        HEADER=spice.header(corner, "xcheck internal power"), NETLIST=text,
        DUTS="\n".join([dut("KR", dict(CLK="ckr", D="dk", Q="qkr", VDD="vkr"), ports),
                        dut("KF", dict(CLK="ckf", D="dk", Q="qkf", VDD="vkf"), ports),
                        dut("KR1", dict(CLK="ckr", D="dk1", Q="qkr1", VDD="vkr1"), ports),
                        dut("KF1", dict(CLK="ckf", D="dk1", Q="qkf1", VDD="vkf1"), ports),
                        dut("D", dict(CLK="ckd", D="dd", Q="qd", VDD="vdx"), ports)]),
        H=f"{h:g}", KSLEW=f"{kslew:g}", DCSLEW=f"{dcslew:g}", DSLEW=f"{dslew:g}",
        KLOAD=f"{load:g}",
        CKR=wave(0.0, [(h, vdd, kr), (2 * h, 0.0, kr), (3 * h, vdd, kr)]),
        CKF=wave(vdd, [(h, 0.0, kr), (2 * h, vdd, kr), (3 * h, 0.0, kr)]),
        DK=wave(vdd, [(1.5 * h, 0.0, dr)]), DK1=wave(0.0, [(1.5 * h, vdd, dr)]),
        CKD=wave(vdd, [((k + 1) * h, v, cr) for k, v in enumerate(ckd_levels)]),
        DD=wave(0.0, [(t, v, dr) for t, v in zip(d_moves, [vdd, 0.0, vdd, 0.0])]),
        KW0=f"{3 * h - kr / 2 - 0.05:g}", KW1=f"{3.5 * h - 0.05:g}",
        KQB=f"{3 * h - kr / 2 - 0.1:g}", TSTOP=f"{7.5 * h:g}",
        # D move n: from before its ramp (DW2n) to before the next CLK ramp (DW2n+1)
        **{f"DW{2 * n}": f"{t - dr / 2 - 0.05:g}" for n, t in enumerate(d_moves)},
        **{f"DW{2 * n + 1}": f"{t + h / 2 - cr / 2 - 0.05:g}" for n, t in enumerate(d_moves)},
        **{f"DQ{n + 1}": f"{t - 0.1:g}" for n, t in enumerate(d_moves + [7.5 * h + 0.05])})
    m = run(fill((DECKS / "power.sp").read_text(), corner, subs), f"power_{corner}_h{h:g}")
    want = dict(qkr_b=0, qkf_b=0, qkr1_b=1, qkf1_b=1, qkr_e=0, qkf_e=0, qkr1_e=1, qkf1_e=1,
                qd1=0, qd2=1, qd3=0, qd4=1, qd5=0)
    for k, w in want.items():
        if abs(m[k] - w * vdd) > 0.1 * vdd:
            raise XcheckError(f"power bench: {k} is {m[k]:.3f} V, expected {w * vdd:g}")
    e = {k: -v * vdd * 1e12 for k, v in m.items() if k.startswith("e")}      # pJ
    return {("CLK", True): e["ekr"], ("CLK", False): e["ekf"],
            ("CLK", True, "Q=1"): e["ekr1"], ("CLK", False, "Q=1"): e["ekf1"],
            ("D", True): (e["edrh"] + e["edrl"]) / 2, ("D", False): (e["edfl"] + e["edfh"]) / 2,
            ("D", True, "CLK=1"): e["edrh"], ("D", True, "CLK=0"): e["edrl"],
            ("D", False, "CLK=0"): e["edfl"], ("D", False, "CLK=1"): e["edfh"]}


def pwl_fine(t0: float = 1.4, t1: float = 3.5, step: float = 0.005) -> str:
    """A source with no load whose PWL points are breakpoints every `step` ns
    (see tests/cases/xcheck/leakage.sp)."""
    n = int(round((t1 - t0) / step))
    return "VFINE fine 0 " + pwl([(0.0, 0.0)] + [(t0 + i * step, 0.0) for i in range(n + 1)])


# ---------------------------------------------------------------- sweeps

def figure(grid: list[float], passed: list[bool]) -> float | None:
    """The smallest grid value from which every larger one passes (None if the
    largest fails)."""
    best = None
    for x, ok in sorted(zip(grid, passed), reverse=True):
        if not ok:
            break
        best = x
    return best


def grid(lo: float, hi: float, step: float) -> list[float]:
    n = int(round((hi - lo) / step))
    return [round(lo + i * step, 6) for i in range(n + 1)]


def stages(sweep, coarse: list[float], divisions: list[int], low_may_pass=False) -> float:
    """Run `sweep(values) -> [passed]` on the coarse grid, then, for each entry of
    divisions, on a grid that many times finer strictly inside the bracket
    (largest failing value, the figure above it) of the stage before. If the
    smallest coarse value passes, that is the figure when low_may_pass (the
    narrowest pulse that reaches both rails), else an error (no bracket)."""
    ok = sweep(coarse)
    top = figure(coarse, ok)
    if top is None:
        raise XcheckError(f"sweep: the largest value {coarse[-1]} fails")
    if top == coarse[0]:
        if low_may_pass:
            return top
        raise XcheckError(f"sweep: the smallest value {coarse[0]} passes, no bracket")
    step = coarse[1] - coarse[0]
    for div in divisions:
        low = round(top - step, 6)
        step = step / div
        fine = grid(low, top, step)[1:-1]
        top = figure(fine + [top], sweep(fine) + [True])
    return top


# setup/hold bench timing (ns): the edge before, the capturing edge, the next edge
T_PRE, T_CAP, T_NEXT = 1.0, 4.0, 7.0
SETUP_GRID = grid(-0.5, 2.0, 0.5)       # D arrives this long before the capturing edge
HOLD_GRID = grid(-1.5, 1.5, 0.5)        # D leaves this long after the capturing edge
DIVISIONS = [5, 4, 5]                    # grid steps 500 ps, then 100, 25 and 5 ps


_DRIVER: dict = {}
_DRIVER_LOCK = threading.Lock()


def driver_res(corner) -> dict:
    """{"fall": ohm, "rise": ohm}: sg13g2_buf_1's output resistance at `corner`
    (tests/cases/xcheck/driver.sp), the driver of the setup/hold sweeps; run
    once a process (the sweeps run side by side in threads)."""
    with _DRIVER_LOCK:
        return _driver_res(corner)


def _driver_res(corner) -> dict:
    if corner not in _DRIVER:
        vdd = kit.CORNERS[corner]["vdd"]
        probe = 0.1
        m = run(fill((DECKS / "driver.sp").read_text(), corner, dict(
            HEADER=spice.header(corner, "xcheck driver"), CELLS=spice.include_std_cells(),
            PROBE=probe, VFL=f"{probe * vdd:g}", VFH=f"{(1 - probe) * vdd:g}")), f"driver_{corner}")
        if not (abs(m["il"]) > 0 and abs(m["ih"]) > 0):
            raise XcheckError(f"driver {corner}: no current {m}")
        _DRIVER[corner] = {"fall": probe * vdd / abs(m["il"]), "rise": probe * vdd / abs(m["ih"])}
    return _DRIVER[corner]


def constraint_sweep(corner, net, kind, clk_rise, d_rise, dslew, cslew, offsets, tag,
                     ref_delay=None):
    """(reference delay, [(CLK-Q delay ns, passed, pin offset ns) per offset]).
    Offsets are those of the sources; each source drives its pin through the
    driver resistance of its move (driver_res), and the pin offset is D's 50%
    point to CLK's at the pins. Without ref_delay, the largest offset (the top
    of the coarse grid: setup 2.0 ns, hold 1.5 ns) is the long-offset
    reference whose CLK-Q the 10% applies to."""
    text, ports = net
    vdd = kit.CORNERS[corner]["vdd"]
    res = driver_res(corner)
    cr, dr = cslew * RAMP, dslew * RAMP
    c_cap = vdd if clk_rise else 0.0
    clk = wave(c_cap, [(T_PRE, vdd - c_cap, cr), (T_CAP, c_cap, cr), (T_NEXT, vdd - c_cap, cr)])
    if kind == "setup":                  # D moves old -> new at T_CAP - offset and stays
        new = vdd if d_rise else 0.0
        dwave = lambda off: wave(vdd - new, [(T_CAP - off, new, dr)])
        move = lambda off: T_CAP - off
    else:                                 # D = new from T_PRE + 0.8, leaves at T_CAP + offset,
        new = 0.0 if d_rise else vdd      # comes back at T_NEXT - 1.2
        dwave = lambda off: wave(vdd - new, [(T_PRE + 0.8, new, dr), (T_CAP + off, vdd - new, dr),
                                             (T_NEXT - 1.2, new, dr)])
        move = lambda off: T_CAP + off
    point = (DECKS / "constraint_point.sp").read_text()
    pts = []
    for k, off in enumerate(offsets):
        pts.append(fill(point, corner, dict(
            k=k, OFFSET=f"{off:g}", DWAVE=dwave(off), LOAD=f"{LOAD:g}",
            RD=f"{res['rise' if d_rise else 'fall']:.6g}", RC=f"{res['rise' if clk_rise else 'fall']:.6g}",
            DUT=dut(str(k), dict(CLK=f"ck{k}", D=f"d{k}", Q=f"q{k}", VDD="vdd"), ports),
            CDIR="rise" if clk_rise else "fall", QDIR="rise" if new else "fall",
            DDIR="rise" if d_rise else "fall", TDMOVE=f"{move(off) - dr / 2 - 0.05:g}",
            TTRIG=f"{T_CAP - cr / 2 - 0.1:g}", TBEFORE=f"{T_CAP - cr / 2 - 0.05:g}",
            TAFTER=f"{T_NEXT - cr / 2 - 0.05:g}")))
    deck = fill((DECKS / "constraint.sp").read_text(), corner, dict(
        HEADER=spice.header(corner, f"xcheck {kind}"), NETLIST=text, CLK=clk,
        POINTS="\n".join(pts), TPRE=T_PRE, TCAP=T_CAP, TNEXT=T_NEXT,
        TSTOP=f"{T_NEXT + 1.5:g}", MAXSTEP="10p"))
    m = run(deck, tag)
    out = []
    for k in range(len(offsets)):
        if abs(m[f"qb{k}"] - (vdd - new)) > 0.1 * vdd:
            raise XcheckError(f"{tag} point {k}: Q was not at the old value before the edge")
        t_clk, t_d = m[f"tc{k}"] * 1e9, m[f"td{k}"] * 1e9
        pin = t_clk - t_d if kind == "setup" else t_d - t_clk
        out.append((m[f"dl{k}"] * 1e9, abs(m[f"qa{k}"] - new) <= 0.1 * vdd, pin))
    if ref_delay is None:
        ref_delay, ref_ok, _ = out[offsets.index(max(offsets))]
        if not ref_ok:
            raise XcheckError(f"{tag}: no capture at the long offset {max(offsets)} ns")
    return ref_delay, [(d, ok and d <= GROWTH * ref_delay, pin) for d, ok, pin in out]


def constraint(corner, net, kind, clk_rise, d_rise, dslew, cslew) -> dict:
    """Setup or hold (ns) at the pins by fixed-step sweeps of the sources'
    offset in stages (SETUP_GRID or HOLD_GRID, then DIVISIONS): the pin offset
    of the figure's point; also the reference delay and the coarse grid's verdicts."""
    stage = iter(range(100))
    name = f"{kind}_{'r' if clk_rise else 'f'}{'r' if d_rise else 'f'}_{corner}"
    info, pins = {}, {}

    def sweep(offsets):
        ref, res = constraint_sweep(corner, net, kind, clk_rise, d_rise, dslew, cslew,
                                    offsets, f"{name}_{next(stage)}", info.get("ref_delay"))
        info.setdefault("ref_delay", ref)
        info.setdefault("coarse", list(zip(offsets, [ok for _, ok, _ in res])))
        pins.update((off, pin) for off, (_, _, pin) in zip(offsets, res))
        return [ok for _, ok, _ in res]

    value = stages(sweep, SETUP_GRID if kind == "setup" else HOLD_GRID, DIVISIONS)
    return dict(info, value=pins[value], source_offset=value)


# minimum pulse width bench timing (ns)
M_PRE, M_D, M_OPEN, M_SENT = 1.0, 2.0, 3.0, 5.5


def mpw_sweep(corner, net, high, new, slew, widths, tag) -> list[bool]:
    """For each CLK pulse width (ns, 50% to 50%; high or low): passed, with D
    going to `new` (0 or 1) before the pulse."""
    text, ports = net
    vdd = kit.CORNERS[corner]["vdd"]
    r = slew * RAMP
    c0 = vdd if high else 0.0            # the level the pulse goes to
    point = (DECKS / "mpw_point.sp").read_text()
    pts = []
    for k, wd in enumerate(widths):
        clk = wave(c0, [(M_PRE, vdd - c0, r), (M_OPEN, c0, r), (M_OPEN + wd, vdd - c0, r),
                        (M_SENT, c0, r)])
        pts.append(fill(point, corner, dict(
            k=k, NEW=new, WIDTH=f"{wd:g}", CLK=clk, LOAD=f"{LOAD:g}",
            DUT=dut(str(k), dict(CLK=f"ck{k}", D=f"dn{new}", Q=f"q{k}", VDD="vdd"), ports),
            QDIR="rise" if new else "fall", TPRE2=f"{M_PRE + 1.0:g}",
            TEND=f"{M_SENT - r / 2 - 0.05:g}", TBEFORE=f"{M_OPEN - r / 2 - 0.05:g}")))
    deck = fill((DECKS / "mpw.sp").read_text(), corner, dict(
        HEADER=spice.header(corner, "xcheck pulse width"), NETLIST=text, POINTS="\n".join(pts),
        TPRE=M_PRE, TD=M_D, TOPEN=M_OPEN, TSENT=M_SENT, TD0=f"{M_D - 0.05:g}",
        TD1=f"{M_D + 0.05:g}", TSTOP=f"{M_SENT + 1.0:g}", MAXSTEP="5p"))
    m = run(deck, tag)
    out = []
    for k in range(len(widths)):
        if abs(m[f"qb{k}"] - (1 - new) * vdd) > 0.1 * vdd:
            raise XcheckError(f"{tag} point {k}: Q was not at the old value before the pulse")
        once = abs(m[f"tf{k}"] - m[f"tl{k}"]) < 1e-13
        out.append(once and abs(m[f"qe{k}"] - new * vdd) <= 0.1 * vdd)
    return out


MPW_DIVISIONS = [8, 5]                   # grid steps 200 ps, then 25 ps, then 5 ps


def min_pulse(corner, net, high, new, slew) -> float:
    """Narrowest passing CLK pulse (ns) for one D value, by fixed-step sweeps
    from the narrowest pulse whose ramps reach both rails up to 1 ns wider. The
    Liberty figure is the larger over D=0 and D=1."""
    geo = round(slew * RAMP + 0.001, 6)
    coarse = grid(geo, geo + 0.8, 0.2)
    n = iter(range(100))
    return stages(lambda ws: mpw_sweep(corner, net, high, new, slew, ws,
                                       f"mpw_{high:d}{new}_{corner}_{next(n)}"),
                  coarse, MPW_DIVISIONS, low_may_pass=True)


# ---------------------------------------------------------------- all benches

def run_all(plan: dict, power: tuple | None = None) -> dict:
    """Every bench of every corner in plan {corner: (con_points, mpw_points)}:
    con_points {(kind, clk_rise, d_rise): (dslew, cslew)}, mpw_points {high: slew};
    with power = (CLK slew, CLK slew of the D moves, D slew, Q load) also the
    internal-power bench (power_bench) at each corner.
    Returns {corner: {job key: result}}. At most WORKERS ngspice sessions at once;
    the longest single runs (delay, internal power, leakage) are queued first,
    then the sweeps (each a few runs one after another), then the rest."""
    net = netlist()
    jobs = {}
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        for corner in plan:
            jobs[(corner, "delay")] = pool.submit(delay_bench, corner, net)
            if power is not None:
                jobs[(corner, "power")] = pool.submit(power_bench, corner, net, *power)
            jobs[(corner, "leakage")] = pool.submit(leakage_bench, corner, net)
        for corner, (con_points, mpw_points) in plan.items():
            for key, sl in con_points.items():
                jobs[(corner, "con") + key] = pool.submit(constraint, corner, net, *key, *sl)
            for high, sl in mpw_points.items():
                for new in (0, 1):
                    jobs[(corner, "mpw", high, new)] = pool.submit(min_pulse, corner, net, high,
                                                                   new, sl)
        for corner in plan:
            jobs[(corner, "pincap")] = pool.submit(pincap_bench, corner, net)
        done = {k: f.result() for k, f in jobs.items()}
    out = {c: {} for c in plan}
    for k, v in done.items():
        out[k[0]][k[1:]] = v
    return out
