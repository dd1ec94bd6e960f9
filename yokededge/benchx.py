"""Independent cross-check of the bench figures (the specification, sections
5.1 to 5.4 and 5.6) that yokededge/bench.py writes to
build/bench/<cell>/<corner>/bench.json.

Written apart from yokededge/bench.py: none of its code, decks or helpers is
imported or copied here. Shared with the rest of the project are only the kit
paths and corners (kit), the deck header and the ngspice runner (spice.header,
spice.run: one thread, `.option minbreak=1e-15`, a log with "Timestep too
small" or a failed measure fails), spice.measures, spice.read_wrdata, and the
stimulus files (stimulus.load, of which only the bit strings are used: every
source wave here is drawn from the timing rules of section 5.1 by this file,
PULSE clocks and PWL data of its own).

Every figure comes from many small ngspice runs, each in its own folder under
the work folder, run side by side: os.cpu_count() ngspice processes at once
(each started and waited on by a thread of a pool), one thread each. A deck
already run in this Python process is not run again (so a planted result
reruns only the points it moves).

- CLK-Q and CLK slew, per capturing edge and Q direction: one run each at the
  bench's base timing; Q 50% crossing after the CLK pin's 50% crossing nearest
  the capturing edge; slew 20-80% (rise) or 80-20% (fall) at the CLK pin.
  Tolerance 1% or 1 ps, whichever is larger. The CLK pin's load depends on the
  state the cell holds (yo_detff_yu12_1 at typ: 41.1 ps in the Q-rise run,
  43.3 ps in the Q-fall run of the rising edge), so the bench's one slew per
  edge must match either run or their mean.
- D-Q minimum: a fixed grid of D arrivals s (D source 50% at te - s) at
  multiples of 5 ps over the bench's dq_at_ps +- 25 ps, then whole ps +- 4 ps
  around that grid's lowest point (so never the bench's own points); only
  runs in which Q has captured by the next sample count. The lowest captured point must not be an end of the 5 ps window (else
  the bench's point is no minimum) and the figure is compared within 2% or
  2 ps. dq_mean_ps is compared with the mean of these minima.
- Power per pattern: the full 128-cycle run (section 5.1) with the cell, and a
  separate run of the same two drivers with nothing attached; window from
  lead - bit/4 over 128 clock cycles. cell part (cell VDD source), drive part
  (driver supply with the cell less without), total and energy per bit, each
  within 3%; pdp_fj from this file's D-Q mean and 11001100 power within 5%
  (the sum of the two tolerances).
- Maximum data rate: every stream passes at bit_ps, the stream named by set_by
  fails one bisection step faster (bit_ps - step_ps); each stream's own period
  passes and one step below it fails; bit_ps is the longest of the per-stream
  periods; gbps and f_clk_ghz follow from bit_ps. A run whose worst sampled Q
  lies within 0.1 mV of the capture band counts as pass and as fail: at a
  bisection's end the boundary can sit that close to a tried period
  (yo_detff_yu12_1 at slow, 11001100/rise at 933.984 ps: -14 uV at a 5 ps
  maximum step, +17 uV at 1 ps), while one step (about 1 ps) moves Q by 0.6
  to 2.6 mV there.

`check(res, work_dir)` returns the rows; `failures(rows)` the rows that are not
ok; `assert_ok(res, work_dir)` raises BenchxError listing them. A missing or
garbled result, a missing key or a missing netlist raises BenchxError before
any run."""
import hashlib
import json
import math
import os
import re
import threading
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path
from typing import Any

import numpy as np

from . import kit, spice, stimulus

BIT = 1000.0          # ps, base rate 1 Gb/s
EDGE = 100.0          # ps, 0-100% linear ramps
LEAD = 1000.0         # ps, first capturing edge
LOAD_FF = 11.5        # fF on Q (section 5.2)
CAPTURE = 0.1         # captured: within 10% of VDD of the right rail
RATE_BAND_V = 1e-4    # a rate run within 0.1 mV of the capture band counts as pass and as fail
PATTERNS = ["00000000", "11111111", "11001100", "10101010"]
CYCLES = 128          # power runs (section 5.1)
TIMING_STEP = "5p"    # ngspice maximum step of the timing runs
POWER_STEP = "10p"    # and of the power runs
DQ_COARSE = (25, 5)   # ps: +- half-width, step of the first D-Q grid
DQ_FINE = (4, 1)      # ps: +- half-width, step of the second, around the first's lowest point
TOL_TIMING = (0.01, 1.0)   # relative, absolute (ps): whichever is larger
TOL_DQ = (0.02, 2.0)
TOL_POWER = 0.03
TOL_PDP = 0.05
WORK = kit.BUILD / "benchx"


