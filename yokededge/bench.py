"""The bench of the specification, section 5: one cell at one corner as one
ngspice session with one thread (section 5.4), on the cell's extracted
netlist.

The circuit (section 5.2): the cell (its subcircuit renamed `yo_bench_dut`),
Q loaded with 11.5 fF, CLK and D each driven through the kit's sg13g2_buf_1
(its subcircuit read from the kit's netlist at run time) from a driver supply
VDRV; a second pair of the same drivers with nothing attached, on their own
supply VREF, takes the same sources in the same transient: that is the
no-cell reference run of section 5.3, and the cell's local clock and data
power is VDRV's less VREF's. The kit's sg13g2_dfrbpq_1 takes RESET_B from the
cell's supply. The clock source is a PULSE and the data source picks one of
several PWL waves by a parameter; every time in them is an expression of the
parameter `bit`, so `alterparam` and `reset` change the rate inside the
session.

What the session runs, in this order (all times 50% points):
1. CLK-Q: for each capturing edge and Q direction, D moves midway between
   two edges (the stimulus of section 5.1) and the edge after it captures;
   the delay is read from the CLK pin to Q, and the CLK slew (20-80%) at the
   pin (per edge, the mean of its Q-rise and Q-fall runs: the pin's load
   depends on the state the cell holds).
2. D-Q: for each capturing edge and Q direction, the minimum of the D-to-Q
   delay (D pin to Q) over D's arrival, found by DQ_STEPS bisection steps on
   the sign of the delay's slope (each step compares D at the midpoint with D
   DQ_DELTA later). A run counts as not captured (infinite delay) unless Q is
   within 10% of VDD of the old rail just before the capturing edge and of the
   new rail before the next one.
3. Power and energy per bit: the 128-cycle runs of the four patterns at the
   base rate (yokededge/stimulus.py); charge of VDD, VDRV and VREF integrated
   over 128 whole clock cycles from a quiet point (lead - bit/4); the same
   runs check every capture after the first two.
4. Maximum data rate: for each stream (a DETFF: 10101010 and 11001100, each
   with its first bit on a rising and on a falling edge; the single-edge cell:
   10101010), RATE_STEPS bisection steps on the bit period between RATE_LO_PS
   and RATE_HI_PS on 16-bit runs (the pass rule of section 5.3). The figure is
   the longest of the streams' periods (the lowest rate); then every stream
   runs again at that period and at CHECK_FACTORS times it: all must pass, or
   the bench fails (section 5.3: a failure there is an error, never a figure).

The session prints one `YO ...` line per result; `parse` turns them into the
figures (delays in ps, power in uW, energy in fJ) and fails on a missing or
garbled line, a failed measure or "Timestep too small" (yokededge.spice).
The figures go to build/bench/<cell>/<corner>/bench.json; `python -m
yokededge.bench` also writes reports/bench/<cell>_<corner>.json (committed)
and reports/<cell>_bench.md.

Run: `python -m yokededge.bench [--corner C ...] [cell ...]` (default: every
cell folder and sg13g2_dfrbpq_1 at typ and slow; one process a session, side
by side).
"""
import argparse
import json
import math
import os
import re
import shutil
import sys
import time
from concurrent.futures import ProcessPoolExecutor, as_completed
from pathlib import Path

from . import extract as ex
from . import kit, spice
# Load, capture rule and the first bits left unchecked: the simulation gate's
# (sections 5.2 and 5.3); base rate, edges and lead: the stimuli's (section 5.1).
from .simgate import CAPTURE_FRACTION as CAPTURE, LOAD_F, SKIP_BITS
from .stimulus import BIT_PS as BASE_BIT_PS, EDGE_PS, LEAD_PS, PATTERNS, load as load_stimulus

KIT_REFERENCE = "sg13g2_dfrbpq_1"   # the kit's flip-flop, the reference row (section 5.6)
TIES = {KIT_REFERENCE: {"RESET_B": "vdd"}}
STREAM_BITS = 16                    # the 16-bit sequences of section 5.1
DQ_STEPS = 9                        # bisection steps for the minimum D-Q delay
DQ_DELTA_PS = 2                     # slope probe
DQ_RANGE_PS = (-150, 900)           # D arrival before the capturing edge
RATE_STEPS = 11                     # bisection steps on the bit period
RATE_LO_PS = 100                    # a DETFF's clock is a triangle here (100 ps edges)
RATE_LO_SETFF_PS = 200              # the single-edge clock is a triangle here
RATE_HI_PS = 2100
CHECK_FACTORS = (1.02, 1.1, 1.25, 1.6, 2.5)
TMAX_TIMING = "5p"                  # ngspice maximum step, delay and rate runs
TMAX_POWER = "10p"                  # the 128-cycle runs (+0.15% power against 1 ps, toolchain notes)
CORNERS_CI = tuple(kit.CI_CORNERS)
PORTS = ("CLK", "D", "Q", "VDD", "VSS")


