"""Setup and hold with a real driver (the specification, section 6.1): a bench
with the kit's sg13g2_buf_1 driving D and CLK, at the slews it gives, must
find setup and hold no more than 5% or 5 ps above the Liberty's at the table
point of those slews.

The bench: the cell's extracted netlist, Q loaded with charlib.CON_LOAD; CLK
and D each through one sg13g2_buf_1 (its subcircuit read from the kit's
netlist at run time, on the cell's supply) from an ideal ramp of IN_SLEW
(20-80%). For each capturing edge and D direction, setup and hold are found
as charlib defines them (CLK-Q 10% above its value at a long offset, or
capture fails; the stimulus is charlib.constraint_stimulus), with the
offset moved at the buffers' inputs by charlib.BISECT_STEPS bisection steps
between brackets that are checked (an undecided bracket is an error), and
measured at the pins: D's 50% point to CLK's 50% point. The slews at the
pins (20-80%, the constrained D move and the capturing CLK edge of the run
that sets the figure) pick the Liberty's entry: bilinear between its table
points.

Usage: python -m yokededge.drivergate CELL [--corner C]... prints one line per
figure and the verdict; the gate is tests/test_drivergate.py."""
import argparse
import sys
import threading
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from . import charlib, kit, liberty, spice

IN_SLEW = 0.1                     # ns, 20-80% of the ramps at the buffers' inputs
# the bracket, its bisection steps and the long offset are charlib's (BISECT_LO,
# BISECT_HI, BISECT_STEPS: 3.5 ns / 4096 = 0.85 ps; LONG_OFFSET)
LIMIT_REL, LIMIT_ABS = 0.05, 0.005   # no more than 5% or 5 ps above the Liberty (section 6.1)
MAXSTEP = charlib.MAXSTEP
ARCS = [(kind, cr, dr) for kind in ("setup", "hold") for cr in (True, False) for dr in (True, False)]


class DriverGateError(RuntimeError):
    """The bench gave no figure that can be trusted."""


def deck(corner: str, net_text: str, ports: list[str], cell: str) -> str:
    """A session deck: the DUT, two sg13g2_buf_1 drivers, sources to be altered."""
    bind = {"CLK": "clk", "D": "d", "Q": "q", "VDD": "vdd", "VSS": "0"}
    dut = "XDUT " + " ".join(bind[p.upper()] for p in ports) + f" {cell}"
    return "\n".join([
        spice.header(corner, f"drivergate {cell}"),
        ".option noopiter",
        kit.kit_subckt("sg13g2_buf_1"),
        net_text,
        dut,
        "VDD vdd 0 {vdd}",
        "XBUFD d din vdd 0 sg13g2_buf_1",
        "XBUFC clk cin vdd 0 sg13g2_buf_1",
        "VDIN din 0 PWL(0 0 1n 0)",
        "VCIN cin 0 PWL(0 0 1n 0)",
        f"CLOAD q 0 {charlib.CON_LOAD:.6g}p",
        ".control", "set num_threads=1", ".endc", ".end", ""])


class Run:
    """One transient: CLK pin, D pin and Q, times in ns."""

    def __init__(self, path: Path, vdd: float):
        t, (cin, clk, din, d, q) = spice.read_wrdata(path, 5)
        self.t, self.clk, self.d, self.q, self.vdd = t * 1e9, clk, d, q, vdd

    def edge(self, v, t0, t1, rising, last=False) -> tuple[float, float]:
        """(50% time, 20-80% time) of the first (last) move of v in [t0, t1]."""
        mid = charlib.crossings(self.t, v, 0.5 * self.vdd, t0, t1, rising)
        if not mid:
            raise DriverGateError(f"no {'rising' if rising else 'falling'} move in [{t0}, {t1}] ns")
        t50 = mid[-1] if last else mid[0]
        lo = charlib.crossings(self.t, v, charlib.SLEW_LO * self.vdd, t0, t1, rising)
        hi = charlib.crossings(self.t, v, charlib.SLEW_HI * self.vdd, t0, t1, rising)
        first, second = (lo, hi) if rising else (hi, lo)
        before = [x for x in first if x <= t50]
        after = [x for x in second if x >= t50]
        if not before or not after:
            raise DriverGateError("20/80% crossings not found around a 50% crossing")
        return t50, after[0] - before[-1]

    def settled(self, t, high) -> bool:
        qv = float(np.interp(t, self.t, self.q))
        return qv >= 0.9 * self.vdd if high else qv <= 0.1 * self.vdd