class BenchxError(RuntimeError):
    """The bench result cannot be checked (missing, garbled, no netlist) or a run gave no figure."""


@dataclass
class Row:
    figure: str
    bench: Any
    indep: Any
    tol: str
    ok: bool

    def line(self) -> str:
        def f(x):
            return f"{x:.6g}" if isinstance(x, float) else str(x)
        return f"{'ok  ' if self.ok else 'FAIL'} {self.figure:34s} bench {f(self.bench):>12s}  indep {f(self.indep):>12s}  ({self.tol})"


# ---------------------------------------------------------------- result file

REQUIRED = ["cell", "corner", "kind", "vdd", "load_ff", "netlist", "clkq_ps", "clk_slew_ps", "dq_ps",
            "dq_at_ps", "dq_mean_ps", "pdp_fj", "power", "rate"]


def load_result(path) -> dict:
    """bench.json as a dict; BenchxError when it is missing or not a JSON object."""
    path = Path(path)
    if not path.is_file():
        raise BenchxError(f"no bench result {path}: run `python -m yokededge.bench` first")
    try:
        res = json.loads(path.read_text())
    except (ValueError, UnicodeDecodeError) as e:
        raise BenchxError(f"{path}: not JSON ({e})") from e
    if not isinstance(res, dict):
        raise BenchxError(f"{path}: not a JSON object")
    return res


def _validate(res) -> None:
    if not isinstance(res, dict):
        raise BenchxError(f"bench result is a {type(res).__name__}, not a dict")
    missing = [k for k in REQUIRED if k not in res]
    if missing:
        raise BenchxError(f"bench result lacks {missing}")
    if res["corner"] not in kit.CORNERS:
        raise BenchxError(f"unknown corner {res['corner']!r}")
    if res["kind"] not in ("detff", "setff"):
        raise BenchxError(f"unknown kind {res['kind']!r}")
    net = Path(str(res["netlist"]))
    if not net.is_file() or net.stat().st_size == 0:
        raise BenchxError(f"netlist missing or empty: {net}")
    ports = subckt_ports(net, res["cell"])
    need = {"CLK", "D", "Q", "VDD", "VSS"} | ({"RESET_B"} if res["kind"] == "setff" else set())
    if not need <= set(ports) or set(ports) - need:
        raise BenchxError(f"{net}: ports {ports} of {res['cell']} are not {sorted(need)}")
    for key in ("clkq_ps", "dq_ps", "dq_at_ps"):
        for e in edges(res["kind"]):
            for q in ("rise", "fall"):
                try:
                    float(res[key][e][q])
                except (KeyError, TypeError, ValueError) as ex:
                    raise BenchxError(f"bench result {key}[{e}][{q}] missing or not a number") from ex
    for e in edges(res["kind"]):
        try:
            float(res["clk_slew_ps"][e])
        except (KeyError, TypeError, ValueError) as ex:
            raise BenchxError(f"bench result clk_slew_ps[{e}] missing or not a number") from ex
    for p in PATTERNS:
        try:
            for k in ("cell_uw", "drive_uw", "total_uw", "energy_fj_per_bit"):
                float(res["power"][p][k])
        except (KeyError, TypeError, ValueError) as ex:
            raise BenchxError(f"bench result power[{p}] missing or incomplete") from ex
    r = res["rate"]
    if not isinstance(r, dict) or not all(k in r for k in ("per_stream_bit_ps", "bit_ps", "set_by")) \
            or not isinstance(r["per_stream_bit_ps"], dict):
        raise BenchxError("bench result rate lacks per_stream_bit_ps/bit_ps/set_by")
    if r["bit_ps"] is not None:  # None: the bench found no rate figure (a failing row, not an error)
        if not all(k in r for k in ("gbps", "step_ps", "f_clk_ghz")):
            raise BenchxError("bench result rate lacks gbps/step_ps/f_clk_ghz")
        try:
            float(r["bit_ps"]), float(r["step_ps"])
        except (TypeError, ValueError) as ex:
            raise BenchxError("bench result rate bit_ps/step_ps not numbers") from ex


