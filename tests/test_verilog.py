"""The Verilog models in chains and under lint (the specification, section 6:
Verilog with `posedge`/`negedge` event controls; section 7.3 compares one cell
alone with its extracted netlist, this file checks the model as a register in
a netlist). Every built cell is checked; the planted patches are written for
yo_detff_yu12_1's model and run on it alone (PLANT_CELL).

For every cell folder cells/yo_*/ (found at collection, so a new cell is
covered):

- a chain: N_STAGES copies of the cell in series, Q of one to D of the next,
  twice side by side in one testbench: chain A with every stage on CLK itself,
  chain B with the clock of stage j (stage 1 first) reaching it through
  2(j-1) zero-delay `buf` primitives (the same clock edge, later in the same
  time step, as clock buffers of a gate-level netlist without delays give). D of the first stage
  follows DATA_BITS (from a fixed-seed LFSR), one bit per clock edge, changing
  midway between edges. A DETFF captures on both CLK edges, a single-edge
  flip-flop on the rising edge only (the specification, section 4). After
  every edge the testbench compares every stage whose value is known with the
  shifted sequence, prints one EDGE line per edge and one CHAIN line per chain
  (PASS or FAIL, stage comparisons, mismatches); the test parses every line,
  checks the EDGE lines against its own expectation and the counts, and fails
  on a missing, extra or garbled line. It runs under Icarus (iverilog -g2012,
  without -gspecify, as the simulation gate compiles the model: the specify
  block is read and its delays are not applied) and under Verilator (--binary
  --timing, one thread).
- a lint: `verilator --lint-only -Wall` on the model; any warning or error
  fails, except the two that a specify block gives under Verilator, allowed
  by a generated configuration file (see lint_config): SPECIFYIGN on the
  lines of that block, and UNUSEDSIGNAL on each specparam that a statement
  of the block names.

Planted faults, each a patch applied to a copy of yo_detff_yu12_1's model:
tests/cases/verilog_faults/blocking_assignment.patch turns the flop's
nonblocking assignment into a blocking one: it must still apply, the lint
must flag it, and the chain must fail with it in each simulator;
tests/cases/verilog_faults/unused_signals.patch adds signals that the lint's
allowance must not cover; the simulation gate's
tests/cases/model_faults/posedge_only.patch must fail the chain in Icarus.

Run folders: build/test_verilog/<test>/, one per test, emptied first."""
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from conftest import fresh_dir
from yokededge import kit

OUT = kit.BUILD / "test_verilog"
CASES = kit.ROOT / "tests" / "cases"
VERILOG_FAULTS = CASES / "verilog_faults"
BLOCKING = VERILOG_FAULTS / "blocking_assignment.patch"
UNUSED = VERILOG_FAULTS / "unused_signals.patch"
POSEDGE_ONLY = CASES / "model_faults" / "posedge_only.patch"
PLANT_CELL = "yo_detff_yu12_1"   # the cell the planted patches are written for

CELLS = sorted(p.name for p in kit.CELLS.glob("yo_*") if p.is_dir())
SIMULATORS = ("icarus", "verilator")

N_STAGES = 4
N_EDGES = 48
LFSR_SEED = 0b1011011          # 7-bit LFSR x^7 + x^6 + 1, fixed seed
HALF_NS = 5                    # D changes HALF_NS before an edge; CLK edges 2*HALF_NS apart
CHECK_NS = 3                   # stages compared CHECK_NS after each edge, before D moves


def lfsr_bits(n: int, seed: int = LFSR_SEED) -> str:
    state, out = seed, []
    for _ in range(n):
        out.append(str(state & 1))
        fb = ((state >> 6) ^ (state >> 5)) & 1
        state = ((state << 1) | fb) & 0x7F
    return "".join(out)


DATA_BITS = lfsr_bits(N_EDGES)


def edge_kind(k: int) -> str:
    """CLK starts low: edge 0 is a rising edge, then they alternate."""
    return "rise" if k % 2 == 0 else "fall"