class BenchError(RuntimeError):
    """The bench could not give a figure that can be trusted."""


def kind_of(cell: str) -> str:
    """detff for a double-edge cell, setff for a single-edge one."""
    if cell.startswith("yo_detff_"):
        return "detff"
    if cell.startswith("yo_setff_") or cell == KIT_REFERENCE:
        return "setff"
    raise BenchError(f"{cell}: not a flip-flop of the bench (yo_detff_*, yo_setff_* or {KIT_REFERENCE})")


def edges(kind: str) -> list[str]:
    return ["rise", "fall"] if kind == "detff" else ["rise"]


def streams(kind: str) -> list[tuple[str, str]]:
    """(pattern, phase) of the maximum-data-rate search (section 5.3)."""
    if kind == "detff":
        return [(p, ph) for p in ("10101010", "11001100") for ph in ("rise", "fall")]
    return [("10101010", "rise")]


# ---------------------------------------------------------------- netlists

def extracted(cell: str, out_dir: Path) -> Path:
    """The cell's netlist from the project's extractor (Magic): a project
    cell from its built GDS, the kit's flip-flop from the kit's GDS."""
    if cell == KIT_REFERENCE:
        gds = kit.kit_file(kit.STD_GDS)
    else:
        gds = kit.BUILD / cell / f"{cell}.gds"
        if not gds.is_file():
            raise BenchError(f"no layout {gds}: run `python -m yokededge.layout {cell}` first")
    return ex.extract(gds, cell, out_dir)


def extracted_whole(cell: str, out_dir: Path) -> Path:
    """extracted(cell) into a folder of this process beside out_dir, its files
    then moved into out_dir one by one (os.replace): a gate running beside
    this one that reads the netlist out_dir/<cell>.spice (the `netlist` of a
    bench.json) finds the old file or the whole new one, never none."""
    out_dir = Path(out_dir)
    tmp = out_dir.parent / f".{out_dir.name}.{os.getpid()}.tmp"
    if tmp.exists():
        shutil.rmtree(tmp)
    path = extracted(cell, tmp)
    out_dir.mkdir(parents=True, exist_ok=True)
    for f in sorted(tmp.iterdir()):
        os.replace(f, out_dir / f.name)
    tmp.rmdir()
    return out_dir / path.name


def dut_text(netlist: Path, cell: str) -> tuple[str, list[str]]:
    """The extracted subcircuit renamed yo_bench_dut, and its ports."""
    text = Path(netlist).read_text()
    pat = re.compile(rf"^(\s*\.subckt\s+){re.escape(cell)}(\s)", re.I | re.M)
    if len(pat.findall(text)) != 1:
        raise BenchError(f"{netlist}: not exactly one .subckt {cell}")
    text = pat.sub(r"\1yo_bench_dut\2", text)
    ports = ex.read_netlist(netlist, cell).ports
    need = set(PORTS) | set(TIES.get(cell, {}))
    if set(p.upper() for p in ports) != need:
        raise BenchError(f"{cell}: ports {ports}, expected {sorted(need)}")
    return text, ports


# ---------------------------------------------------------------- deck

def _ps(x: float) -> str:
    return f"{x:g}p"


def _data_pwl(bits: str) -> str:
    """PWL of a bit sequence whose times are expressions of bit (ps params)."""
    pts = [f"0 {{{bits[0]}*vdd}}"]
    for i in range(1, len(bits)):
        if bits[i] != bits[i - 1]:
            mid = f"(lead+({i}-0.5)*bit)"
            pts.append(f"{{{mid}-edge/2}} {{{bits[i - 1]}*vdd}}")
            pts.append(f"{{{mid}+edge/2}} {{{bits[i]}*vdd}}")
    return "PWL(" + " ".join(pts) + ")"


def waves(kind: str) -> list[tuple[str, str, str]]:
    """(name, bits, PWL) of every data wave; index = the `sel` parameter.
    Wave 0 is the D-Q wave (one move of D at dqt, from level dqa)."""
    out = [("dq", "", "PWL(0 {dqa*vdd} {dqt-edge/2} {dqa*vdd} {dqt+edge/2} {(1-dqa)*vdd})")]
    for p in PATTERNS:
        st = load_stimulus(f"{kind}_run128_{p}")
        if (st.bit_ps, st.edge_ps, st.lead_ps) != (BASE_BIT_PS, EDGE_PS, LEAD_PS):
            raise BenchError(f"stimulus {st.name}: timing differs from the bench's")
        out.append((f"run_{p}", st.bits, _data_pwl(st.bits)))
    for p in sorted({p for p, _ in streams(kind)}):
        st = load_stimulus(("pattern_" if kind == "detff" else "setff_pattern_") + p)
        if len(st.bits) != STREAM_BITS:
            raise BenchError(f"stimulus {st.name}: not {STREAM_BITS} bits")
        out.append((f"stream_{p}", st.bits, _data_pwl(st.bits)))
    return out