def subckt_ports(path, cell: str) -> list:
    """Port names (upper case) of `.subckt cell` in a SPICE file, continuation lines joined."""
    text = Path(path).read_text()
    lines = []
    for ln in text.splitlines():
        if ln.startswith("+") and lines:
            lines[-1] += " " + ln[1:]
        else:
            lines.append(ln)
    for ln in lines:
        w = ln.split()
        if len(w) >= 2 and w[0].lower() == ".subckt" and w[1].lower() == cell.lower():
            return [p.upper() for p in w[2:] if "=" not in p]
    raise BenchxError(f"{path}: no .subckt {cell}")


def edges(kind: str) -> list:
    return ["rise", "fall"] if kind == "detff" else ["rise"]


def expected_kind(cell: str) -> str:
    return "detff" if "detff" in cell else "setff"


# ---------------------------------------------------------------- decks

_BUF = None


def buf_subckt() -> str:
    """The kit's sg13g2_buf_1, taken from its cell netlist at run time and renamed
    (the whole file also defines sg13g2_dfrbpq_1, which would clash)."""
    global _BUF
    if _BUF is None:
        text = kit.kit_file(kit.STD_SPICE).read_text()
        m = re.search(r"^\.subckt\s+sg13g2_buf_1\s.*?^\.ends\b", text, re.M | re.S | re.I)
        if not m:
            raise BenchxError("sg13g2_buf_1 not found in the kit's cell netlist")
        _BUF = re.sub(r"sg13g2_buf_1\b", "benchx_drv_buf1", m.group(0), count=1)
    return _BUF


def ps(t: float) -> str:
    return f"{t:.9g}p"


def pwl(points) -> str:
    """PWL text of (ps, V) points; times must rise strictly."""
    for (a, _), (b, _) in zip(points, points[1:]):
        if b <= a:
            raise BenchxError(f"PWL points out of order at {b} ps")
    return "PWL(" + " ".join(f"{ps(t)} {v:.6g}" for t, v in points) + ")"


def clock_source(kind: str, period: float, vdd: float, start_high: bool = False) -> str:
    """Clock of section 5.1 at bit period `period`: capturing edge k has its 50%
    point at LEAD + k*period. DETFF: period 2*period, each level `period` long
    (50%-50%), first capturing edge rises (falls when start_high). Single-edge:
    rises at every capturing edge, 50%-50% high for period/2."""
    lo, hi = (vdd, 0.0) if start_high else (0.0, vdd)
    if kind == "detff":
        pw, per = period - EDGE, 2 * period
    else:
        pw, per = period / 2 - EDGE, period
    return f"PULSE({lo:g} {hi:g} {ps(LEAD - EDGE / 2)} {ps(EDGE)} {ps(EDGE)} {ps(pw)} {ps(per)})"


def data_steps(bits: str, period: float) -> list:
    """(50% time ps, new level) of each change of D: bit i from LEAD + (i - 1/2) period."""
    return [(LEAD + (i - 0.5) * period, int(bits[i])) for i in range(1, len(bits)) if bits[i] != bits[i - 1]]


def data_source(start: int, steps, vdd: float) -> str:
    pts, level = [(0.0, start * vdd)], start * vdd
    for t50, new in steps:
        pts += [(t50 - EDGE / 2, level), (t50 + EDGE / 2, new * vdd)]
        level = new * vdd
    return pwl(pts)


def deck(cell: str, netlist, ports, corner: str, kind: str, clk: str, dsrc: str, stop: float, step: str,
         with_cell: bool = True, vectors=("v(clk)", "v(d)", "v(q)"), meas=()) -> str:
    vdd = kit.CORNERS[corner]["vdd"]
    nodes = {"CLK": "clk", "D": "d", "Q": "q", "VDD": "vcell", "VSS": "0", "RESET_B": "vcell"}
    lines = [spice.header(corner, f"benchx {cell} ({'with' if with_cell else 'without'} the cell)"),
             buf_subckt(),
             f"VCELL vcell 0 {vdd:g}",
             f"VDRV vdrv 0 {vdd:g}",
             f"VCKS cks 0 {clk}",
             f"VDS ds 0 {dsrc}",
             "XDRVC clk cks vdrv 0 benchx_drv_buf1",
             "XDRVD d ds vdrv 0 benchx_drv_buf1"]
    if with_cell:
        lines += [f".include {Path(netlist).resolve()}",
                  "XDUT " + " ".join(nodes[p] for p in ports) + f" {cell}",
                  f"CLOAD q 0 {LOAD_FF:g}f"]
    lines += list(meas)
    lines += [f".tran 1p {ps(stop)} 0 {step}",
              ".control", "set num_threads=1", "run"]
    if vectors:
        lines.append("wrdata wave.txt " + " ".join(vectors))
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


