"""Writes the planted patches of this folder (deliberate test bugs, see
tests/test_bench_xcheck.py) as unified diffs against the yokededge/bench.py now
in the work tree: `python tests/cases/bench_faults/make_patches.py`. Each entry
is (what, expect-fail row prefixes, cells it can act on, [(old text, new text)]);
an old text must occur exactly once in bench.py. Rerun it when bench.py's
parse() changes and a patch no longer applies."""
import pathlib
import subprocess
import tempfile

out = pathlib.Path(__file__).resolve().parent
bench = out.parents[2] / "yokededge" / "bench.py"
src = bench.read_text()
SW = '{"rise": "fall", "fall": "rise"}'
P = {
 "delay_doubled": ("every CLK-Q delay read as twice its value (factor 2)", "clkq_ps", None, [
   ('out["clkq_ps"].setdefault(e, {})[q] = cq * 1e12', 'out["clkq_ps"].setdefault(e, {})[q] = cq * 2e12')]),
 "edges_swapped": ("the rising- and falling-edge runs read under each other's edge (CLK-Q, slew, D-Q)", "clkq_ps dq_ps clk_slew_ps", "detff", [
   ('        cq, cs, qs = one("clkq", (e, q), 3)\n', f'        e_run = {SW}[e] if kind == "detff" else e\n        cq, cs, qs = one("clkq", (e_run, q), 3)\n'),
   ('steps = [r for r in recs.get("dqstep", []) if r[:2] == [e, q]]', 'steps = [r for r in recs.get("dqstep", []) if r[:2] == [e_run, q]]')]),
 "qdir_swapped": ("Q rise and Q fall figures stored under each other's direction (CLK-Q and D-Q)", "clkq_ps dq_ps", None, [
   ('out["clkq_ps"].setdefault(e, {})[q] = cq * 1e12', f'out["clkq_ps"].setdefault(e, {{}})[{SW}[q]] = cq * 1e12'),
   ('out["dq_ps"].setdefault(e, {})[q] = best * 1e12', f'out["dq_ps"].setdefault(e, {{}})[{SW}[q]] = best * 1e12'),
   ('out["dq_at_ps"].setdefault(e, {})[q] = at * 1e12', f'out["dq_at_ps"].setdefault(e, {{}})[{SW}[q]] = at * 1e12')]),
 "dq_max_not_min": ("D-Q taken as the largest, not the smallest, of the captured runs tried", "dq_ps dq_mean_ps", None, [
   ('best, at = min(tried)', 'best, at = max(t for t in tried if t[0] < 0.999)')]),
 "drive_twice": ("the drive (driver supply) part counted twice in the total", "power/", None, [
   ('total = cell_uw + drive_uw', 'total = cell_uw + 2 * drive_uw')]),
 "drive_left_out": ("the drive (driver supply) part left out of the total", "power/", None, [
   ('total = cell_uw + drive_uw', 'total = cell_uw')]),
 "rate_shortest": ("the rate set by the shortest per-stream period instead of the longest", "rate/", "detff", [
   ('set_by = max(per, key=lambda k: (per[k], k))', 'set_by = min(per, key=lambda k: (per[k], k))'),
   ('if abs(pmax - per[set_by]) > 0.01:', 'if abs(pmax - max(per.values())) > 0.01:')]),
 "rate_step_off": ("the rate figure one bisection step faster than the longest per-stream period", "rate/", None, [
   ('        bit = per[set_by]\n', '        bit = per[set_by] - (RATE_HI_PS - (RATE_LO_PS if kind == "detff" else RATE_LO_SETFF_PS)) / 2 ** RATE_STEPS\n')]),
}
for name, (what, expect, cells, edits) in P.items():
    s = src
    for a, b in edits:
        assert s.count(a) == 1, (name, a, s.count(a))
        s = s.replace(a, b)
    with tempfile.TemporaryDirectory(prefix="benchx_") as td:
        tmp = pathlib.Path(td) / "bench.py"
        tmp.write_text(s)
        d = subprocess.run(["diff", "-u", "--label", "a/yokededge/bench.py", "--label", "b/yokededge/bench.py",
                            str(bench), str(tmp)], capture_output=True, text=True).stdout
    head = [f"# deliberate test bug: {what} (tests/test_bench_xcheck.py; never apply to yokededge/bench.py)",
            f"# expect-fail: {expect}"]
    if cells:
        head.append(f"# cells: {cells}   (a single-edge cell has no falling capturing edge / one stream: the patch must leave its parse unchanged)")
    (out / f"{name}.patch").write_text("\n".join(head) + "\n" + d)
    print(name, len(d.splitlines()))