def circuit(cell: str, corner: str, netlist: Path) -> str:
    kind = kind_of(cell)
    dut, ports = dut_text(netlist, cell)
    bind = {"CLK": "clk", "D": "d", "Q": "q", "VDD": "vdd", "VSS": "0"}
    bind.update(TIES.get(cell, {}))
    if kind == "detff":   # clock period two bits, each half one bit
        pw, per = "{bit-edge}", "{2*bit}"
    else:                 # clock period one bit
        pw, per = "{bit/2-edge}", "{bit}"
    wv = waves(kind)
    # ngspice 45's B-source `sel==3` came out false with sel = 3 (measured while
    # writing this), so each wave is picked by a distance test instead.
    mux = " + ".join(f"(abs(sel-{k})<0.5)*v(w{k})" for k in range(len(wv)))
    lines = [
        spice.header(corner, f"bench of section 5, {cell}"),
        kit.kit_subckt("sg13g2_buf_1"),
        dut,
        f".param bit={_ps(BASE_BIT_PS)} edge={_ps(EDGE_PS)} lead={_ps(LEAD_PS)}",
        ".param cpol=0 sel=0 dqa=0 dqt=3n",
        "VDD vdd 0 {vdd}",
        "VDRV vdrv 0 {vdd}",
        "VREF vref 0 {vdd}",
        f"VCLK clk_src 0 PULSE({{cpol*vdd}} {{(1-cpol)*vdd}} {{lead-edge/2}} {{edge}} {{edge}} {pw} {per})",
    ]
    lines += [f"VW{k} w{k} 0 {pwl}" for k, (_, _, pwl) in enumerate(wv)]
    lines += [
        f"BDSRC d_src 0 V = {mux}",
        "XBC clk clk_src vdrv 0 sg13g2_buf_1",
        "XBD d d_src vdrv 0 sg13g2_buf_1",
        "XRC clk_ref clk_src vref 0 sg13g2_buf_1",
        "XRD d_ref d_src vref 0 sg13g2_buf_1",
        "XDUT " + " ".join(bind[p.upper()] for p in ports) + " yo_bench_dut",
        f"CLOAD q 0 {LOAD_F:.4g}",
    ]
    return "\n".join(lines) + "\n"


class Control:
    """Text of the .control section, built block by block."""

    def __init__(self, vdd: float):
        self.vdd = vdd
        self.lines = ["set num_threads=1", "set noaskquit"]

    def add(self, *lines: str) -> None:
        self.lines += list(lines)

    def run(self, sel: int, cpol: int, bit_expr: str, tstop_expr: str, tmax: str, extra=()) -> None:
        """Set the parameters, re-read the circuit, run one transient."""
        self.add(f"let setbit = {bit_expr}",
                 f"alterparam sel = {sel}", f"alterparam cpol = {cpol}", "alterparam bit = $&setbit",
                 *extra, "reset",
                 f"let tstop = {tstop_expr}",
                 f"tran 1p $&tstop 0 {tmax}")

    def capture(self, bits_vec: str, nbits: int, bit_expr: str) -> None:
        """okv = 1 if Q is within 10% of VDD of bits_vec[i] before the edge
        after edge i, for every i from SKIP_BITS to nbits - 1."""
        lo, hi = CAPTURE * self.vdd, (1 - CAPTURE) * self.vdd
        self.add("let okv = 1", f"let ib = {SKIP_BITS}",
                 f"while ib < {nbits}",
                 f"  let ts = {LEAD_PS}e-12 + (ib+1)*({bit_expr}) - {EDGE_PS / 2}e-12",
                 "  meas tran qs find v(q) at=$&ts",
                 f"  let want = {bits_vec}[ib]",
                 "  if want > 0.5",
                 f"    if qs < {hi:.6g}",
                 "      let okv = 0",
                 "    end",
                 "  else",
                 f"    if qs > {lo:.6g}",
                 "      let okv = 0",
                 "    end",
                 "  end",
                 "  let ib = ib + 1",
                 "end")

    def text(self) -> str:
        return ".control\n" + "\n".join(self.lines) + "\nquit\n.endc\n"