class Bench:
    """One ngspice session of the bench (one thread) for one cell and corner."""

    def __init__(self, cell: str, corner: str, net_text: str, ports: list[str], run_dir: Path):
        self.cell, self.corner, self.vdd = cell, corner, kit.CORNERS[corner]["vdd"]
        self.sess = spice.Session(deck(corner, net_text, ports, cell), run_dir)

    def close(self):
        self.sess.close()

    def run(self, kind, clk_rise, d_rise, offset) -> dict:
        """One run with the input offset `offset` (ns): CLK-Q (None when capture
        fails), the pin offset, and the pin slews."""
        v = self.vdd
        st = charlib.constraint_stimulus(kind, clk_rise, d_rise, IN_SLEW, IN_SLEW, offset, v)
        t_cap, tstop, new = st.t_cap, st.tstop, st.new
        self.sess.command([f"alter @vcin[pwl] = {charlib.pwl_vector(st.clk)}",
                           f"alter @vdin[pwl] = {charlib.pwl_vector(st.d)}",
                           f"tran 1p {tstop:.6g}n 0 {MAXSTEP}",
                           "wrdata wave.txt v(cin) v(clk) v(din) v(d) v(q)", "destroy all"])
        r = Run(self.sess.dir / "wave.txt", v)
        if r.t[-1] < tstop * (1 - 1e-5):
            raise DriverGateError(f"transient ended at {r.t[-1]} ns, not {tstop}")
        if not r.settled(st.t_chk, new == 0):
            raise DriverGateError(f"{kind} {clk_rise} {d_rise}: the pre-edge did not set Q")
        t_clk, s_clk = r.edge(r.clk, t_cap - 1.0, t_cap + 1.0, clk_rise)
        # the constrained D move at the pin: setup, D's move to the new value;
        # hold, D leaving it (the direction of d_rise either way)
        t_move = t_cap - offset if kind == "setup" else t_cap + offset
        out = {"pin_offset": None, "clk_slew": s_clk, "d_slew": None, "clkq": None}
        if t_move + 0.5 < tstop:            # the long hold's D leaves after the run's end
            t_d, s_d = r.edge(r.d, t_move - 1.0, min(t_move + 1.5, tstop), d_rise)
            out.update(pin_offset=(t_clk - t_d) if kind == "setup" else (t_d - t_clk), d_slew=s_d)
        if r.settled(tstop, new == 1):
            mid = charlib.crossings(r.t, r.q, 0.5 * v, t_cap - 1.0, tstop, new == 1)
            if mid:
                out["clkq"] = mid[-1] - t_clk
        return out

    def figure(self, kind, clk_rise, d_rise) -> dict:
        ref = self.run(kind, clk_rise, d_rise, charlib.LONG_OFFSET)
        if ref["clkq"] is None:
            raise DriverGateError(f"{kind} {clk_rise} {d_rise}: no capture at the long offset")
        runs = {}

        def passes(x):
            runs[x] = self.run(kind, clk_rise, d_rise, x)
            return runs[x]["clkq"] is not None and runs[x]["clkq"] <= charlib.DELAY_GROWTH * ref["clkq"]

        x = charlib.bisect(passes, charlib.BISECT_LO, charlib.BISECT_HI, charlib.BISECT_STEPS)
        got = runs[x]                       # the passing end: the figure and its pin slews
        if got["pin_offset"] is None:
            raise DriverGateError(f"{kind} {clk_rise} {d_rise}: D's move not in the run at {x} ns")
        return {"kind": kind, "clk_rise": clk_rise, "d_rise": d_rise, "value": got["pin_offset"],
                "clk_slew": got["clk_slew"], "d_slew": got["d_slew"], "ref_clkq": ref["clkq"],
                "input_offset": x}