def capture_edges(cell: str) -> tuple[str, ...]:
    """The CLK edges on which the cell takes D, by the kind its name gives
    (the specification, section 4). A cell of another kind has no chain rule
    yet: that is a failure, never a skip."""
    if "_detff_" in cell:
        return ("rise", "fall")
    if "_setff_" in cell:
        return ("rise",)
    pytest.fail(f"{cell}: no chain rule for this kind of cell in tests/test_verilog.py (capture_edges)")


def expected(edges: tuple[str, ...], bits: str = DATA_BITS, n: int = N_STAGES) -> list[str]:
    """Per clock edge, every stage's Q (stage 1 first) after that edge: '0',
    '1', or '-' while no value has reached the stage yet."""
    stages, out = ["-"] * n, []
    for k, b in enumerate(bits):
        if edge_kind(k) in edges:
            stages = [b] + stages[:-1]
        out.append("".join(stages))
    return out


def model_of(cell: str) -> Path:
    path = kit.CELLS / cell / f"{cell}.v"
    if not path.is_file() or path.stat().st_size == 0:
        pytest.fail(f"Verilog model missing or empty: {path}")
    return path


def run_dir(request) -> Path:
    name = "".join(ch if ch.isalnum() or ch in "-_." else "_" for ch in request.node.name)
    return fresh_dir(OUT / name)


def run(cmd, cwd: Path, log: Path) -> subprocess.CompletedProcess:
    proc = subprocess.run([str(c) for c in cmd], cwd=cwd, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                          text=True)
    log.write_text(proc.stdout)
    return proc


# ---------------------------------------------------------------- lint configuration

def specify_lines(text: str) -> tuple[int, int] | None:
    """(first, last) line numbers of the model's one specify block, or None."""
    lines = text.splitlines()
    starts = [i + 1 for i, ln in enumerate(lines) if re.match(r"\s*specify\b", ln)]
    ends = [i + 1 for i, ln in enumerate(lines) if re.match(r"\s*endspecify\b", ln)]
    if not starts and not ends:
        return None
    if len(starts) != 1 or len(ends) != 1 or not starts[0] < ends[0]:
        raise AssertionError(f"expected one specify ... endspecify block, found {len(starts)} and {len(ends)}")
    return starts[0], ends[0]


def lint_config(model: Path, folder: Path) -> Path:
    """A Verilator configuration file that allows, for the model's specify
    block only:
    - SPECIFYIGN, on the lines of the block: Verilator does not simulate
      specify path delays or timing checks and says so on each such
      statement (the block's values are compared with the Liberty by the
      Liberty gate, tests/test_liberty.py);
    - UNUSEDSIGNAL, by name, on a specparam declared in the block and named
      by one of its path or timing-check statements: it is used only by the
      statements Verilator ignores. A specparam that no statement names, and
      every other signal, stays a warning.
    Nothing else is allowed; the file is written into the run folder."""
    model = Path(model).resolve()
    text = model.read_text()
    rules = ["`verilator_config"]
    span = specify_lines(text)
    if span:
        a, b = span
        lines = text.splitlines()
        rules.append(f'lint_off -rule SPECIFYIGN -file "{model}" -lines {a}-{b}')
        body = lines[a:b - 1]
        statements = "\n".join(ln.split("//")[0] for ln in body if "specparam" not in ln)
        for n in range(a + 1, b):
            m = re.match(r"\s*specparam\s+(\w+)\s*=", lines[n - 1])
            if m and re.search(rf"\b{m.group(1)}\b", statements):
                rules.append(f'lint_off -rule UNUSEDSIGNAL -file "{model}" '
                             f'-match "Signal is not used: \'{m.group(1)}\'"')
    path = folder / f"{model.stem}.vlt"
    path.write_text("\n".join(rules) + "\n")
    return path


def lint(model: Path, cell: str, folder: Path) -> tuple[bool, list[str]]:
    """(clean, the warning and error lines) of `verilator --lint-only -Wall`."""
    vlt = lint_config(model, folder)
    proc = run([kit.tool("verilator"), "--lint-only", "-Wall", "--quiet-stats", "--top-module", cell, vlt,
                Path(model).resolve()], folder, folder / "lint.log")
    flagged = [ln for ln in proc.stdout.splitlines() if ln.startswith(("%Warning", "%Error"))]
    if proc.returncode == 0 and not flagged and proc.stdout.strip():
        flagged = [f"lint printed what the test does not know: {proc.stdout.strip()[:400]!r}"]
    return proc.returncode == 0 and not flagged, flagged