def _bits_vector(name: str, bits: str) -> list[str]:
    return [f"compose {name} values " + " ".join(bits)]


def stream_run(c: Control, sel: dict, p: str, ph: str, period_expr: str) -> None:
    """One 16-bit stream run at bit period period_expr (s); leaves okv."""
    name = f"stream_{p}"
    c.run(sel[name], 0 if ph == "rise" else 1, period_expr,
          f"{LEAD_PS}e-12 + {STREAM_BITS}*({period_expr})", TMAX_TIMING)
    c.capture(f"b_{name}", STREAM_BITS, period_expr)
    c.add("destroy all")


def _vectors(c: Control, wv) -> None:
    """Every vector the loops use, made before the first run (in the const
    plot, which `destroy all` keeps), and the expected bits of each wave."""
    c.add("let okv = 0", "let ib = 0", "let ts = 0", "let want = 0", "let setbit = 0", "let tstop = 0",
          "let lo = 0", "let hi = 0", "let mid = 0", "let step = 0", "let te = 0",
          "let f1 = 0", "let f2 = 0", "let tw = 0", "let tdq = 0", "let pmax = 0", "let pchk = 0",
          "let pfix = 0")
    for name, bits, _ in wv[1:]:
        c.lines += _bits_vector(f"b_{name}", bits)


def streams_deck(cell: str, corner: str, netlist: Path, bit_ps: float) -> str:
    """A session that runs every stream of section 5.3 once at bit_ps and
    prints `YO stream <pattern> <phase> <1 pass | 0 fail>`."""
    kind = kind_of(cell)
    wv = waves(kind)
    sel = {name: k for k, (name, _, _) in enumerate(wv)}
    c = Control(kit.CORNERS[corner]["vdd"])
    _vectors(c, wv)
    c.add(f"let pfix = {bit_ps}e-12")
    for p, ph in streams(kind):
        stream_run(c, sel, p, ph, "pfix")
        c.add(f'echo "YO stream {p} {ph} $&okv"')
    return circuit(cell, corner, netlist) + c.text() + ".end\n"


def streams_pass(cell: str, corner: str, netlist: Path, bit_ps: float, run_dir: Path) -> dict:
    """{"<pattern>/<phase>": passed} of streams_deck's session."""
    log = spice.run(streams_deck(cell, corner, netlist, bit_ps), run_dir, name="streams")
    out = {}
    for m in re.finditer(r"^YO stream (\S+) (\S+) (\S+)$", log, re.M):
        out[f"{m.group(1)}/{m.group(2)}"] = _num(m.group(3), "YO stream") > 0.5
    want = {f"{p}/{ph}" for p, ph in streams(kind_of(cell))}
    if set(out) != want:
        raise BenchError(f"stream session printed {sorted(out)}, expected {sorted(want)}")
    return out


EDGE_INDEX = {"detff": {"rise": 2, "fall": 3}, "setff": {"rise": 2}}   # the capturing edge k of each run


def clkq_block(c: Control, kind: str, sel: dict) -> None:
    """CLK-Q and the CLK slew at the pin for each capturing edge and Q
    direction: D (from level a) moves midway between edges k-1 and k."""
    vdd, vh, base = c.vdd, c.vdd / 2, f"{BASE_BIT_PS}e-12"
    for e in edges(kind):
        for q in ("rise", "fall"):
            k = EDGE_INDEX[kind][e]
            a = 0 if q == "rise" else 1
            c.add(f"let te = {LEAD_PS}e-12 + {k}*{base}", f"let tdq = te - {base}/2")
            c.run(sel["dq"], 0, base, f"{LEAD_PS}e-12 + {k + 1}*{base}", TMAX_TIMING,
                  extra=(f"alterparam dqa = {a}", "alterparam dqt = $&tdq"))
            first, second = (0.2 * vdd, 0.8 * vdd) if e == "rise" else (0.8 * vdd, 0.2 * vdd)
            c.add("let tw = te - 150e-12",
                  f"meas tran cq trig v(clk) val={vh:.6g} td=$&tw cross=1 targ v(q) val={vh:.6g} td=$&tw cross=1",
                  f"meas tran cs trig v(clk) val={first:.6g} td=$&tw cross=1 targ v(clk) val={second:.6g} td=$&tw cross=1",
                  f"let ts = {LEAD_PS}e-12 + {k + 1}*{base} - {EDGE_PS / 2}e-12",
                  "meas tran qs find v(q) at=$&ts",
                  f'echo "YO clkq {e} {q} $&cq $&cs $&qs"',
                  "destroy all")


