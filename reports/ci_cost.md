# CI cost and the projection of the full library

The specification, section 7.8: CI ends within 60 minutes on a two-core machine of the project's kind with every cell of section 4 built; while cells are missing, CI prints the measured cost per cell and stage and the projected time of the full library on two and on eight cores. `.ci/run` prints the same table and projection at the end of every run (`python -m yokededge.cicost project`).

## The run that made this report

- written by `python -m yokededge.cicost report` on 2026-12-17T23:36:54+00:00
- commit c9061d12e3f07e838263d9748557b7254a65a396
- cores: os.cpu_count() 8, nproc 2; records made on 2 cores
- commands recorded:
  - `.venv/bin/python -m yokededge.bench`
  - `.venv/bin/python -m yokededge.block`
  - `.venv/bin/python -m yokededge.charlib yo_detff_yu12_1 --write`
  - `.venv/bin/python -m yokededge.datasheet yo_detff_yu12_1`
  - `.venv/bin/python -m yokededge.layout yo_detff_yu12_1`
  - `.venv/bin/python -m yokededge.lef yo_detff_yu12_1`
  - `.venv/bin/python -m yokededge.simgate yo_detff_yu12_1 --report reports/yo_detff_yu12_1_storage_nodes.md`
  - `pytest -v -p no:cacheprovider -p yokededge.cicost_plugin -n 2 --dist loadfile --no-loadscope-reorder tests/test_block.py tests/test_liberty.py tests/test_liberty_xcheck.py tests/test_charlib_accuracy.py tests/test_bench.py tests/test_bench_xcheck.py tests/test_drc.py tests/test_lvs.py tests/test_simulation.py tests/test_rule_table.py tests/test_template.py tests/test_extraction.py tests/test_lef.py tests/test_originality.py tests/test_constraints.py tests/test_datasheet.py tests/test_unmet.py tests/test_cicost.py`
- characterisation benchmark: `python -m yokededge.charlib yo_detff_yu12_1 --out build/cost/charbench --cost-json build/cost/charbench.json` at commit c9061d12e3f07e838263d9748557b7254a65a396, cell yo_detff_yu12_1

## Characterisation

characterisation CPU-s per cell and corner: 336.0

| corner | ngspice CPU-s | wall s |
|---|---:|---:|
| typ | 308.2 | 157.0 |
| slow | 363.8 | 184.6 |

## CPU-seconds per cell and stage

| stage | CPU-s per cell (the 1 built cells' / 1) | library-wide CPU-s | block CPU-s (per block run) | of it from make | of it from make test |
|---|---:|---:|---:|---:|---:|
| layout | 42.0 | 0.0 | - | 40.9 | 1.1 |
| DRC | 41.6 | 9.0 | - | - | 50.6 |
| LVS | 6.4 | 3.0 | - | - | 9.4 |
| extraction | 1.1 | 0.6 | - | - | 1.7 |
| simulation gate | 6.6 | 6.8 | - | 6.8 | 6.6 |
| bench | 277.3 | 278.4 | - | 551.8 | 3.8 |
| characterisation | 873.6 | 0.0 | - | 695.2 | 178.4 |
| cross-checks | 413.9 | 190.1 | - | - | 604.0 |
| faults | 275.1 | 48.0 | 56.0 | - | 379.1 |
| views | 2.2 | 0.6 | - | 0.9 | 1.8 |
| block | - | - | 150.3 | 146.7 | 3.5 |
| other | - | 5.5 | - | - | 5.5 |
| total | 1939.8 | 542.0 | 206.3 | 1442.5 | 1245.6 |

In "other" (CPU-s): pytest outside the tests (start-up, collection) 3.2; test_cicost.py 2.3; test_unmet.py 0.0.

## Projection

Cells built now (cells/yo_*/): 1 (yo_detff_yu12_1); cells of the specification's library (its cell table, section 4): 17.

CPU of the full library = 1939.8 CPU-s per cell x 17 cells + 206.3 CPU-s per block run x 1 block run + 542.0 CPU-s library-wide = 33724.0 CPU-s

Longest piece that cannot be split (the floor): 5761.3 s, test_charlib_accuracy.py (--dist loadfile: one worker), its tests' wall projected to 17 cells

  other piece: 107.3 s, the block flow (-m yokededge.block), its wall

Projected wall time on 2 cores: max(33724.0 / 2, 5761.3) = 16862.0 s (281.0 min)

Projected wall time on 8 cores: max(33724.0 / 8, 5761.3) = 5761.3 s (96.0 min)

The specification, section 7.8: CI within 60 minutes on 2 cores; projected 281.0 min: above it.

Measured on this run (2 cores): make 1251.0 s wall (its recorded commands), make test 637.3 s wall (pytest --dist: loadfile); 2688.0 CPU-s recorded.

How it is counted: a test or step of one built cell, or of every built cell alike, counts per cell (its CPU / 1 built cells x 17); a test whose name or parameters name the kit, or the section 4.1 report (one cell by the specification's choice), counts once for the library; the bench (one ngspice session per cell and corner, every cell at the same corners) is split in equal shares per cell, and the kit flip-flop's share is a fixed cost of the library. The projection spreads the CPU evenly over the cores (charlib and the bench run side by side inside; make runs its recipes one after another and make test after make), so it is a lower bound; the block is measured on the block as it is now, with the cells built now; pieces are projected from walls measured on the cores above.