# ---------------------------------------------------------------- the chain

def chain_testbench(cell: str, edges: tuple[str, ...]) -> str:
    want = expected(edges)
    n = N_STAGES
    qa = ", ".join(f"qa[{j}]" for j in range(1, n + 1))
    qb = ", ".join(f"qb[{j}]" for j in range(1, n + 1))
    lines = [
        "`timescale 1ns/1ps",
        "module yo_chain_tb;",
        f"  localparam N = {n};",
        "  reg CLK = 1'b0;",
        "  reg D = 1'b0;",
        "  wire [N:0] qa, qb;      // qa[0], qb[0]: D; qa[j], qb[j]: Q of stage j",
        "  wire [2*N:0] ck;        // ck[i]: CLK through i zero-delay buffers",
        "  assign qa[0] = D;",
        "  assign qb[0] = D;",
        "  assign ck[0] = CLK;",
        "  genvar g;",
        "  generate",
        "    for (g = 1; g <= 2*N; g = g + 1) begin : clock_buffers",
        "      buf (ck[g], ck[g-1]);",
        "    end",
        "    for (g = 0; g < N; g = g + 1) begin : stage",
        f"      {cell} ua (.Q(qa[g+1]), .CLK(CLK), .D(qa[g]));",
        f"      {cell} ub (.Q(qb[g+1]), .CLK(ck[2*g]), .D(qb[g]));",
        "    end",
        "  endgenerate",
        "  integer checked_a = 0, bad_a = 0, checked_b = 0, bad_b = 0;",
        "  // want and known: stage 1 in the most significant bit",
        "  task check(input integer k, input [N-1:0] want, input [N-1:0] known);",
        "    reg [N-1:0] a, b;",
        "    integer j;",
        "    begin",
        f"      a = {{{qa}}};",
        f"      b = {{{qb}}};",
        '      $display("EDGE %0d A %b B %b", k, a, b);',
        "      for (j = 0; j < N; j = j + 1)",
        "        if (known[N-1-j]) begin",
        "          checked_a = checked_a + 1;",
        "          checked_b = checked_b + 1;",
        "          if (a[N-1-j] !== want[N-1-j]) begin",
        "            bad_a = bad_a + 1;",
        '            $display("MISMATCH A edge %0d stage %0d got %b want %b", k, j + 1, a[N-1-j], want[N-1-j]);',
        "          end",
        "          if (b[N-1-j] !== want[N-1-j]) begin",
        "            bad_b = bad_b + 1;",
        '            $display("MISMATCH B edge %0d stage %0d got %b want %b", k, j + 1, b[N-1-j], want[N-1-j]);',
        "          end",
        "        end",
        "    end",
        "  endtask",
        "  initial begin",
    ]
    for k, bit in enumerate(DATA_BITS):
        w = want[k]
        value = w.replace("-", "0")
        known = "".join("0" if c == "-" else "1" for c in w)
        lines += [f"    #{HALF_NS} D = 1'b{bit};",
                  f"    #{HALF_NS} CLK = 1'b{1 if edge_kind(k) == 'rise' else 0};",
                  f"    #{CHECK_NS} check({k}, {n}'b{value}, {n}'b{known});",
                  f"    #{HALF_NS - CHECK_NS};"]
    lines += [
        '    $display("CHAIN A %s checked %0d mismatches %0d", bad_a == 0 ? "PASS" : "FAIL", checked_a, bad_a);',
        '    $display("CHAIN B %s checked %0d mismatches %0d", bad_b == 0 ? "PASS" : "FAIL", checked_b, bad_b);',
        '    $display("END");',
        "    $finish;",
        "  end",
        "endmodule",
        "",
    ]
    return "\n".join(lines)


# lines of the simulators' own that the parser accepts (and nothing else)
SIM_LINES = {
    "icarus": re.compile(r"\S*tb\.v:\d+: \$finish called at \d+ \(1ps\)"),
    "verilator": re.compile(r"- \S*tb\.v:\d+: Verilog \$finish"),
}