def clkq_deck(cell: str, corner: str, netlist: Path) -> str:
    """A session of the CLK-Q runs alone (the bench's first block)."""
    kind = kind_of(cell)
    wv = waves(kind)
    c = Control(kit.CORNERS[corner]["vdd"])
    _vectors(c, wv)
    clkq_block(c, kind, {name: k for k, (name, _, _) in enumerate(wv)})
    return circuit(cell, corner, netlist) + c.text() + ".end\n"


def clkq_only(cell: str, corner: str, netlist: Path, run_dir: Path) -> dict:
    """{"clkq_ps": {edge: {q: ps}}, "clk_slew_ps": {edge: ps}} of clkq_deck's session."""
    log = spice.run(clkq_deck(cell, corner, netlist), run_dir, name="clkq")
    out = {"clkq_ps": {}, "clk_slew_ps": {}}
    for e in edges(kind_of(cell)):
        for q in ("rise", "fall"):
            m = re.search(rf"^YO clkq {e} {q} (\S+) (\S+) (\S+)$", log, re.M)
            if not m:
                raise BenchError(f"clkq session: no line for the {e} edge, Q {q}")
            out["clkq_ps"].setdefault(e, {})[q] = _num(m.group(1), "YO clkq") * 1e12
            out["clk_slew_ps"][e] = out["clk_slew_ps"].get(e, 0.0) + _num(m.group(2), "YO clkq") * 1e12 / 2
    return out


def control(cell: str, corner: str) -> str:
    kind = kind_of(cell)
    vdd = kit.CORNERS[corner]["vdd"]
    wv = waves(kind)
    sel = {name: k for k, (name, _, _) in enumerate(wv)}
    c = Control(vdd)
    base = f"{BASE_BIT_PS}e-12"
    vh = vdd / 2
    _vectors(c, wv)
    combos = [(e, q) for e in edges(kind) for q in ("rise", "fall")]
    edge_index = EDGE_INDEX[kind]

    def dq_eval(e: str, q: str, s_expr: str, out: str):
        """One D-Q run: D reaches 50% at (edge - s); out = delay (s), or 1 if
        not captured by edge k alone."""
        k = edge_index[e]
        a = 0 if q == "rise" else 1
        c.add(f"let te = {LEAD_PS}e-12 + {k}*{base}", f"let tdq = te - ({s_expr})")
        c.run(sel["dq"], 0, base, f"{LEAD_PS}e-12 + {k + 1}*{base}", TMAX_TIMING,
              extra=(f"alterparam dqa = {a}", "alterparam dqt = $&tdq"))
        # Q still on the old rail just before the capturing edge (so that an
        # early move through the other latch, a hold failure at edge k-1, is
        # never read as a capture), and on the new rail before the next edge
        c.add(f"let ts = te - {EDGE_PS / 2}e-12",
              "meas tran qb find v(q) at=$&ts",
              f"let ts = {LEAD_PS}e-12 + {k + 1}*{base} - {EDGE_PS / 2}e-12",
              "meas tran qs find v(q) at=$&ts",
              "let okv = 0")
        hi_, lo_ = f"{(1 - CAPTURE) * vdd:.6g}", f"{CAPTURE * vdd:.6g}"
        if a == 0:
            c.add(f"if qs > {hi_}", f"  if qb < {lo_}", "    let okv = 1", "  end", "end")
        else:
            c.add(f"if qs < {lo_}", f"  if qb > {hi_}", "    let okv = 1", "  end", "end")
        c.add(f"let {out} = 1",
              "if okv > 0.5",
              "  let tw = tdq - 200e-12",
              f"  meas tran dqm trig v(d) val={vh:.6g} td=$&tw cross=1 targ v(q) val={vh:.6g} td=$&tw cross=1",
              f"  let {out} = dqm",
              "end",
              "destroy all")

    # 1. CLK-Q and CLK slew at the pin, D midway between edges
    clkq_block(c, kind, sel)
    # 2. minimum D-Q delay by bisection on the slope
    for e, q in combos:
        c.add(f"let lo = {DQ_RANGE_PS[0]}e-12", f"let hi = {DQ_RANGE_PS[1]}e-12", "let step = 0",
              f"while step < {DQ_STEPS}",
              "let mid = (lo + hi) / 2")
        dq_eval(e, q, "mid", "f1")
        dq_eval(e, q, f"mid - {DQ_DELTA_PS}e-12", "f2")
        c.add(f'echo "YO dqstep {e} {q} $&step $&mid $&f1 $&f2"',
              "if f2 < f1",
              "  let hi = mid",
              "else",
              "  let lo = mid",
              "end",
              "let step = step + 1",
              "end")
    # 3. 128-cycle runs: charge of each supply over 128 whole clock cycles
    for p in PATTERNS:
        name = f"run_{p}"
        bits = wv[sel[name]][1]
        cycles = len(bits) // (2 if kind == "detff" else 1)
        period = 2 * BASE_BIT_PS if kind == "detff" else BASE_BIT_PS
        t0 = LEAD_PS - BASE_BIT_PS / 4
        t1 = t0 + cycles * period
        c.run(sel[name], 0, base, f"{LEAD_PS}e-12 + {len(bits)}*{base}", TMAX_POWER)
        c.add(f"meas tran qcell integ i(vdd) from={t0:g}p to={t1:g}p",
              f"meas tran qdrv integ i(vdrv) from={t0:g}p to={t1:g}p",
              f"meas tran qref integ i(vref) from={t0:g}p to={t1:g}p")
        c.capture(f"b_{name}", len(bits), base)
        c.add(f'echo "YO power {p} $&qcell $&qdrv $&qref $&okv {t1 - t0:g} {len(bits)}"', "destroy all")
    # 4. maximum data rate
    lo_ps = RATE_LO_PS if kind == "detff" else RATE_LO_SETFF_PS

    c.add("let pmax = 0")
    for p, ph in streams(kind):
        c.add(f"let lo = {lo_ps}e-12", f"let hi = {RATE_HI_PS}e-12")
        stream_run(c, sel, p, ph, "hi")
        c.add(f'echo "YO ratehi {p} {ph} $&hi $&okv"',
              "if okv < 0.5",
              f'  echo "YO rate {p} {ph} 0 0"',
              "else",
              "let step = 0",
              f"while step < {RATE_STEPS}",
              "let mid = (lo + hi) / 2")
        stream_run(c, sel, p, ph, "mid")
        c.add(f'echo "YO ratestep {p} {ph} $&step $&mid $&okv"',
              "if okv > 0.5", "  let hi = mid", "else", "  let lo = mid", "end",
              "let step = step + 1",
              "end",
              f'echo "YO rate {p} {ph} $&hi 1"',
              "if hi > pmax", "  let pmax = hi", "end",
              "end")
    c.add(f'echo "YO pmax $&pmax"', "if pmax > 0")
    for f in (1.0,) + CHECK_FACTORS:
        for p, ph in streams(kind):
            c.add(f"let pchk = pmax * {f}")
            stream_run(c, sel, p, ph, "pchk")
            c.add(f'echo "YO check {f:g} {p} {ph} $&pchk $&okv"')
    c.add("end")
    return c.text()


