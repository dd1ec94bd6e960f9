# CI cost and the projection of the full library

The specification, section 7.8: CI ends within 60 minutes on a two-core machine of the project's kind with every cell of section 4 built; while cells are missing, CI prints the measured cost per cell and stage and the projected time of the full library on two and on eight cores. `.ci/run` prints the same table and projection at the end of every run (`python -m yokededge.cicost project`).

## The run that made this report

- written by `python -m yokededge.cicost report` on 2026-12-18T01:05:44+00:00
- commit 365bd4fa359728a850b7f4c13b67179e250925ae
- cores: os.cpu_count() 8, nproc 2; records made on 2 cores
- commands recorded:
  - `.venv/bin/python -m yokededge.bench`
  - `.venv/bin/python -m yokededge.block`
  - `.venv/bin/python -m yokededge.charlib yo_detff_yu12_1 --write`
  - `.venv/bin/python -m yokededge.datasheet yo_detff_yu12_1`
  - `.venv/bin/python -m yokededge.layout yo_detff_yu12_1`
  - `.venv/bin/python -m yokededge.lef yo_detff_yu12_1`
  - `.venv/bin/python -m yokededge.simgate yo_detff_yu12_1 --report reports/yo_detff_yu12_1_storage_nodes.md`
  - `pytest -v -p no:cacheprovider -p yokededge.cicost_plugin -n 2 --dist loadfile --no-loadscope-reorder tests/test_block.py tests/test_liberty.py tests/test_liberty_xcheck.py tests/test_charlib_accuracy.py tests/test_drivergate.py tests/test_bench.py tests/test_bench_xcheck.py tests/test_drc.py tests/test_lvs.py tests/test_simulation.py tests/test_verilog.py tests/test_rule_table.py tests/test_template.py tests/test_extraction.py tests/test_lef.py tests/test_charlib_units.py tests/test_originality.py tests/test_constraints.py tests/test_datasheet.py tests/test_unmet.py tests/test_cicost.py tests/test_watchdog.py`
- characterisation benchmark: `python -m yokededge.charlib yo_detff_yu12_1 --out build/cost/charbench --cost-json build/cost/charbench.json` at commit 365bd4fa359728a850b7f4c13b67179e250925ae, cell yo_detff_yu12_1

## Characterisation

characterisation CPU-s per cell and corner: 385.2

| corner | ngspice CPU-s | wall s |
|---|---:|---:|
| typ | 343.0 | 174.5 |
| slow | 427.5 | 216.8 |

## CPU-seconds per cell and stage

| stage | CPU-s per cell (the 1 built cells' / 1) | library-wide CPU-s | block CPU-s (per block run) | of it from make | of it from make test |
|---|---:|---:|---:|---:|---:|
| layout | 39.2 | 0.0 | - | 38.1 | 1.2 |
| DRC | 158.3 | 10.2 | - | - | 168.5 |
| LVS | 6.5 | 3.0 | - | - | 9.4 |
| extraction | 1.1 | 0.7 | - | - | 1.7 |
| simulation gate | 24.8 | 6.7 | - | 6.7 | 24.8 |
| bench | 270.9 | 272.1 | - | 539.2 | 3.8 |
| characterisation | 1073.8 | 0.0 | - | 787.1 | 286.7 |
| cross-checks | 611.4 | 186.2 | - | - | 797.5 |
| faults | 307.9 | 48.3 | 51.9 | - | 408.1 |
| views | 2.3 | 0.5 | - | 0.9 | 1.9 |
| block | - | - | 149.3 | 145.6 | 3.6 |
| other | - | 7.0 | - | - | 7.0 |
| total | 2496.0 | 534.7 | 201.1 | 1517.6 | 1714.3 |

In "other" (CPU-s): pytest outside the tests (start-up, collection) 3.8; test_cicost.py 2.3; test_watchdog.py 0.9; test_unmet.py 0.0.

## Projection

Cells built now (cells/yo_*/): 1 (yo_detff_yu12_1); cells of the specification's library (its cell table, section 4): 17.

CPU of the full library = 2496.0 CPU-s per cell x 17 cells + 201.1 CPU-s per block run x 1 block run + 534.7 CPU-s library-wide = 43168.7 CPU-s

Longest piece that cannot be split (the floor): 6929.0 s, test_drc.py (--dist loadfile: one worker), its tests' wall projected to 17 cells

  other piece: 106.2 s, the block flow (-m yokededge.block), its wall

Projected wall time on 2 cores: max(43168.7 / 2, 6929.0) = 21584.3 s (359.7 min)

Projected wall time on 8 cores: max(43168.7 / 8, 6929.0) = 6929.0 s (115.5 min)

The specification, section 7.8: CI within 60 minutes on 2 cores; projected 359.7 min: above it.

Measured on this run (2 cores): make 813 s wall, make test 870 s wall (measured by .ci/run; the whole .ci/run 1689 s) (pytest --dist: loadfile); 3231.9 CPU-s recorded.

How it is counted: a test or step of one built cell, or of every built cell alike, counts per cell (its CPU / 1 built cells x 17); a test whose name or parameters name the kit, or the section 4.1 report (one cell by the specification's choice), counts once for the library; the bench (one ngspice session per cell and corner, every cell at the same corners) is split in equal shares per cell, and the kit flip-flop's share is a fixed cost of the library. The projection spreads the CPU evenly over the cores (charlib and the bench run side by side inside; make runs its recipes one after another and make test after make), so it is a lower bound; the block is measured on the block as it is now, with the cells built now; pieces are projected from walls measured on the cores above.
