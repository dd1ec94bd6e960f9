# yokededge

Double-edge-triggered flip-flop (DETFF) cells and their rivals as standard cells
for the IHP SG13G2 kit, and the study that ranks them by data rate per clock
edge, energy and area once layout parasitics are in (the specification).

## Two commands

    make          # build the library: cell GDS, LEF, Liberty (typ, slow), datasheet, the routed block, reports
    make test     # run every sign-off gate; this is what .ci/run runs

`make corners` runs the corners that CI does not (fast, sf, fs, slowcold of the
specification, section 1.3): the simulation gate and storage-node report at each
(`reports/<cell>_corners.md`), and Liberty at fast, sf and fs into `build/charlib/`.

Both set up what they need on a fresh machine of the project's kind (a Python
venv in `.venv` from `$PYTHON_EXE` with the packages of `requirements.txt`);
the EDA tools and the kit come with the machine (`$PDK_ROOT`, `$FLOW_HOME`,
`$PYTHON_EXE`). `.ci/run` also installs the system packages the gates call,
then runs `make test`, prints the list of what is unmet (`UNMET.md`) and its
own wall time.

## What is here

| path | what |
|---|---|
| `cells/<cell>/` | one folder per cell: hand-written CDL schematic, klayout.db layout script, Verilog model, committed LEF and Liberty |
| `yokededge/` | the shared stages: rule table (`rules.csv`, `rules.py`), template (`template.py`), drawing (`draw.py`, `layout.py`), extraction, benches, characterisation and Liberty, LEF, sign-off, block |
| `block/` | the routed block of the specification, section 7.7 (ORFS on ihp-sg13g2) |
| `tests/` | one test file per gate; `tests/cases/` holds inputs written here (stimuli, fault patches), `tests/fixtures/` files taken from elsewhere |
| `UNMET.md` | every cell, corner, view, figure and fault of the specification not yet built or met |

Adding a cell means writing `cells/<cell>/<cell>.cdl` and `cells/<cell>/layout.py`;
the stages derive the rest.

## The cell template

Double-height cells on the project's SITE `yo_dh` (0.48 x 7.56 um): VSS rails at
the bottom and top edges, VDD in the middle, wells, implants and tap strips as in
the kit's cells (`yokededge/template.py`). In each half the NMOS row sits next to
the VSS rail, the PMOS row next to the VDD rail, and four Metal1 tracks run
between them; Metal2 runs vertically, and carries the nets that cross between the
halves. Signal pins are Metal1 shapes that each cover a point of the kit's
Metal2 routing grid (x = 0.48 i). Every drawn width, space and enclosure comes
from the rule table, which a test compares with the kit's DRC decks.

## The cells

| cell | what | size | status |
|---|---|---|---|
| yo_detff_yu12_1 | Yu's 12-transistor DETFF with one local clock inverter (14 devices) | 6.72 x 7.56 um (50.80 um2) | DRC and LVS clean, extracted netlist captures on both edges at 1 Gb/s at typ and slow, LEF, Liberty typ and slow, routed in the block |

The other cells of the specification, section 4, are on the list of what is unmet.

## How each view is made and checked

| view or gate | made by | checked by |
|---|---|---|
| rule table | `yokededge/rules.csv` | `tests/test_rule_table.py`: every row against the kit's DRC deck files |
| GDS | `python -m yokededge.layout <cell>` | `tests/test_drc.py` (kit `run_drc.py --no_density`, cell and abutment array), `tests/test_lvs.py` (kit `run_lvs.py`, the cell bound by position under a labelled top), `tests/test_originality.py` (XOR against every kit cell) |
| extracted netlist | `yokededge/extract.py` (Magic with the kit's magicrc) | `tests/test_extraction.py`; `tests/test_simulation.py` runs it in ngspice at typ and slow against the Verilog model in Icarus |
| LEF | `python -m yokededge.lef <cell>` | `tests/test_lef.py`: committed equals regenerated, pins on drawn metal |
| Liberty, Verilog specify | `python -m yokededge.charlib <cell> --write` | `tests/test_liberty.py`: committed within 1% or 0.5 ps of a fresh run, one arc by an independent bench, OpenSTA and Yosys reads; `tests/test_liberty_xcheck.py`: one entry of every type (delays, transitions, setup, hold, pulse width, pin capacitance, leakage, internal power) against benches written apart from charlib |
| datasheet | `python -m yokededge.datasheet <cell>` | `tests/test_datasheet.py`: committed equals regenerated; the paper's core device count |
| block | `python -m yokededge.block` (ORFS, `block/`) | `tests/test_block.py`, `tests/test_constraints.py`: row pairs, DRC, LVS, STA at typ and slow under the specification, section 8 |
| report of section 4.1 | `make reports` | `reports/yo_detff_yu12_1_storage_nodes.md` |

Extraction uses Magic: it is installed with the kit's set-up and extracts a cell
in about a second. On two parallel Metal1 lines it gives about twice the coupling
capacitance that klayout-pex gives (2.21 fF against 1.17 fF for 10 um at
0.18 um, re-measured here; which is right is disputed upstream), and on this cell
its per-net totals are 1.4 to 1.6 times klayout-pex's, so the figures err on the
side of more capacitance.

## Limits written down

- The kit ships one interconnect RC set (typical); every corner pairs with it
  (the specification, section 1.3). This is a limit of the kit, written down here.
- The cells carry Metal2 across their middle VDD rail, so the block's power grid
  (`block/pdn.tcl`) joins the Metal1 rails at the core ring and has no stripes
  over the core; see `UNMET.md`.
- What is not yet built or met is in `UNMET.md`, with its reason.