def deck(cell: str, corner: str, netlist: Path) -> str:
    return circuit(cell, corner, netlist) + control(cell, corner) + ".end\n"


# ---------------------------------------------------------------- results

_YO = re.compile(r"^YO (\S+)(.*)$", re.M)


def _num(tok: str, what: str) -> float:
    """A finite number; "nan", "inf" and anything else that is not one are errors."""
    try:
        v = float(tok)
    except ValueError:
        raise BenchError(f"{what}: {tok!r} is not a number") from None
    if not math.isfinite(v):
        raise BenchError(f"{what}: {tok!r} is not a finite number")
    return v


def parse(log: str, cell: str, corner: str) -> dict:
    """Figures from the session's `YO` lines; anything missing or garbled is an error."""
    kind = kind_of(cell)
    vdd = kit.CORNERS[corner]["vdd"]
    recs = {}
    for m in _YO.finditer(log):
        tag, rest = m.group(1), m.group(2).split()
        recs.setdefault(tag, []).append(rest)
    combos = [(e, q) for e in edges(kind) for q in ("rise", "fall")]
    out = {"cell": cell, "corner": corner, "kind": kind, "vdd": vdd, "load_ff": LOAD_F * 1e15,
           "clkq_ps": {}, "clk_slew_ps": {}, "dq_ps": {}, "dq_at_ps": {}}

    def one(tag, key, n):
        rows = [r for r in recs.get(tag, []) if r[:len(key)] == list(key)]
        if len(rows) != 1 or len(rows[0]) != len(key) + n:
            raise BenchError(f"{cell} {corner}: result line 'YO {tag} {' '.join(key)}' missing or garbled")
        return [_num(x, f"YO {tag} {' '.join(key)}") for x in rows[0][len(key):]]

    for e, q in combos:
        cq, cs, qs = one("clkq", (e, q), 3)
        want_high = q == "rise"
        if (qs < (1 - CAPTURE) * vdd) if want_high else (qs > CAPTURE * vdd):
            raise BenchError(f"{cell} {corner}: the CLK-Q run did not capture on the {e} edge (Q {q})")
        out["clkq_ps"].setdefault(e, {})[q] = cq * 1e12
        # the CLK pin's load depends on the state the cell holds: the slew of
        # an edge is the mean of its Q-rise and Q-fall runs
        out["clk_slew_ps"][e] = out["clk_slew_ps"].get(e, 0.0) + cs * 1e12 / 2
        steps = [r for r in recs.get("dqstep", []) if r[:2] == [e, q]]
        if len(steps) != DQ_STEPS or any(len(r) != 6 for r in steps):
            raise BenchError(f"{cell} {corner}: {len(steps)} D-Q steps ({e}, Q {q}), expected {DQ_STEPS}")
        tried = []  # (delay, D arrival before the edge), both in s; 1 = not captured
        for r in steps:
            mid, f1, f2 = (_num(x, f"YO dqstep {e} {q}") for x in r[3:6])
            tried += [(f1, mid), (f2, mid - DQ_DELTA_PS * 1e-12)]
        best, at = min(tried)
        if best >= 0.999:
            raise BenchError(f"{cell} {corner}: no D-Q run captured on the {e} edge (Q {q})")
        lo, hi = DQ_RANGE_PS
        if not (lo + 2 * DQ_DELTA_PS < at * 1e12 < hi - 2 * DQ_DELTA_PS):
            raise BenchError(f"{cell} {corner}: minimum D-Q ({e}, Q {q}) at the edge of the search range ({at * 1e12:.1f} ps)")
        out["dq_ps"].setdefault(e, {})[q] = best * 1e12
        out["dq_at_ps"].setdefault(e, {})[q] = at * 1e12
    vals = [out["dq_ps"][e][q] for e, q in combos]
    out["dq_mean_ps"] = sum(vals) / len(vals)
    out["power"] = {}
    for p in PATTERNS:
        qcell, qdrv, qref, ok, window, nbits = one("power", (p,), 6)
        window_s = window * 1e-12
        cell_uw = -qcell * vdd / window_s * 1e6
        drive_uw = -(qdrv - qref) * vdd / window_s * 1e6
        total = cell_uw + drive_uw
        out["power"][p] = {"cell_uw": cell_uw, "drive_uw": drive_uw, "total_uw": total,
                           "energy_fj_per_bit": total * 1e-6 * window_s / int(nbits) * 1e15,
                           "bits": int(nbits), "activity": PATTERNS[p], "captured": ok > 0.5}
    out["pdp_fj"] = out["dq_mean_ps"] * 1e-12 * out["power"]["11001100"]["total_uw"] * 1e-6 * 1e15
    per = {}
    for p, ph in streams(kind):
        period, ok = one("rate", (p, ph), 2)
        per[f"{p}/{ph}"] = period * 1e12 if ok > 0.5 else None
    pmax = one("pmax", (), 1)[0] * 1e12
    rate = {"per_stream_bit_ps": per}
    if any(v is None for v in per.values()):
        failing = [k for k, v in per.items() if v is None]
        rate.update(bit_ps=None, gbps=None, set_by=failing[0], checks=[],
                    note=f"no capture at a {RATE_HI_PS} ps bit on {', '.join(failing)}")
    else:
        set_by = max(per, key=lambda k: (per[k], k))
        if abs(pmax - per[set_by]) > 0.01:
            raise BenchError(f"{cell} {corner}: the session's longest period {pmax} ps is not the streams' {per[set_by]} ps")
        checks = []
        for f in (1.0,) + CHECK_FACTORS:
            for p, ph in streams(kind):
                period, ok = one("check", (f"{f:g}", p, ph), 2)
                checks.append({"factor": f, "stream": f"{p}/{ph}", "bit_ps": period * 1e12, "pass": ok > 0.5})
        bad = [ch for ch in checks if not ch["pass"]]
        if bad:
            raise BenchError(f"{cell} {corner}: the maximum data rate is not a figure: at {bad[0]['factor']} x "
                             f"{per[set_by]:.1f} ps the {bad[0]['stream']} stream fails "
                             f"({len(bad)} of {len(checks)} checks fail; section 5.3)")
        bit = per[set_by]
        rate.update(bit_ps=bit, gbps=1e3 / bit, set_by=set_by, checks=checks,
                    step_ps=(RATE_HI_PS - (RATE_LO_PS if kind == "detff" else RATE_LO_SETFF_PS)) / 2 ** RATE_STEPS)
        rate["f_clk_ghz"] = rate["gbps"] / (2 if kind == "detff" else 1)
    out["rate"] = rate
    return out