def liberty_value(lib_text: str, cell: str, fig: dict) -> float:
    """The Liberty's setup or hold at the pin slews of `fig` (bilinear inside the
    table; a slew outside its index range is an error)."""
    cg = liberty.cell_group(liberty.parse(lib_text), cell)
    tt = f"{fig['kind']}_{'rising' if fig['clk_rise'] else 'falling'}"
    tg = liberty.timing(liberty.pin(cg, "D"), tt)
    table = "rise_constraint" if fig["d_rise"] else "fall_constraint"
    return liberty.table_interp(tg, table, fig["d_slew"], fig["clk_slew"])


def within(measured: float, table: float) -> bool:
    """No more than 5% of |table| or 5 ps above the table, whichever is larger."""
    return measured <= table + max(LIMIT_REL * abs(table), LIMIT_ABS)


def verdict(figs: list[dict], lib_text: str, cell: str) -> list[str]:
    """One line per figure above the limit; [] when every figure is within."""
    bad = []
    for f in figs:
        want = liberty_value(lib_text, cell, f)
        if not within(f["value"], want):
            bad.append(f"{f['kind']} CLK {'rise' if f['clk_rise'] else 'fall'} D "
                       f"{'rise' if f['d_rise'] else 'fall'}: {1000 * f['value']:.1f} ps with sg13g2_buf_1 "
                       f"(D slew {1000 * f['d_slew']:.0f} ps, CLK slew {1000 * f['clk_slew']:.0f} ps) vs "
                       f"the Liberty's {1000 * want:.1f} ps")
    return bad


def run_cell(cell: str, corner: str, net_text: str, ports: list[str], root: Path,
             workers: int = 4) -> list[dict]:
    """Every figure of ARCS at one corner, sessions side by side (one per worker)."""
    local = threading.local()
    benches = []
    lock = threading.Lock()

    def one(arc):
        b = getattr(local, "bench", None)
        if b is None:
            with lock:                      # each session its own folder
                n = len(benches)
                benches.append(None)
            b = local.bench = Bench(cell, corner, net_text, ports, Path(root) / f"session{n}")
            benches[n] = b
        return b.figure(*arc)

    try:
        with ThreadPoolExecutor(max_workers=workers) as ex:
            return list(ex.map(one, ARCS))
    finally:
        for b in benches:
            if b is not None:
                b.close()


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.split("\n\n")[0])
    ap.add_argument("cell")
    ap.add_argument("--corner", action="append", choices=list(kit.CORNERS))
    a = ap.parse_args(argv)
    net_text, ports = charlib.netlist(a.cell, "extracted")
    bad_all = []
    for corner in a.corner or kit.CI_CORNERS:
        figs = run_cell(a.cell, corner, net_text, ports, kit.build_dir("drivergate", a.cell, corner))
        lib = (kit.cell_dir(a.cell) / f"{a.cell}_{corner}.lib").read_text()
        for f in figs:
            print(f"drivergate {a.cell} {corner}: {f['kind']} CLK {'rise' if f['clk_rise'] else 'fall'} "
                  f"D {'rise' if f['d_rise'] else 'fall'}: {1000 * f['value']:.1f} ps "
                  f"(D slew {1000 * f['d_slew']:.0f} ps, CLK slew {1000 * f['clk_slew']:.0f} ps), "
                  f"Liberty {1000 * liberty_value(lib, a.cell, f):.1f} ps", flush=True)
        bad = verdict(figs, lib, a.cell)
        bad_all += [f"{corner}: {b}" for b in bad]
    print("\n".join(bad_all) if bad_all else "drivergate: every figure within the limit")
    return 1 if bad_all else 0


if __name__ == "__main__":
    sys.exit(main())