class ChainResult:
    """What one chain run printed, parsed and checked against expected()."""

    def __init__(self, sim: str, output: str, edges: tuple[str, ...]):
        self.sim, self.lines = sim, output.splitlines()
        want = expected(edges)
        self.edges, self.chains, self.mismatch_lines, ended = {}, {}, [], False
        for ln in self.lines:
            s = ln.strip()
            if m := re.fullmatch(r"EDGE (\d+) A ([01xz]+) B ([01xz]+)", s):
                k = int(m.group(1))
                if k in self.edges or len(m.group(2)) != N_STAGES or len(m.group(3)) != N_STAGES:
                    raise AssertionError(f"{sim}: EDGE line repeated or garbled: {ln!r}")
                self.edges[k] = {"A": m.group(2), "B": m.group(3)}
            elif m := re.fullmatch(r"CHAIN ([AB]) (PASS|FAIL) checked (\d+) mismatches (\d+)", s):
                if m.group(1) in self.chains:
                    raise AssertionError(f"{sim}: CHAIN line repeated: {ln!r}")
                self.chains[m.group(1)] = (m.group(2), int(m.group(3)), int(m.group(4)))
            elif re.fullmatch(r"MISMATCH [AB] edge \d+ stage \d+ got [01xz] want [01]", s):
                self.mismatch_lines.append(s)
            elif s == "END":
                ended = True
            elif s and not SIM_LINES[sim].fullmatch(s):
                raise AssertionError(f"{sim}: output line not understood: {ln!r}")
        if not ended or sorted(self.edges) != list(range(N_EDGES)) or sorted(self.chains) != ["A", "B"]:
            raise AssertionError(f"{sim}: output incomplete (END {ended}, {len(self.edges)} of {N_EDGES} "
                                 f"EDGE lines, CHAIN lines {sorted(self.chains)})")
        # the test's own comparison of every known stage after every edge
        n_known = sum(c != "-" for w in want for c in w)
        self.own = {}
        for chain in "AB":
            bad = [(k, j + 1, self.edges[k][chain][j], w[j]) for k, w in enumerate(want)
                   for j in range(N_STAGES) if w[j] != "-" and self.edges[k][chain][j] != w[j]]
            verdict, checked, mismatches = self.chains[chain]
            if checked != n_known or mismatches != len(bad) or (verdict == "PASS") != (not bad):
                raise AssertionError(f"{sim}: chain {chain}: the testbench says {verdict} checked {checked} "
                                     f"mismatches {mismatches}; the test finds {n_known} and {len(bad)}")
            self.own[chain] = bad
        if len(self.mismatch_lines) != sum(len(b) for b in self.own.values()):
            raise AssertionError(f"{sim}: {len(self.mismatch_lines)} MISMATCH lines for "
                                 f"{sum(len(b) for b in self.own.values())} mismatches")

    @property
    def passed(self) -> bool:
        return all(self.chains[c][0] == "PASS" for c in "AB")

    def summary(self) -> str:
        out = [ln for ln in self.lines if ln.startswith("CHAIN ")]
        return "; ".join(out) + ("" if self.passed else "; first: " + "; ".join(self.mismatch_lines[:4]))


def run_chain(sim: str, cell: str, model: Path, folder: Path) -> ChainResult:
    """Build and run the chain testbench of cell with the given model file."""
    edges = capture_edges(cell)
    tb = folder / "yo_chain_tb.v"
    tb.write_text(chain_testbench(cell, edges))
    model = Path(model).resolve()
    if sim == "icarus":
        exe = folder / "chain.vvp"
        proc = run([kit.tool("iverilog"), "-g2012", "-o", exe, tb, model], folder, folder / "iverilog.log")
        assert proc.returncode == 0 and not proc.stdout.strip(), f"iverilog: {proc.stdout.strip()[:800]}"
        proc = run([kit.tool("vvp"), "-n", exe], folder, folder / "vvp.log")
        assert proc.returncode == 0, f"vvp failed: {proc.stdout.strip()[:800]}"
    elif sim == "verilator":
        vlt = lint_config(model, folder)
        obj = folder / "obj"
        proc = run([kit.tool("verilator"), "--binary", "--timing", "--threads", "1", "-j", "1",
                    "--top-module", "yo_chain_tb", "-Mdir", obj, "-o", "chain", vlt, tb, model],
                   folder, folder / "verilator.log")
        assert proc.returncode == 0, f"verilator build failed: {proc.stdout.strip()[-1500:]}"
        warned = [ln for ln in proc.stdout.splitlines() if ln.startswith(("%Warning", "%Error"))]
        assert not warned, f"verilator build warned: {warned}"
        proc = run([obj / "chain", "+verilator+quiet"], folder, folder / "run.log")
        assert proc.returncode == 0, f"verilated chain failed: {proc.stdout.strip()[:800]}"
    else:
        raise AssertionError(f"unknown simulator {sim}")
    res = ChainResult(sim, proc.stdout, edges)
    (folder / "summary.txt").write_text(res.summary() + "\n")
    return res


