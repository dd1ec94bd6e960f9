"""The simulation gate (the specification, section 7.3): ngspice on a cell's
extracted netlist gives the same Q sequence as the cell's Verilog model, at
typ and at slow, on both clock edges.

One run per corner (one ngspice session, one thread, its own folder):
- the stimulus of section 5.1 (yokededge/stimulus.py, `gate_mix`: 48 bits
  at 1 Gb/s mixing the four patterns);
- CLK and D driven from PWL sources through the kit's sg13g2_buf_1, powered
  from a separate driver supply at the corner's VDD (section 5.2);
- Q loaded with 11.5 fF (section 5.2);
- Q sampled just before each next capturing edge; a bit reads 1 if Q is at
  least 0.9 VDD, 0 if at most 0.1 VDD, and `?` otherwise (the capture
  criterion of section 5.3);
- iverilog and vvp run the cell's Verilog model with the same stimulus (ideal
  edges at the 50% times) and give the expected bit at the same sample times.
The gate passes only if, for every bit after the first two, the sampled level
equals the expected one, the expected one is 0 or 1, and both the rising and
the falling edges have bits compared. Anything that stops a run (a missing
tool, file or port, an ngspice failure of yokededge.spice.run, a short
waveform, a vvp line not understood) raises GateError or the error of the
stage that failed: it is never a pass.

For Yu's cell the same runs record the highest level the storage nodes N1 and
N3 reach while holding a 1 (section 4.1); the nets are found by connectivity
in the extracted netlist (see yu_storage_nets).

Run: `python -m yokededge.simgate yo_detff_yu12_1 [corner ...]`.
"""
import json
import re
import subprocess
import sys
import time
from dataclasses import dataclass, field
from pathlib import Path

from . import extract as ex
from . import kit, spice, tools
from .stimulus import Stimulus, load as load_stimulus

CELL_PORTS = ("CLK", "D", "Q", "VDD", "VSS")
LOAD_F = 11.5e-15      # the specification, section 5.2
CAPTURE_FRACTION = 0.1  # the specification, section 5.3
SKIP_BITS = 2           # "for every bit after the first two"
TMAX_PS = 5             # ngspice maximum step


class GateError(RuntimeError):
    """The gate could not decide: a failure, never a pass."""


# ---------------------------------------------------------------- sampling

def sample(t, v, times_s):
    """Q at the given times (s), linearly interpolated; every time must lie
    inside the waveform."""
    import numpy as np
    t = np.asarray(t, float)
    v = np.asarray(v, float)
    times_s = np.asarray(times_s, float)
    if t.size < 2 or v.shape != t.shape:
        raise GateError("waveform empty or malformed")
    if times_s.min() < t[0] or times_s.max() > t[-1] * (1 + 1e-9):
        raise GateError(f"sample time outside the waveform ({t[0]:.3e} to {t[-1]:.3e} s)")
    return np.interp(times_s, t, v)


def level(value: float, vdd: float, fraction: float = CAPTURE_FRACTION) -> str:
    """'1' within fraction*VDD of VDD, '0' within fraction*VDD of 0, else '?'."""
    if value >= vdd * (1 - fraction):
        return "1"
    if value <= vdd * fraction:
        return "0"
    return "?"


@dataclass
class Verdict:
    passed: bool
    compared: dict            # edge kind -> number of bits compared
    mismatches: list          # (bit index, edge kind, expected, got)
    got: str
    expected: str

    def summary(self) -> str:
        mm = ", ".join(f"bit {i} ({k}): expected {e} got {g}" for i, k, e, g in self.mismatches[:8])
        return (f"{'PASS' if self.passed else 'FAIL'}: compared rise {self.compared.get('rise', 0)}, "
                f"fall {self.compared.get('fall', 0)}; {len(self.mismatches)} mismatches" + (f": {mm}" if mm else ""))