# ---------------------------------------------------------------- runs

_MEMO: dict = {}
_MEMO_LOCK = threading.Lock()


def _run_one(job):
    name, text, work, nvec = job
    key = hashlib.sha256(text.encode()).hexdigest()
    with _MEMO_LOCK:
        if key in _MEMO:
            return _MEMO[key]
    d = Path(work) / name
    log = spice.run(text, d, "run")
    wave = spice.read_wrdata(d / "wave.txt", nvec) if nvec else None
    out = (log, wave)
    with _MEMO_LOCK:
        _MEMO[key] = out
    return out


def run_all(jobs: list) -> list:
    """Run (name, deck, work, nvec) jobs side by side; (log, (t, [vectors])) each, in order.
    A deck already run in this process is not run again."""
    with ThreadPoolExecutor(max_workers=os.cpu_count() or 1) as ex:
        return list(ex.map(_run_one, jobs))




# ---------------------------------------------------------------- waveform reading

def crossings(t, v, level: float, direction: str) -> np.ndarray:
    """Times (linear between points) where v crosses level going up ('rise') or down ('fall')."""
    a, b = v[:-1] - level, v[1:] - level
    idx = np.nonzero((a < 0) & (b >= 0))[0] if direction == "rise" else np.nonzero((a > 0) & (b <= 0))[0]
    return t[idx] + (t[idx + 1] - t[idx]) * (level - v[idx]) / (v[idx + 1] - v[idx])


def at(t, v, when: float) -> float:
    return float(np.interp(when, t, v))


def nearest(times, target: float, within: float, what: str) -> float:
    if len(times) == 0:
        raise BenchxError(f"no {what} crossing")
    k = int(np.argmin(np.abs(times - target)))
    if abs(times[k] - target) > within:
        raise BenchxError(f"{what}: nearest crossing {times[k] * 1e12:.1f} ps is not near {target * 1e12:.1f} ps")
    return float(times[k])


def first_after(times, after: float, what: str) -> float:
    later = times[times > after]
    if len(later) == 0:
        raise BenchxError(f"no {what} crossing after {after * 1e12:.1f} ps")
    return float(later[0])


def captured(level: float, bit: int, vdd: float) -> bool:
    return abs(level - bit * vdd) <= CAPTURE * vdd


# ---------------------------------------------------------------- timing benches (CLK-Q, D-Q)

def edge_index(kind: str, edge: str) -> int:
    return 3 if (kind == "detff" and edge == "fall") else 2


def timing_job(ctx, edge: str, qdir: str, s: float, name: str):
    """D from a (0 for Q rise) to 1-a with its source 50% at te - s; capturing edge k."""
    a = 0 if qdir == "rise" else 1
    k = edge_index(ctx["kind"], edge)
    te = LEAD + k * BIT
    sample = LEAD + (k + 1) * BIT - EDGE / 2
    clk = clock_source(ctx["kind"], BIT, ctx["vdd"])
    dsrc = data_source(a, [(te - s, 1 - a)], ctx["vdd"])
    text = deck(ctx["cell"], ctx["netlist"], ctx["ports"], ctx["corner"], ctx["kind"], clk, dsrc,
                sample + 20, TIMING_STEP)
    return (name, text, ctx["work"], 3), dict(te=te * 1e-12, sample=sample * 1e-12, a=a, edge=edge, qdir=qdir)


def read_clkq(out, info, vdd) -> dict:
    _, (t, (vc, vd, vq)) = out
    te, e, q = info["te"], info["edge"], info["qdir"]
    tclk = nearest(crossings(t, vc, vdd / 2, e), te, 300e-12, f"CLK pin {e}")
    tq = first_after(crossings(t, vq, vdd / 2, q), tclk, f"Q {q}")
    t20 = nearest(crossings(t, vc, 0.2 * vdd, e), tclk, 200e-12, "CLK 20%")
    t80 = nearest(crossings(t, vc, 0.8 * vdd, e), tclk, 200e-12, "CLK 80%")
    ok = captured(at(t, vq, info["sample"]), 1 - info["a"], vdd)
    if not ok:
        raise BenchxError(f"CLK-Q run {e}/{q}: Q did not capture")
    return {"clkq": (tq - tclk) * 1e12, "slew": abs(t80 - t20) * 1e12}