# ---------------------------------------------------------------- running

def bench_dir(cell: str, corner: str) -> Path:
    return kit.build_dir("bench", cell, corner)


def stimulus_files() -> list[Path]:
    """The stimulus files the bench reads (sources of its figures besides yokededge/)."""
    from .stimulus import STIM_DIR
    return sorted(STIM_DIR.glob("*.stim"))


def run(cell: str, corner: str, netlist: Path, run_dir: Path | None = None) -> dict:
    """One session: write the deck, run ngspice (one thread), parse, save
    bench.json (with the digest of the sources it was made from beside it)."""
    run_dir = Path(run_dir) if run_dir else bench_dir(cell, corner)
    digest = kit.source_digest(stimulus_files())
    start = time.monotonic()
    log = spice.run(deck(cell, corner, netlist), run_dir, name="bench")
    res = parse(log, cell, corner)
    res["ngspice_s"] = round(time.monotonic() - start, 1)
    res["netlist"] = str(netlist)
    kit.write_built(run_dir / "bench.json", json.dumps(res, indent=1, sort_keys=True) + "\n", digest)
    return res


def built_or_run(cells: list[str], corners: list[str]) -> dict:
    """{(cell, corner): figures}: what `make` left in build/bench/ when it was
    made from the sources now in the work tree, the other sessions run here.

    Gates that run side by side (the bench gate and its cross-check) both ask
    for these figures: the look and the runs happen under one lock
    (build/bench.lock), so a session runs once and the other gate, waiting,
    then finds its bench.json current. A project cell's layout missing or
    older than the sources is built first (layout.build), as the gates that
    run before the bench's in the test list would have built it."""
    with kit.build_lock("bench"):
        out, todo = {}, []
        for c in cells:
            for k in corners:
                path = kit.read_built(kit.BUILD / "bench" / c / k / "bench.json", stimulus_files())
                if path is None:
                    todo.append((c, k))
                else:
                    out[(c, k)] = json.loads(path.read_text())
        for c in sorted({c for c, _ in todo}):
            gds = kit.BUILD / c / f"{c}.gds"
            if c != KIT_REFERENCE and (not gds.is_file() or kit.older_than_sources(gds)):
                from . import layout
                print(f"== {c}: layout for the bench: wrote {layout.build(c)}", flush=True)
            out.update(run_all([c], [k for cc, k in todo if cc == c]))
    return out