def judge(got: str, expected: str, stim: Stimulus, skip: int = SKIP_BITS) -> Verdict:
    """Compare sampled levels with the model's bits, bits skip.. on, per edge."""
    n = len(stim.bits)
    if len(got) != n or len(expected) != n:
        raise GateError(f"sequence lengths differ: stimulus {n}, simulated {len(got)}, model {len(expected)}")
    compared, mismatches = {"rise": 0, "fall": 0}, []
    for i in range(skip, n):
        kind = stim.edge_kind(i)
        compared[kind] += 1
        if expected[i] not in "01" or got[i] != expected[i]:
            mismatches.append((i, kind, expected[i], got[i]))
    passed = not mismatches and compared["rise"] > 0 and compared["fall"] > 0
    return Verdict(passed, compared, mismatches, got, expected)


# ---------------------------------------------------------------- Verilog

def verilog_expected(model: Path, cell: str, stim: Stimulus, run_dir: Path) -> str:
    """Q of the Verilog model at each sample time: a string of 0/1/x/z."""
    model = Path(model)
    if not model.is_file() or model.stat().st_size == 0:
        raise GateError(f"Verilog model missing or empty: {model}")
    run_dir = Path(run_dir).resolve()
    run_dir.mkdir(parents=True, exist_ok=True)
    events = [(t, f"CLK = {lvl};") for t, lvl in _crossings(stim.clock_points())]
    events += [(t, f"D = {lvl};") for t, lvl in _crossings(stim.data_points())]
    events += [(stim.sample_time(i), f'$display("S %0d %b", {i}, Q);') for i in range(len(stim.bits))]
    events.sort(key=lambda e: e[0])
    lines = ["`timescale 1ps/1ps", "module yo_gate_tb;",
             f"  reg CLK = 1'b0; reg D = 1'b{stim.bits[0]};", "  wire Q;",
             f"  {cell} dut (.Q(Q), .CLK(CLK), .D(D));", "  initial begin"]
    now = 0
    for t, stmt in events:
        lines.append(f"    #{t - now} {stmt}")
        now = t
    lines += ['    $display("END");', "    $finish;", "  end", "endmodule", ""]
    tb = run_dir / "tb.v"
    tb.write_text("\n".join(lines))
    sim = run_dir / "tb.vvp"
    proc = tools.run_tool([kit.tool("iverilog"), "-o", str(sim), str(tb), str(model.resolve())],
                        stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    (run_dir / "iverilog.log").write_text(proc.stdout)
    if proc.returncode != 0:
        raise GateError(f"iverilog failed: {proc.stdout.strip()[:400]}")
    proc = tools.run_tool([kit.tool("vvp"), "-n", str(sim)], cwd=run_dir,
                        stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    (run_dir / "vvp.log").write_text(proc.stdout)
    if proc.returncode != 0:
        raise GateError(f"vvp failed: {proc.stdout.strip()[:400]}")
    values, ended = {}, False
    for line in proc.stdout.splitlines():
        parts = line.split()
        if parts[:1] == ["S"] and len(parts) == 3 and parts[2] in ("0", "1", "x", "z"):
            values[int(parts[1])] = parts[2]
        elif parts == ["END"]:
            ended = True
        elif line.strip() and not re.fullmatch(r"\S*tb\.v:\d+: \$finish called at \d+ \(1ps\)", line.strip()):
            raise GateError(f"vvp output line not understood: {line!r}")
    if not ended or sorted(values) != list(range(len(stim.bits))):
        raise GateError("vvp did not print every sample")
    return "".join(values[i] for i in range(len(stim.bits)))


def _crossings(points):
    """(t_ps, level) at the 50% point of each ramp of a PWL corner list."""
    out = []
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        if v0 != v1:
            out.append(((t0 + t1) // 2, v1))
    return out


# ---------------------------------------------------------------- ngspice

def _pwl(points, vdd_param: str = "vdd") -> str:
    return "PWL(" + " ".join(f"{t}p {{{lvl}*{vdd_param}}}" for t, lvl in points) + ")"


def deck(netlist: Path, cell: str, corner: str, stim: Stimulus, probes: dict | None = None) -> str:
    """An ngspice deck for one gate run. probes: name -> net inside the cell,
    brought out as top-level nodes `probe_<name>` by a copy of the cell's
    subcircuit line with those nets added as ports (written by run_corner)."""
    net = ex.read_netlist(netlist, cell)
    missing = [p for p in CELL_PORTS if p not in net.ports]
    if missing:
        raise GateError(f"extracted netlist of {cell} lacks port(s) {missing}")
    ports = list(net.ports) + [probes[k] for k in sorted(probes or {}) if probes[k] not in net.ports]
    conn = {"CLK": "clk", "D": "d", "Q": "q", "VDD": "vdd", "VSS": "0"}
    for k in sorted(probes or {}):
        conn[probes[k]] = f"probe_{k}"
    vectors = ["v(q)", "v(clk)", "v(d)"] + [f"v(probe_{k})" for k in sorted(probes or {})]
    return "\n".join([
        spice.header(corner, f"simulation gate, {cell}, {stim.name}"),
        spice.include_std_cells(),
        f".include {Path(netlist).resolve()}",
        "VDD vdd 0 {vdd}",
        "VDRV vdrv 0 {vdd}",
        f"VCLK clk_src 0 {_pwl(stim.clock_points())}",
        f"VD d_src 0 {_pwl(stim.data_points())}",
        "XBCLK clk clk_src vdrv 0 sg13g2_buf_1",
        "XBD d d_src vdrv 0 sg13g2_buf_1",
        "XDUT " + " ".join(conn.get(p, f"nc_{i}") for i, p in enumerate(ports)) + f" {cell}",
        f"CLOAD q 0 {LOAD_F:.4g}",
        f".tran 1p {stim.stop_ps}p 0 {TMAX_PS}p",
        ".control",
        "set num_threads=1",
        "run",
        f"wrdata gate.dat {' '.join(vectors)}",
        ".endc",
        ".end",
        "",
    ])


def _netlist_with_probes(netlist: Path, cell: str, probes: dict, out: Path) -> Path:
    """A copy of the netlist whose subcircuit line also lists the probed nets."""
    lines = Path(netlist).read_text().splitlines()
    for n, line in enumerate(lines):
        tok = line.split()
        if len(tok) >= 2 and tok[0].lower() == ".subckt" and tok[1].lower() == cell.lower():
            lines[n] = line + " " + " ".join(probes[k] for k in sorted(probes))
            break
    else:
        raise GateError(f"no subcircuit {cell} in {netlist}")
    out.write_text("\n".join(lines) + "\n")
    return out


@dataclass
class CornerResult:
    corner: str
    verdict: Verdict
    seconds: float
    storage: dict = field(default_factory=dict)


def run_corner(netlist: Path, cell: str, corner: str, stim: Stimulus, model: Path, run_dir: Path,
               probes: dict | None = None) -> CornerResult:
    import numpy as np
    start = time.monotonic()
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    probes = dict(probes or {})
    expected = verilog_expected(model, cell, stim, run_dir / "verilog")
    use = _netlist_with_probes(netlist, cell, probes, run_dir / "dut.spice") if probes else Path(netlist)
    dat = run_dir / "gate.dat"
    if dat.exists():
        dat.unlink()
    spice.run(deck(use, cell, corner, stim, probes), run_dir, name="gate")
    t, vecs = spice.read_wrdata(dat, 3 + len(probes))
    vdd = kit.CORNERS[corner]["vdd"]
    times = np.array([stim.sample_time(i) for i in range(len(stim.bits))]) * 1e-12
    got = "".join(level(v, vdd) for v in sample(t, vecs[0], times))
    verdict = judge(got, expected, stim)
    storage = {}
    for k, name in enumerate(sorted(probes)):
        storage[name] = holding_one_levels(t, vecs[3 + k], stim, name)
    return CornerResult(corner, verdict, time.monotonic() - start, storage)


# ------------------------------------------------ Yu's storage nodes (4.1)

def yu_storage_nets(net: ex.Netlist) -> dict:
    """N1 and N3 of Yu's cell found by connectivity: each is the far side of
    an NMOS pass device with D on one side; the device gated by CLK feeds N3
    (the path transparent while CLK is high), the one gated by the local
    inverted clock (the output of an inverter whose input is CLK) feeds N1."""
    def inverter_of_clk(node):
        n = [d for d in net.devices if d.model == "sg13_lv_nmos" and d.g == "CLK" and node in (d.d, d.s) and "VSS" in (d.d, d.s)]
        p = [d for d in net.devices if d.model == "sg13_lv_pmos" and d.g == "CLK" and node in (d.d, d.s) and "VDD" in (d.d, d.s)]
        return bool(n and p)
    found = {}
    for key, _w, _n in ex.merged_devices(net.devices):
        model, gate, _bulk, sd, _l = key
        if model != "sg13_lv_nmos" or "D" not in sd or len(sd) != 2:
            continue
        (far,) = set(sd) - {"D"}
        if gate == "CLK":
            found.setdefault("N3", []).append(far)
        elif inverter_of_clk(gate):
            found.setdefault("N1", []).append(far)
    if sorted(found) != ["N1", "N3"] or any(len(v) != 1 for v in found.values()):
        raise GateError(f"N1/N3 not found by connectivity (found {found})")
    return {k: v[0] for k, v in found.items()}


def holding_one_levels(t, v, stim: Stimulus, node: str) -> dict:
    """Levels of a storage node holding a 1 (the specification, section 4.1).
    N1 samples D while CLK is low and is captured on rising edges; N3 samples
    while CLK is high and is captured on falling edges. Bits after the first
    two only.
    - pass_max_v: the highest level the node reaches through its NMOS pass
      device while its path is transparent and D is 1, taken over the bits
      that follow a 0 (the node starts low), from D's change midway between
      edges to the start of the capturing edge: the threshold-dropped level,
      or more where MP1/MP2 restore it within the half period;
    - hold_max_v / hold_min_v: the highest and lowest level over the phase
      after the capturing edge in which the path holds the 1 (up to the next
      sample time), when the latch has regenerated."""
    import numpy as np
    captured_on = {"N1": "rise", "N3": "fall"}[node]
    half = stim.edge_ps // 2
    pass_hi, hold_hi, hold_lo, n_pass, n_hold = -1e9, -1e9, 1e9, 0, 0

    def window(a_ps, b_ps):
        sel = (t >= a_ps * 1e-12) & (t <= b_ps * 1e-12)
        if not sel.any():
            raise GateError(f"no waveform points in a window of {node}")
        return v[sel]

    for i in range(SKIP_BITS, len(stim.bits)):
        if stim.edge_kind(i) != captured_on or stim.bits[i] != "1":
            continue
        w = window(stim.edge_time(i), stim.sample_time(i))
        hold_hi, hold_lo, n_hold = max(hold_hi, float(w.max())), min(hold_lo, float(w.min())), n_hold + 1
        if stim.bits[i - 1] == "0":
            w = window(stim.edge_time(i) - stim.bit_ps // 2, stim.edge_time(i) - half)
            pass_hi, n_pass = max(pass_hi, float(w.max())), n_pass + 1
    if not n_hold or not n_pass:
        raise GateError(f"the stimulus gives {node} no 1 to pass and hold")
    return {"pass_max_v": round(pass_hi, 4), "pass_windows": n_pass,
            "hold_max_v": round(hold_hi, 4), "hold_min_v": round(hold_lo, 4), "hold_windows": n_hold}


# ---------------------------------------------------------------- the gate

@dataclass
class GateResult:
    cell: str
    corners: list

    @property
    def passed(self) -> bool:
        return bool(self.corners) and all(c.verdict.passed for c in self.corners)

    def report(self) -> str:
        lines = [f"simulation gate {self.cell}: {'PASS' if self.passed else 'FAIL'}"]
        for c in self.corners:
            lines.append(f"  {c.corner}: {c.verdict.summary()} ({c.seconds:.1f} s)")
            for node, lv in c.storage.items():
                lines.append(f"    {node} holding 1 (VDD {kit.CORNERS[c.corner]['vdd']} V): through the pass device "
                             f"max {lv['pass_max_v']:.3f} V ({lv['pass_windows']} bits); after capture "
                             f"max {lv['hold_max_v']:.3f} V, min {lv['hold_min_v']:.3f} V ({lv['hold_windows']} bits)")
        return "\n".join(lines)


def gate(cell: str, netlist: Path, out_dir: Path, corners=tuple(kit.CI_CORNERS), model: Path | None = None,
         stimulus: str = "gate_mix", storage_nodes: bool | None = None) -> GateResult:
    """Run the gate on an extracted netlist at each corner (sequentially)."""
    if not corners:
        raise GateError("no corners to run")
    model = Path(model) if model else kit.CELLS / cell / f"{cell}.v"
    stim = load_stimulus(stimulus)
    net = ex.read_netlist(netlist, cell)
    ex.check_devices(net)
    if storage_nodes is None:
        storage_nodes = cell.startswith("yo_detff_yu12")
    probes = yu_storage_nets(net) if storage_nodes else {}
    results = [run_corner(netlist, cell, c, stim, model, Path(out_dir) / c, probes) for c in corners]
    return GateResult(cell, results)


def gate_from_layout(cell: str, out_dir: Path, cell_dir: Path | None = None, **kw) -> GateResult:
    """Build the layout (yokededge.layout.build), extract it, run the gate."""
    from . import layout
    out_dir = Path(out_dir)
    gds = layout.build(cell, cell_dir=cell_dir, out_dir=out_dir / "gds")
    netlist = ex.extract(gds, cell, out_dir / "extract")
    return gate(cell, netlist, out_dir / "sim", **kw)


def storage_report(res: GateResult) -> str:
    """The report of the specification, section 4.1, in Markdown."""
    lines = [f"# {res.cell}: simulation gate and storage nodes (the specification, sections 4.1 and 7.3)", "",
             f"Made by `python -m yokededge.simgate {res.cell} --report <this file>`: the cell's GDS",
             "rebuilt from its layout script, extracted with Magic, simulated with ngspice on the",
             "stimulus `tests/cases/stimuli/gate_mix.stim` (1 Gb/s, CLK and D through sg13g2_buf_1,",
             "Q loaded with 11.5 fF). N1 and N3 are found by connectivity in the extracted netlist.",
             "'Through the pass device': the highest level while its path is transparent, before the",
             "capturing edge. 'Held': the highest and lowest level while the node holds the 1.", "",
             "| corner | gate | bits compared (rising, falling edge) | bits wrong or undecided |",
             "|---|---|---|---|"]
    for c in res.corners:
        lines.append(f"| {c.corner} | {'pass' if c.verdict.passed else 'FAIL'} | "
                     f"{c.verdict.compared.get('rise', 0)}, {c.verdict.compared.get('fall', 0)} | {len(c.verdict.mismatches)} |")
    if not any(c.storage for c in res.corners):
        return "\n".join(lines) + "\n"
    lines += ["",
             "| corner | VDD (V) | node | through the pass device (V) | held, max (V) | held, min (V) | gate |",
             "|---|---|---|---|---|---|---|"]
    for c in res.corners:
        for node, lv in sorted(c.storage.items()):
            lines.append(f"| {c.corner} | {kit.CORNERS[c.corner]['vdd']:.2f} | {node} | {lv['pass_max_v']:.3f} | "
                         f"{lv['hold_max_v']:.3f} | {lv['hold_min_v']:.3f} | {'pass' if c.verdict.passed else 'FAIL'} |")
    return "\n".join(lines) + "\n"


if __name__ == "__main__":
    args = sys.argv[1:]
    report = None
    if "--report" in args:
        i = args.index("--report")
        report = Path(args[i + 1])
        del args[i:i + 2]
    cell = args[0]
    corners = args[1:] or kit.CI_CORNERS
    res = gate_from_layout(cell, kit.build_dir("simgate", cell), corners=corners)
    print(res.report())
    out = kit.build_dir("simgate", cell) / "result.json"
    out.write_text(json.dumps({"cell": cell, "passed": res.passed, "corners": [
        {"corner": c.corner, "passed": c.verdict.passed, "seconds": round(c.seconds, 2),
         "compared": c.verdict.compared, "mismatches": c.verdict.mismatches, "storage": c.storage}
        for c in res.corners]}, indent=1))
    if report:
        report.parent.mkdir(parents=True, exist_ok=True)
        report.write_text(storage_report(res))
    sys.exit(0 if res.passed else 1)