def read_dq(out, info, vdd):
    """D pin 50% to Q 50% (ps), or None when Q has not captured by the sample."""
    _, (t, (vc, vd, vq)) = out
    q = info["qdir"]
    if not captured(at(t, vq, info["sample"]), 1 - info["a"], vdd):
        return None
    td = crossings(t, vd, vdd / 2, q)
    if len(td) != 1:
        raise BenchxError(f"D-Q run: {len(td)} D crossings, expected 1")
    tq = first_after(crossings(t, vq, vdd / 2, q), td[0], f"Q {q}")
    return (tq - td[0]) * 1e12


def timing(ctx, res) -> dict:
    """Independent CLK-Q, CLK slew and D-Q minima, the D-Q grids centred on the bench's dq_at_ps."""
    vdd, kind = ctx["vdd"], ctx["kind"]
    combos = [(e, q) for e in edges(kind) for q in ("rise", "fall")]
    jobs, infos = [], []
    for e, q in combos:
        j, i = timing_job(ctx, e, q, BIT / 2, f"clkq_{e}_{q}")
        jobs.append(j), infos.append(i)
    out = run_all(jobs)
    clkq = {c: read_clkq(o, i, vdd) for c, o, i in zip(combos, out, infos)}

    def grid(centres: dict, half: int, step: int) -> dict:
        pts, jobs, infos = [], [], []
        for c, s0 in centres.items():
            s0 = step * round(s0 / step)   # a fixed grid (multiples of step), not the bench's own points
            for n in range(-half // step, half // step + 1):
                s = float(s0 + n * step)
                j, i = timing_job(ctx, c[0], c[1], s, f"dq_{c[0]}_{c[1]}_s{s:+g}")
                pts.append((c, s)), jobs.append(j), infos.append(i)
        got = run_all(jobs)
        res_ = {c: {} for c in centres}
        for (c, s), o, i in zip(pts, got, infos):
            res_[c][s] = read_dq(o, i, vdd)
        return res_

    centres = {c: float(res["dq_at_ps"][c[0]][c[1]]) for c in combos}
    coarse = grid(centres, *DQ_COARSE)
    dq = {}
    fine_centres = {}
    for c in combos:
        good = {s: v for s, v in coarse[c].items() if v is not None}
        if not good:
            dq[c] = dict(min=None, at=None, interior=False, grid=coarse[c])
            continue
        s_min = min(good, key=good.get)
        ends = (min(coarse[c]), max(coarse[c]))
        dq[c] = dict(min=good[s_min], at=s_min, interior=s_min not in ends, grid=coarse[c])
        fine_centres[c] = s_min
    if fine_centres:
        fine = grid(fine_centres, *DQ_FINE)
        for c, pts in fine.items():
            all_pts = {**dq[c]["grid"], **pts}
            good = {s: v for s, v in all_pts.items() if v is not None}
            s_min = min(good, key=good.get)
            dq[c].update(min=good[s_min], at=s_min, grid=all_pts)
    return {"clkq": clkq, "dq": dq}


# ---------------------------------------------------------------- power

def power_window(kind: str) -> tuple:
    period = 2 * BIT if kind == "detff" else BIT
    t0 = LEAD - BIT / 4
    return t0, t0 + CYCLES * period


def power(ctx) -> dict:
    kind, vdd = ctx["kind"], ctx["vdd"]
    nbits = CYCLES * (2 if kind == "detff" else 1)
    t0, t1 = power_window(kind)
    meas = [f".meas tran qcell integ i(vcell) from={ps(t0)} to={ps(t1)}",
            f".meas tran qdrv integ i(vdrv) from={ps(t0)} to={ps(t1)}"]
    jobs = []
    for p in PATTERNS:
        st = stimulus.load(f"{kind}_run128_{p}")
        bits = st.bits
        if len(bits) != nbits or bits != (p * nbits)[:nbits]:
            raise BenchxError(f"stimulus {kind}_run128_{p}: bits are not {nbits} bits of {p} repeated")
        stop = LEAD + nbits * BIT - EDGE / 2 + 20
        clk = clock_source(kind, BIT, vdd)
        dsrc = data_source(int(bits[0]), data_steps(bits, BIT), vdd)
        for with_cell in (True, False):
            text = deck(ctx["cell"], ctx["netlist"], ctx["ports"], ctx["corner"], kind, clk, dsrc, stop,
                        POWER_STEP, with_cell=with_cell, vectors=("v(q)",) if with_cell else (), meas=meas)
            jobs.append((f"power_{p}_{'cell' if with_cell else 'drivers'}", text, ctx["work"],
                         1 if with_cell else 0))
    out = run_all(jobs)
    window = (t1 - t0) * 1e-12
    figs = {}
    for n, p in enumerate(PATTERNS):
        (log_c, wave_c), (log_n, _) = out[2 * n], out[2 * n + 1]
        mc = spice.measures(log_c, ["qcell", "qdrv"])
        mn = spice.measures(log_n, ["qdrv"])
        e_cell = -vdd * mc["qcell"]
        e_drv = -vdd * (mc["qdrv"] - mn["qdrv"])
        t, (vq,) = wave_c
        bits = (p * nbits)[:nbits]
        cap = sum(captured(at(t, vq, (LEAD + (i + 1) * BIT - EDGE / 2) * 1e-12), int(bits[i]), vdd)
                  for i in range(nbits))
        figs[p] = {"cell_uw": e_cell / window * 1e6, "drive_uw": e_drv / window * 1e6,
                   "total_uw": (e_cell + e_drv) / window * 1e6,
                   "energy_fj_per_bit": (e_cell + e_drv) / nbits * 1e15,
                   "bits": nbits, "captured": cap,
                   "activity": sum(p[i] != p[i - 1] for i in range(len(p))) / len(p)}
    return figs


# ---------------------------------------------------------------- maximum data rate

def streams(kind: str) -> list:
    if kind == "detff":
        return [f"{p}/{ph}" for p in ("10101010", "11001100") for ph in ("rise", "fall")]
    return ["10101010/rise"]


def rate_job(ctx, stream: str, period: float):
    kind, vdd = ctx["kind"], ctx["vdd"]
    pattern, phase = stream.split("/")
    st = stimulus.load(f"pattern_{pattern}" if kind == "detff" else f"setff_pattern_{pattern}")
    bits = st.bits
    if bits != pattern * 2:
        raise BenchxError(f"stimulus for {stream}: bits {bits} are not {pattern} twice")
    clk = clock_source(kind, period, vdd, start_high=(phase == "fall"))
    dsrc = data_source(int(bits[0]), data_steps(bits, period), vdd)
    stop = LEAD + len(bits) * period - EDGE / 2 + 10
    text = deck(ctx["cell"], ctx["netlist"], ctx["ports"], ctx["corner"], kind, clk, dsrc, stop, TIMING_STEP,
                vectors=("v(q)",))
    return (f"rate_{pattern}_{phase}_{period:g}ps", text, ctx["work"], 1), (bits, period)


def rate_pass(out, info, vdd) -> tuple:
    """(worst bit, its excess in V): over every bit i >= 2, how far Q at its sample
    lies outside the band within 10% of VDD of the bit's rail (> 0: not captured)."""
    bits, period = info
    _, (t, (vq,)) = out
    excess = [abs(at(t, vq, (LEAD + (i + 1) * period - EDGE / 2) * 1e-12) - int(bits[i]) * vdd) - CAPTURE * vdd
              for i in range(len(bits))]
    worst = max(range(2, len(bits)), key=lambda i: excess[i])
    return worst, excess[worst]


def rate(ctx, res) -> dict:
    """Pass/fail of each stream at the periods the bench's rate figures name."""
    r, kind = res["rate"], ctx["kind"]
    if r["bit_ps"] is None:
        return {}
    bit, step = float(r["bit_ps"]), float(r["step_ps"])
    want = set()
    for s in streams(kind):
        want.add((s, bit))
        v = r["per_stream_bit_ps"].get(s)
        if v is not None:
            want |= {(s, float(v)), (s, float(v) - step)}
    if r["set_by"] in streams(kind):
        want.add((r["set_by"], bit - step))
    shortest = EDGE if kind == "detff" else 2 * EDGE   # the clock's high time is P - edge (P/2 - edge)
    want = sorted(w for w in want if w[1] > shortest)
    jobs, infos = zip(*(rate_job(ctx, s, p) for s, p in want)) if want else ((), ())
    out = run_all(list(jobs))
    return {w: rate_pass(o, i, ctx["vdd"]) for w, o, i in zip(want, out, infos)}


# ---------------------------------------------------------------- the comparison

def _tol_row(name, bench, indep, rel, absolute) -> Row:
    try:
        b = float(bench)
    except (TypeError, ValueError):
        return Row(name, bench, indep, "not a number", False)
    if indep is None or (isinstance(indep, float) and math.isnan(indep)):
        return Row(name, b, indep, "no independent figure", False)
    tol = max(rel * abs(b), absolute)
    return Row(name, b, float(indep), f"+-{tol:.3g} ({rel:.0%} or {absolute:g})", abs(b - indep) <= tol)


def independent(res, work_dir) -> dict:
    """Every independent figure for the bench result `res` (a dict, validated)."""
    _validate(res)
    cell, corner = res["cell"], res["corner"]
    ctx = dict(cell=cell, corner=corner, kind=res["kind"], vdd=kit.CORNERS[corner]["vdd"],
               netlist=Path(res["netlist"]).resolve(), ports=subckt_ports(res["netlist"], cell),
               work=Path(work_dir))
    return {"timing": timing(ctx, res), "power": power(ctx), "rate": rate(ctx, res), "ctx": ctx}


def compare(res, ind) -> list:
    rows = []
    cell, corner, kind = res["cell"], res["corner"], res["kind"]
    vdd = kit.CORNERS[corner]["vdd"]
    rows.append(Row("kind", kind, expected_kind(cell), "equal", kind == expected_kind(cell)))
    rows.append(Row("vdd", res["vdd"], vdd, "equal", _num_eq(res["vdd"], vdd, 1e-9)))
    rows.append(Row("load_ff", res["load_ff"], LOAD_FF, "equal", _num_eq(res["load_ff"], LOAD_FF, 1e-9)))
    tm = ind["timing"]
    for e in edges(kind):
        # the CLK pin's load depends on the state the cell holds, so the slew of one
        # edge differs by a few ps between the Q-rise and the Q-fall run: the bench's
        # single figure must match one of them or their mean
        slews = [tm["clkq"][(e, q)]["slew"] for q in ("rise", "fall")]
        cands = slews + [sum(slews) / 2]
        rs = [_tol_row(f"clk_slew_ps/{e}", res["clk_slew_ps"][e], c, *TOL_TIMING) for c in cands]
        best = min(rs, key=lambda r: (not r.ok, abs(r.bench - r.indep) if isinstance(r.bench, float) else 0))
        best.figure += f" (Q-rise run {slews[0]:.2f}, Q-fall run {slews[1]:.2f})"
        rows.append(best)
        for q in ("rise", "fall"):
            rows.append(_tol_row(f"clkq_ps/{e}/{q}", res["clkq_ps"][e][q], tm["clkq"][(e, q)]["clkq"], *TOL_TIMING))
    mins = []
    for e in edges(kind):
        for q in ("rise", "fall"):
            d = tm["dq"][(e, q)]
            rows.append(_tol_row(f"dq_ps/{e}/{q} (min at {d['at']} ps)", res["dq_ps"][e][q], d["min"], *TOL_DQ))
            rows.append(Row(f"dq_at_ps/{e}/{q} is a minimum", res["dq_at_ps"][e][q],
                            f"lowest at {d['at']}" if d["at"] is not None else "none captured",
                            f"not at a window end (+-{DQ_COARSE[0]} ps)", bool(d["interior"])))
            mins.append(d["min"])
    dq_mean = sum(mins) / len(mins) if None not in mins else None
    rows.append(_tol_row("dq_mean_ps", res["dq_mean_ps"], dq_mean, *TOL_DQ))
    pw = ind["power"]
    for p in PATTERNS:
        b = res["power"][p]
        for k in ("cell_uw", "drive_uw", "total_uw", "energy_fj_per_bit"):
            rows.append(_tol_row(f"power/{p}/{k}", b[k], pw[p][k], TOL_POWER, 1e-3))
        for k in ("bits", "activity"):
            rows.append(Row(f"power/{p}/{k}", b.get(k), pw[p][k], "equal",
                            _num_eq(b.get(k), pw[p][k], 1e-9)))
        cap_b = b.get("captured")
        cap_i = pw[p]["captured"]
        if isinstance(cap_b, bool):
            rows.append(Row(f"power/{p}/captured", cap_b, cap_i == pw[p]["bits"], "equal",
                            cap_b == (cap_i == pw[p]["bits"])))
        else:
            rows.append(Row(f"power/{p}/captured", cap_b, cap_i, "equal", _num_eq(cap_b, cap_i, 1e-9)))
    pdp = dq_mean * pw["11001100"]["total_uw"] * 1e-3 if dq_mean is not None else None
    rows.append(_tol_row("pdp_fj", res["pdp_fj"], pdp, TOL_PDP, 1e-6))
    r, rr = res["rate"], ind["rate"]
    if r["bit_ps"] is None:
        rows.append(Row("rate/bit_ps", None, "-", "a figure", False))
        return rows
    bit, step = float(r["bit_ps"]), float(r["step_ps"])
    per = r["per_stream_bit_ps"] if isinstance(r["per_stream_bit_ps"], dict) else {}
    def passes(key):
        if key not in rr:
            return False, "not run"
        bit_i, ex = rr[key]
        return ex <= RATE_BAND_V, ("pass" if ex <= 0 else "fails") + f" (bit {bit_i}: {ex * 1e3:+.3f} mV)"

    def fails(key):
        if key not in rr:
            return False, "not run"
        bit_i, ex = rr[key]
        return ex >= -RATE_BAND_V, ("pass" if ex <= 0 else "fails") + f" (bit {bit_i}: {ex * 1e3:+.3f} mV)"

    band = f"{RATE_BAND_V * 1e3:g} mV band"
    for s in streams(kind):
        ok, txt = passes((s, bit))
        rows.append(Row(f"rate/{s} passes at bit_ps", bit, txt, f"pass ({band})", ok))
        v = per.get(s)
        if v is None:
            rows.append(Row(f"rate/per_stream/{s}", v, "-", "a period", False))
            continue
        v = float(v)
        ok1, txt1 = passes((s, v))
        rows.append(Row(f"rate/{s} passes at its {v:g} ps", v, txt1, f"pass ({band})", ok1))
        ok2, txt2 = fails((s, v - step))
        rows.append(Row(f"rate/{s} fails at {v - step:g} ps", v - step, txt2, f"fail ({band})", ok2))
    listed = [float(per[s]) for s in streams(kind) if per.get(s) is not None]
    rows.append(Row("rate/bit_ps is the longest per-stream period", bit, max(listed) if listed else None,
                    "equal", bool(listed) and _num_eq(bit, max(listed), 1e-9)))
    sb = r["set_by"]
    if sb in streams(kind):
        ok, txt = fails((sb, bit - step))
        rows.append(Row(f"rate/set_by {sb} fails at bit_ps - step", bit - step, txt, f"fail ({band})", ok))
        rows.append(Row("rate/set_by names the longest stream", sb, per.get(sb), "per-stream == bit_ps",
                        per.get(sb) is not None and _num_eq(per[sb], bit, 1e-9)))
    else:
        rows.append(Row("rate/set_by", sb, "-", f"one of {streams(kind)}", False))
    gbps = 1000.0 / bit
    rows.append(Row("rate/gbps", r["gbps"], gbps, "1e-3 rel", _num_eq(r["gbps"], gbps, 1e-3)))
    fclk = gbps / 2 if kind == "detff" else gbps
    rows.append(Row("rate/f_clk_ghz", r["f_clk_ghz"], fclk, "1e-3 rel", _num_eq(r["f_clk_ghz"], fclk, 1e-3)))
    return rows


def _num_eq(a, b, rel) -> bool:
    try:
        a, b = float(a), float(b)
    except (TypeError, ValueError):
        return False
    return abs(a - b) <= rel * max(abs(a), abs(b), 1e-12)


def check(res, work_dir=None) -> list:
    """Rows comparing the bench result `res` (a dict, or the path of a bench.json)
    with this file's independent runs, made under work_dir (default
    build/benchx/<cell>/<corner>). Raises BenchxError when the result is missing,
    garbled or names no netlist."""
    if isinstance(res, (str, Path)):
        res = load_result(res)
    _validate(res)
    work = Path(work_dir) if work_dir else WORK / res["cell"] / res["corner"]
    return compare(res, independent(res, work))


def failures(rows) -> list:
    return [r for r in rows if not r.ok]


def assert_ok(res, work_dir=None) -> list:
    rows = check(res, work_dir)
    bad = failures(rows)
    if bad:
        raise BenchxError("bench figures disagree with the independent check:\n" +
                          "\n".join(r.line() for r in bad))
    return rows


def main(argv) -> int:
    import time
    cells = argv or ["yo_detff_yu12_1", "sg13g2_dfrbpq_1"]
    bad = 0
    for cell in cells:
        for corner in kit.CI_CORNERS:
            t = time.time()
            rows = check(kit.BUILD / "bench" / cell / corner / "bench.json")
            print(f"== {cell} {corner} ({time.time() - t:.0f} s)")
            for r in rows:
                print(r.line())
            bad += len(failures(rows))
    return 1 if bad else 0


if __name__ == "__main__":
    import sys
    sys.exit(main(sys.argv[1:]))