def _session(cell: str, corner: str, netlist: str) -> dict:
    return run(cell, corner, Path(netlist))


def cells_default() -> list[str]:
    return sorted(p.name for p in kit.CELLS.glob("yo_*") if p.is_dir()) + [KIT_REFERENCE]


def run_all(cells: list[str], corners: list[str], jobs: int | None = None, keep_going: bool = False):
    """Every (cell, corner) session side by side; prints progress. Returns the
    figures {(cell, corner): dict}; a failed session raises BenchError, or with
    keep_going returns (figures, {(cell, corner): reason})."""
    nets = {}
    for cell in cells:
        print(f"== {cell}: extraction for the bench", flush=True)
        nets[cell] = extracted_whole(cell, kit.build_dir("bench", cell, "extract"))
    todo = [(c, k) for c in cells for k in corners]
    jobs = jobs or max(1, min(len(todo), os.cpu_count() or 1))
    out, errors = {}, {}
    with ProcessPoolExecutor(max_workers=jobs) as pool:
        futs = {pool.submit(_session, c, k, str(nets[c])): (c, k) for c, k in todo}
        for n, fut in enumerate(as_completed(futs), 1):
            c, k = futs[fut]
            try:
                out[(c, k)] = fut.result()
                print(f"== bench {c} {k}: done ({n} of {len(todo)} sessions)", flush=True)
            except (BenchError, spice.SpiceError, ex.ExtractError, kit.KitError) as e:
                errors[(c, k)] = str(e)
                print(f"== bench {c} {k}: FAILED ({n} of {len(todo)} sessions): {e}", flush=True)
    if keep_going:
        return out, errors
    if errors:
        raise BenchError("; ".join(errors.values()))
    return out


def main(argv=None) -> int:
    """Run the sessions, write the figures and reports. A session that fails is
    written down with its reason (reports/bench/<cell>_<corner>.json holds the
    error, never a figure); the exit code is 1 if one at a CI corner failed."""
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("cells", nargs="*")
    ap.add_argument("--corner", action="append")
    args = ap.parse_args(argv)
    cells = args.cells or cells_default()
    corners = args.corner or list(CORNERS_CI)
    results, errors = run_all(cells, corners, keep_going=True)
    from . import benchreport
    benchreport.write(results, " ".join(["python -m yokededge.bench"] + list(argv if argv is not None else sys.argv[1:])),
                      errors)
    ci_failed = [k for k in errors if k[1] in CORNERS_CI]
    for (c, k), why in sorted(errors.items()):
        print(f"bench {c} {k}: no figures: {why}", flush=True)
    return 1 if ci_failed else 0


if __name__ == "__main__":
    sys.exit(main())
