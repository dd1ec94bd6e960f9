# yokededge

Double-edge-triggered flip-flop (DETFF) cells and their rivals as standard cells
for the IHP SG13G2 kit, and the study that ranks them by data rate per clock
edge, energy and area once layout parasitics are in (the specification).

## Two commands

    make          # build the library: cell GDS, LEF, Liberty (typ, slow), the routed block
    make test     # run every sign-off gate; this is what .ci/run runs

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

## Limits written down

- The kit ships one interconnect RC set (typical); every corner pairs with it
  (the specification, section 1.3). This is a limit of the kit, written down here.
- What is not yet built or met is in `UNMET.md`, with its reason.
