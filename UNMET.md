# The list of what is unmet

The specification, section 10.3: every cell, corner, view, figure and fault of the
specification that is not yet built or not met. No release is cut while it holds
a row. CI prints it at the end of every run; tests/test_unmet.py fails CI when a
cell of the specification, section 4, or a corner of section 1.3 is neither built
nor listed here.

| item | section | status | reason |
|---|---|---|---|
| yo_setff_1 | 4 | not built | the spine of the library was built on yo_detff_yu12_1 first; this cell needs its schematic and layout script |
| yo_detff_hossain16_1 | 4 | not built | as above |
| yo_detff_kuo14_1 | 4 | not built | as above |
| yo_detff_pedram16_1 | 4 | not built | as above |
| yo_celem_dyn_1 | 4 | not built | rival cell, after the central cells |
| yo_celem_wfb_1 | 4 | not built | rival cell, after the central cells |
| yo_detff_ctc20_1 | 4 | not built | rival cell, after the central cells |
| yo_detff_lm26_1 | 4 | not built | rival cell, after the central cells |
| yo_detff_lmdyn_1 | 4 | not built | rival cell, after the central cells |
| yo_dand2_1, yo_dor2_1, yo_dand4_1 | 4 | not built | domino cells, after the central cells |
| yo_dand2_2, yo_dor2_2, yo_dand4_2 | 4 | not built | drive-2 domino cells; decided from the drive-1 Liberty, which does not exist yet |
| yo_detff_ctc20_ds_1 | 4, 4.2 | not built | phase 2 |
| corner fast | 1.3 | partly built | `make corners` runs the simulation gate (passes; reports/yo_detff_yu12_1_corners.md) and writes Liberty into build/charlib/; that Liberty is not committed and no CI gate checks it; no bench figures |
| corner sf | 1.3 | partly built | as for fast |
| corner fs | 1.3 | partly built | as for fast |
| corner slowcold | 1.3 | not met | the simulation gate fails: on the extracted netlist at mos_ss, 1.08 V, -40 C, 22 of 45 bits are wrong or undecided at 1 Gb/s (reports/yo_detff_yu12_1_corners.md, `make corners`); N1/N3 rise only to about 0.5 V through the NMOS pass devices. No Liberty |
| bench figures of section 5.3 | 5.3 | not built | D-Q delay, CLK-Q per edge, power parts, PDP, energy per captured bit and maximum data rate: the next issue |
| 128-cycle runs at activities 0, 0.5, 1 | 5.1 | not built | belong to the bench of section 5.3 |
| domino noise margin | 5.5 | not built | no domino cell yet |
| fault: a domino keeper removed | 9.2 | not built | needs a domino cell and the noise-margin bench of section 5.5, neither built yet |
| datasheet bench figures | 6 | not built | cells/<cell>/<cell>_datasheet.md holds the views' figures (devices, size, Liberty timing, capacitance, leakage, the kit's flip-flop beside it); the bench figures of section 5.3 are not in it yet |
| ranking report | 10.1 | not built | needs the bench figures of every topology |
| target: four of five central cells capture on both edges at slow, 1 Gb/s | 10.2 | not met | only one central cell is built |
| phase-2 leakage comparison | 4.2 | not built | phase 2 |
| block with every row cell and a domino chain | 7.7 | not met | the block holds yo_detff_yu12_1 (8 instances) and kit cells only; the other row cells and the domino cells are not built |
| power grid stripes over the cells | 7.7 | not met | yo_detff_yu12_1 carries its D, CLK, X and CLKB nets across its middle VDD rail on Metal2; a via stack from that rail up to a TopMetal1 stripe meets that Metal2 (an M2.b marker and a short, seen with the platform's grid). The block's grid (block/pdn.tcl) therefore joins the Metal1 rails at the core ring only; the cell-level fix is to cross the middle in GatPoly through a gap in the NWell tie |
| margin of yo_detff_yu12_1 at slow, 1 Gb/s | 5.3, 10.2 | thin | the gate_mix stimulus of the simulation gate, run on this layout's extracted netlist at slow with the bit period changed: all bits right at 1000 ps, 13 of 45 undecided at 950 ps (Q not within 10% of a rail at the sample time). The bench of section 5.3 will measure the maximum data rate |
| D internal power over slew | 6 | not built | one value at a D slew of 0.06 ns |
| max_capacitance on Q | 6 | not built | no limit written; loads above 0.08 pF are extrapolated by the tools |
| Liberty at the corners outside CI | 1.3, 6 | not committed | `make corners` writes fast, sf and fs Liberty into build/charlib/ (run for fast when this list was written; sf and fs not yet run); none is committed or checked in CI; no slowcold Liberty (the cell fails there) |
| stored 0 of yo_detff_yu12_1 with the clock stopped | 4.1, 6 | a property of the topology, written down | the low level on N1 (N3) is held only by charge while its pass device is off: on the extracted netlist with CLK held high, D = 1 and Q = 0, Q flipped to 1 after 3 to 10 us at slow and 30 to 100 us at typ (charlib runs). The cell needs a running clock; its leakage in the Q = 0 states is a snapshot after a 1 us hold, as the state drifts |
| CI wall time within 60 minutes | 7.8 | reported | printed by .ci/run at the end of each run; the figure of the last run is in the CI output |