def planted_copy(patch: Path, folder: Path, cell: str = PLANT_CELL) -> Path:
    """A copy of the cell's model in folder/<cell>/, with patch applied by
    `patch -p1` (no fuzz); the patch's first lines must say it is a
    deliberate test bug."""
    if not patch.is_file():
        pytest.fail(f"patch missing: {patch}")
    head = patch.read_text().splitlines()[:3]
    assert any("deliberate test bug" in ln.lower() for ln in head), f"{patch.name}: first lines do not say so"
    copy = folder / cell
    copy.mkdir()
    shutil.copy(model_of(cell), copy / f"{cell}.v")
    proc = subprocess.run(["patch", "-p1", "--batch", "--forward", "--fuzz=0", "-d", str(copy), "-i", str(patch)],
                          stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    assert proc.returncode == 0, f"{patch.name} did not apply: {proc.stdout}"
    assert "fuzz" not in proc.stdout.lower(), proc.stdout
    assert not list(copy.glob("*.rej")) and not list(copy.glob("*.orig")), proc.stdout
    return copy / f"{cell}.v"


# ---------------------------------------------------------------- the sequence itself

def test_data_sequence_changes_on_both_edges():
    """The fixed sequence moves D both ways before rising and before falling
    edges, and its single-edge shift differs from its double-edge shift."""
    assert DATA_BITS == lfsr_bits(N_EDGES) and len(DATA_BITS) == N_EDGES
    moves = {(edge_kind(k), DATA_BITS[k - 1] + DATA_BITS[k]) for k in range(1, N_EDGES)}
    assert moves >= {(e, p) for e in ("rise", "fall") for p in ("01", "10")}, moves
    assert expected(("rise", "fall")) != expected(("rise",))
    assert expected(("rise", "fall"))[-1] == DATA_BITS[-1:-N_STAGES - 1:-1]


def test_cells_are_found():
    assert PLANT_CELL in CELLS


def synthetic_output(edges: tuple[str, ...]) -> list[str]:
    """What a chain run of a correct model prints under Icarus, made here."""
    want = expected(edges)
    n_known = sum(c != "-" for w in want for c in w)
    out = [f"EDGE {k} A {w.replace('-', 'x')} B {w.replace('-', 'x')}" for k, w in enumerate(want)]
    out += [f"CHAIN A PASS checked {n_known} mismatches 0", f"CHAIN B PASS checked {n_known} mismatches 0", "END",
            "/x/yo_chain_tb.v:250: $finish called at 480000 (1ps)"]
    return out


def _garble(lines: list[str], how: str) -> list[str]:
    lines = list(lines)
    chain_a = next(i for i, ln in enumerate(lines) if ln.startswith("CHAIN A"))
    if how == "no-chain-line":
        del lines[chain_a]
    elif how == "garbled-chain-line":
        lines[chain_a] = lines[chain_a].replace("checked", "checkd")
    elif how == "no-end":
        lines.remove("END")
    elif how == "edge-missing":
        del lines[7]
    elif how == "edge-repeated":
        lines.insert(8, lines[7])
    elif how == "unknown-line":
        lines.insert(3, "something else")
    elif how == "pass-with-a-wrong-stage":
        k = N_EDGES - 1
        edge = lines[k].split()
        edge[3] = ("1" if edge[3][0] == "0" else "0") + edge[3][1:]
        lines[k] = " ".join(edge)
    elif how == "wrong-count":
        lines[chain_a] = lines[chain_a].replace("checked ", "checked 1")
    return lines


def test_synthetic_chain_output_passes():
    res = ChainResult("icarus", "\n".join(synthetic_output(("rise", "fall"))), ("rise", "fall"))
    assert res.passed


@pytest.mark.parametrize("how", ["no-chain-line", "garbled-chain-line", "no-end", "edge-missing", "edge-repeated",
                                 "unknown-line", "pass-with-a-wrong-stage", "wrong-count"])
def test_chain_output_missing_or_garbled_fails(how):
    good = synthetic_output(("rise", "fall"))
    bad = _garble(good, how)
    assert bad != good
    with pytest.raises(AssertionError):
        ChainResult("icarus", "\n".join(bad), ("rise", "fall"))


# ---------------------------------------------------------------- the models as they are

@pytest.mark.parametrize("sim", SIMULATORS)
@pytest.mark.parametrize("cell", CELLS)
def test_chain_shifts_on_every_capturing_edge(cell, sim, request):
    res = run_chain(sim, cell, model_of(cell), run_dir(request))
    print(res.summary())
    assert res.passed, res.summary()


@pytest.mark.parametrize("cell", CELLS)
def test_model_lint_is_clean(cell, request):
    clean, flagged = lint(model_of(cell), cell, run_dir(request))
    assert clean, "\n".join(flagged) or "verilator --lint-only failed without a warning line"


# ---------------------------------------------------------------- the planted blocking assignment

def test_blocking_plant_applies_and_changes_the_flop(request):
    copy = planted_copy(BLOCKING, run_dir(request))
    before, after = model_of(PLANT_CELL).read_text().splitlines(), copy.read_text().splitlines()
    changed = [(a, b) for a, b in zip(before, after) if a != b]
    assert len(before) == len(after) and changed, "the patch changed nothing"
    for a, b in changed:
        assert re.search(r"\bq_r\s*<=\s*D\s*;", a) and re.search(r"\bq_r\s*=\s*D\s*;", b), (a, b)
        assert re.sub(r"<=", "=", a) == b, (a, b)


def test_lint_flags_the_blocking_plant(request):
    d = run_dir(request)
    copy = planted_copy(BLOCKING, d)
    clean, flagged = lint(copy, PLANT_CELL, d)
    print("\n".join(flagged))
    assert not clean
    assert any(ln.startswith("%Warning-BLKSEQ:") and f"{PLANT_CELL}.v:" in ln for ln in flagged), flagged


def test_lint_allowance_does_not_cover_the_unused_signal_plant(request):
    """The specify block's allowance is narrow: a wire nothing uses and a
    specparam that no statement of the block names are still flagged."""
    d = run_dir(request)
    copy = planted_copy(UNUSED, d)
    clean, flagged = lint(copy, PLANT_CELL, d)
    print("\n".join(flagged))
    assert not clean
    for name in ("spare", "tSPARE"):
        assert any(ln.startswith("%Warning-UNUSEDSIGNAL:") and f"'{name}'" in ln for ln in flagged), (name, flagged)


def test_chain_fails_on_the_blocking_plant(request):
    d = run_dir(request)
    copy = planted_copy(BLOCKING, d)
    results = {}
    for sim in SIMULATORS:
        (d / sim).mkdir()
        results[sim] = run_chain(sim, PLANT_CELL, copy, d / sim)
    report = "\n".join(f"{sim}: {'pass' if r.passed else 'FAIL'}: {r.summary()}" for sim, r in results.items())
    (d / "summary.txt").write_text(report + "\n")
    print(report)
    # each simulator fails it: as run here, Verilator in chains A and B,
    # Icarus in chain B only (its later stages see the edge after their D,
    # the Q before them, has moved; in chain A every stage read D first)
    assert not any(r.passed for r in results.values()), report


def test_chain_fails_on_the_posedge_only_plant(request):
    """The chain compares the falling edges too: a model that takes D on the
    rising edge only (the simulation gate's planted model) fails it."""
    d = run_dir(request)
    copy = planted_copy(POSEDGE_ONLY, d)
    res = run_chain("icarus", PLANT_CELL, copy, d)
    print(res.summary())
    assert not res.passed
