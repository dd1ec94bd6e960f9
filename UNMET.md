# The list of what is unmet

The specification, section 10.3: every cell, corner, view, figure and fault of the
specification that is not yet built or not met. No release is cut while it holds
a row. CI prints it at the end of every run; tests/test_unmet.py fails CI when a
cell of the specification, section 4, or a corner of section 1.3 is neither built
nor listed here.

| item | section | status | reason |
|---|---|---|---|
| yo_setff_1 | 4 | not built | the spine of the library was built on yo_detff_yu12_1 first; this cell needs its schematic and layout script |
| yo_detff_hossain16_1 | 4 | not built | no cell folder yet (a folder is built and checked by every gate as soon as it exists). A reading was written and run while this row was written, not committed: per latch an NMOS pass device D to A (two fingers of 0.70 um), a forward inverter A to B (NMOS two fingers of 0.60 um, PMOS 0.22 to 0.30 um), a feedback inverter B to C (0.50/0.70 um), an NMOS loop switch C to A (0.50 um) on the other clock phase, and an NMOS multiplexer B to X (two fingers of 0.85 um) conducting while the latch holds; an output inverter X to Q (NMOS three fingers of 0.96 um, PMOS 0.80 to 0.92 um); 16 devices, 18 with the clock inverter. On that hand-written schematic with 2.5 fF on every inner node, the simulation gate's stimulus at 1 Gb/s passed at typ and, at slow, only with the PMOS of the forward inverters at 0.22 um and MP5 at 0.92 um; one size step back (0.30 um, or MP5 at 0.80 um) lost bit 23, captured on a falling edge: A is never restored above VDD minus an NMOS threshold (its loop switch is an NMOS device too), so the margin at slow is thin before any layout parasitics. A first placement at 14 sites (one NMOS chain per half, crossings CLKB, X, CLK and D) still had 51 pairs of nets meeting after 3 negotiated rounds of about 90 s each, and its run was ended there |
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
| corner fast | 1.3 | partly built | `make corners` runs the simulation gate (passes; reports/yo_detff_yu12_1_corners.md) and writes Liberty into build/charlib/; that Liberty is not committed and no CI gate checks it; the bench runs there from `make corners` (reports/bench/, not run for this commit); reports/yo_detff_yu12_1_corners.md was made on the layout before template v2 and has not been run again |
| corner sf | 1.3 | partly built | as for fast (the bench from `make corners`, not run for this commit); reports/yo_detff_yu12_1_corners.md was made on the layout before template v2 and has not been run again |
| corner fs | 1.3 | partly built | as for fast (the bench from `make corners`, not run for this commit); reports/yo_detff_yu12_1_corners.md was made on the layout before template v2 and has not been run again |
| corner slowcold | 1.3 | not met | the simulation gate fails: on the extracted netlist at mos_ss, 1.08 V, -40 C, 22 of 45 bits are wrong or undecided at 1 Gb/s (reports/yo_detff_yu12_1_corners.md, `make corners`); N1/N3 rise only to about 0.5 V through the NMOS pass devices. No Liberty; the bench from `make corners` not run for this commit; reports/yo_detff_yu12_1_corners.md was made on the layout before template v2 and has not been run again |
| bench truth on sg13g2_dfrbpq_1 | 5.6 | not met | the specification, section 5.6, now holds two parts, neither built: (a) the bench on the kit's schematic netlist of sg13g2_dfrbpq_1 within 5% of its Liberty, (b) the extracted flop's ratio to the Liberty above the schematic's and at most 1.25, with the extractor named; the check below is the one built before that section was rewritten: on the kit's sg13g2_dfrbpq_1 extracted by the project's extractor (Magic, with its coupling capacitance between nets), the bench's CLK-Q lies 11 to 13% (Q rise) and 19 to 20% (Q fall) above the kit's typ and slow Liberty at the CLK slew measured at the pin and 11.5 fF (reports/ranking.md, make's run). The same CLK-Q runs on a copy of that netlist without the coupling capacitors (Magic's capacitance to the substrate kept) lie within 0.6% of the Liberty at both corners, and 2.6 to 3.1% below it at typ with no capacitor at all (one run of the same test before it kept the substrate capacitance) (tests/test_bench.py, test_bench_method_on_the_kit_netlist_without_coupling, checks the first within 2% on every CI run): the bench measures as the kit's characterisation did, and the kit's Liberty holds little or no coupling capacitance. klayout-pex (0.6.12, 2.5D, CC mode; one run while the bench was written, not part of CI) gave +8 to +9% (Q rise) and +12 to +13% (Q fall). Until this is met no DETFF figure of the bench is read as a result (section 5.6); the ranking and the datasheets say so. tests/test_bench.py fails CI if this row and the verdict disagree |
| every gate on every built cell | 7 | not built | these gates take their cells from the cell folders (kit.cells()) and run their per-cell check on every built cell, their own cases on one cell: DRC and the abutment array, LVS plain and bound, extraction against the schematic, the simulation gate, LEF, originality, the Liberty regeneration and the independent arc of section 7.5 (on every DETFF), the device counts and datasheet, the bench's figures, the section 6.1 driver bench (on every DETFF), the template gate and the Verilog models; the entry-type cross-check (yokededge/xcheck.py) is one of the gate's own cases, run once on the DETFF its listed misses are written for (section 7, opening paragraph). Not built: the block (yokededge/block.py) instantiates yo_detff_yu12_1 only, where section 7.7 asks every row cell; and the independent arc, the simulation gate and the Liberty arcs have no bench for a single-edge flip-flop, a C-element or a domino gate yet (none is built) |
| CLK-Q with D settled at least 2 ns before the edge | 5.3 | not built | the specification, section 5.3, now asks for CLK-Q with D settled at least 2 ns before the edge; the bench (yokededge/bench.py) and its independent check (yokededge/benchx.py) still move D midway between edges, about 0.5 ns before the edge at 1 Gb/s, so at slow, where a DETFF's setup is about 0.5 ns, their CLK-Q with Q rising is a pushed-out delay (reports/bench/yo_detff_yu12_1_slow.json: 356.2 and 431.4 ps, the figures of the bench as it stands). The committed CLK-Q figures are those of the bench as it stands, not of this definition |
| maximum data rate judged at the cell's CLK pin, one bit beyond the last judged | 5.3 | not built | the specification, section 5.3, now judges Q at the 50% crossing of each next capturing edge at the cell's CLK pin, with one bit beyond the last judged; the bench samples Q where the ideal source's next edge starts (about one sg13g2_buf_1 delay plus 50 ps before the edge reaches the pin) and its streams end on the last judged bit. The committed rates (reports/bench/) are those of the bench as it stands, not of this definition |
| layout from one rule table | 3.1 | not met | 20 of the 41 rows of yokededge/rules.csv are read by no drawing code (counted by searching yokededge/ and the layout scripts for each row's name while this row was written): activ_width, m1_cont_enc, the four Via1 rows and the five Metal2 rows (no cell draws Via1 or Metal2, section 2.6), the four NWell rows and the five pSD rows; yokededge/template.py draws the wells, implants and tap strips from literals of its own (PSD_OVERHANG, NWELL_OVERHANG, PTAP_HALF, NTAP, ...) read off the kit's cells, and the layout scripts place rows from literals (N_EDGE, P_EDGE). The test of the rule table compares every row with the kit's decks, and the DRC test draws structures from the rows, but no test fails on a row that no drawing code reads |
| domino noise margin | 5.5 | not built | no domino cell yet |
| fault: a domino keeper removed | 9.2 | not built | needs a domino cell and the noise-margin bench of section 5.5, neither built yet |
| target: four of five central cells capture on both edges at slow, 1 Gb/s | 10.2 | not met | only one central cell is built |
| phase-2 leakage comparison | 4.2 | not built | phase 2 |
| block with every row cell and a domino chain | 7.7 | not met | the block holds yo_detff_yu12_1 (32 instances) and kit cells only; the other row cells and the domino cells are not built |
| yo_detff_yu12_1 at 10 sites and at most 2.6 um2 a device | 2.7 | not met | the cell is drawn at 13 sites (6.24 x 7.56 um, 47.17 um2, 3.37 um2 a device for 14 devices; the kit's sg13g2_dfrbpq_1 has 1.53). With every inner net on GatPoly and Metal1 only and D, X, CLK and CLKB crossing the middle rail in GatPoly (template v2), the project's router (yokededge/route.py) as it stands joined none of the placements tried at 10, 11 or 12 sites: each still had one to six pairs of nets meeting when stopped, after 20 to 80 negotiated rounds (an earlier version of the router joined one 11-site placement, but its wiring broke the width and spacing rules). The lower half carries four nets (CLK, CLKB, N3, N4) along most of its width. A denser placement (the latch inverters without their PMOS in line, the clock inverter in the other half) or a hand-drawn wiring of the lower half is the next step |
| margin of yo_detff_yu12_1 at slow, 1 Gb/s | 5.3, 10.2 | thin | the bench of section 5.3 (make's run, reports/yo_detff_yu12_1_bench.md) gives a maximum data rate of 1.02 Gb/s at slow (bit period 978.9 ps, set by the 11001100 stream with its first bit on a falling edge; 10101010 passes down to 933 to 978 ps): 2% above the base rate. Its sizing runs showed MN7 at 2.40 um lost bits where 2.88 um holds, and MP3/MP4 hold between 0.50 and 0.65 um |
| setup and hold with the kit's sg13g2_buf_1 driving D and CLK | 6.1 | not met | arcs over the limit: yo_detff_yu12_1 typ hold CLK fall D rise; yo_detff_yu12_1 slow hold CLK fall D rise; yo_detff_yu12_1 slow hold CLK rise D fall. The Liberty's setup and hold benches drive each pin through the output resistance of sg13g2_buf_1 at the corner (yokededge/driver.py: 1.11 kohm falling and 1.87 kohm rising at typ, 1.76 and 2.77 at slow), with the offsets taken at the pins; before, ideal sources on the pins left setup with D falling 50 to 85 ps short. The bench of section 6.1 (yokededge/drivergate.py: D and CLK each through sg13g2_buf_1 from 100 ps ramps, setup and hold at the pins by 12 bisection steps, against the Liberty at the pin slews, 27 to 68 ps), run with `python -m yokededge.drivergate yo_detff_yu12_1` on the Liberty of the commit that wrote this row: setup with D falling 129.4 and 118.7 ps at typ against the Liberty's 128.1 and 118.5, 209.2 and 201.2 ps at slow against 203.2 and 200.9 (within the limit); hold after a falling edge with D rising -81.3 ps at typ against -100.7 ps and -122.5 ps at slow against -154.3 ps; hold after a rising edge with D falling -11.3 ps at slow against -16.6 ps (0.3 ps past the 5 ps). Why hold after a falling edge with D rising stays over, from runs made while this was written (scratch benches, not in CI): the CLK pin's waveform from sg13g2_buf_1, replayed as an ideal source on the pin with D an ideal ramp, gives -79.3 ps at typ, and a driver made of sg13g2_buf_1's two output devices with their gate ramped gives -77 to -79 ps at 29 to 30 ps pin slews, while the same ramp through a fixed resistor gives -92 ps: a real driver is weakest midway through its own edge, when D's move couples into the CLK pin through the pass device's gate, and a resistor holds the pin too firmly. Over the CLK slew this hold also bends (-71 ps at 17 ps, -79 at 29, -89 at 38, -134 at 68, -183 at 108, output-stage driver at typ), so the table's straight line from 0.02 to 0.15 ns lies below it between its points. A second local clock inverter (CLK to CLKB to CLKI, with CLKI on the core's CLK input, so that the CLK pin drives one inverter's gates only) was tried on the hand-written schematic netlist (no parasitics) with this Liberty method, one run each: hold after a falling edge with D rising 77.1 ps with sg13g2_buf_1 against the table's 75.8 ps at the same slews at typ, 113.5 against 112.5 ps at slow, and hold after a rising edge with D falling -71.4 against -70.4 ps at slow, all within the limit, where the schematic without it gave -110.1 against -124.5 ps (typ) and -183.8 against -206.7 ps (slow). Its layout was not built: the project's router (yokededge/route.py) joined none of the nine placements tried at 13 to 15 sites (the inverter in the upper or the lower half, beside the other clock inverter or at the row's end): the two best ended the router's 80 negotiated rounds with one pair of nets still meeting (CLKI with N2, CLKI with CLKB), the others were ended earlier with 4 to 16 pairs still meeting after 24 to 71 rounds of about 10 s each. Next steps: that inverter with a placement the router joins, or a driver model with the output stage's own transition in the constraint benches; tests/test_drivergate.py runs the bench at typ and slow on every CI run and fails CI unless the arcs named at the head of this row are exactly those over the limit |
| CLK internal power over 5 slews by 5 loads | 6.1 | not built | the Liberty's CLK rise_power and fall_power are tables over the CLK slew only (the energy of a CLK edge that leaves Q unchanged, taken at the smallest load; yokededge/liberty.py), as the kit's own Liberty writes the CLK pin of sg13g2_dfrbpq_1 (passive_POWER_7x1ds1): an edge that does not move Q drives no load, so a table over Q's load would repeat one row. The specification, section 6.1, names 5 slews by 5 loads for internal power; the Q pin's tables have that size, the CLK pin's do not |
| D internal power over slew | 6 | not built | one value at a D slew of 0.06 ns |
| max_capacitance on Q | 6 | not built | no limit written; loads above 0.08 pF are extrapolated by the tools |
| Liberty at the corners outside CI | 1.3, 6 | not committed | `make corners` writes fast, sf and fs Liberty into build/charlib/ (run for fast when this list was written; sf and fs not yet run); none is committed or checked in CI; no slowcold Liberty (the cell fails there) |
| stored 0 of yo_detff_yu12_1 with the clock stopped | 4.1, 6 | a property of the topology, written down | the low level on N1 (N3) is held only by charge while its pass device is off: on the extracted netlist with CLK held high, D = 1 and Q = 0, Q flipped to 1 after 3 to 10 us at slow and 30 to 100 us at typ (charlib runs). The cell needs a running clock; its leakage in the Q = 0 states is a snapshot after a 1 us hold, as the state drifts |
| CI wall time within 60 minutes on two cores with every cell of section 4 built | 7.8 | not met | `.ci/run` prints the measured CPU per cell and stage and the projection of the 17 cells of section 4's table (`python -m yokededge.cicost project`); reports/ci_cost.md holds the figures of the CI run on two cores of commit 365bd4f (a clean clone, taskset to two cores, empty HOME): 2496 CPU-s per built cell, 535 library-wide, 201 per block run, projected 360 min on two cores and 116 min on eight (on eight the floor is tests/test_drc.py, whose file runs in one pytest worker under `--dist loadfile`: its wall x 17). The largest parts per cell: characterisation 1074 CPU-s (make's Liberty at typ and slow 787, the accuracy test, the driver bench of section 6.1), cross-checks 611 (the independent bench and Liberty checks, which keep their own fine step), faults 308, bench 271, DRC 158 |
| characterisation within 100 ngspice CPU-seconds per cell and corner | 7.8 | not met | the characterisation benchmark (`make ci-cost`, reports/ci_cost.md) after the CI run on two cores of commit 365bd4f: 343 (typ) and 428 (slow) ngspice CPU-s, 385 a corner; the method before (a fresh ngspice per run, the whole bracket by 12 bisection steps) took about 785 at typ (estimated from one timed run of each kind of piece, a delay point, a setup or hold point, a pulse run, a leakage state and the pin capacitances, times their counts in the tables). What is left is the transients themselves: about 1,050 runs a corner, about 930 of them for setup and hold (13 a table point: the reference, the walk from the neighbouring point and 7 bisection steps), each 7.5 ns at a 5 ps maximum step, about 0.33 CPU-s. A 10 ps step moves the hold with D falling at the slowest D slew by about 3 ps at typ (tests/test_charlib_accuracy.py fails it: the planted patch), and benches timed from their slews and loads instead of their fixed waits moved CLK-Q by about 2 ps and setup by up to 11 ps (the nodes that only a pass device drives settle over nanoseconds). ngspice takes one maximum step for a whole transient; forcing fine steps only around the edges with a source of breakpoints cost more points than it saved (about five per breakpoint). A search that ended on the line through the CLK-Q growth instead of bisection took about 11 runs a point (313 CPU-s at typ) but the specification, section 6.1, asks for a fixed number of bisection steps |
| `.ci/run` within 10 minutes on two cores | 7.8 | not met | 1689 s on the clean clone of commit 365bd4f taskset to two cores (make 813 s with its steps side by side, make test 870 s with two pytest workers; reports/ci_cost.md). make records 1518 CPU-s (characterisation 787, bench 539, block 146), which is 12.6 minutes on two cores before any test; make test records 1714 CPU-s (cross-checks 798, faults 408, the characterisation tests 287, DRC 169). The previous CI on two cores (878 s, before the bench) is the issue's measurement, not repeated here |
| Liberty cross-check: CLK rise internal power of yo_detff_yu12_1 | 7.5 | not met | the independent bench (tests/test_liberty_xcheck.py, tests/cases/xcheck/power.sp: the VDD energy of a CLK edge that leaves Q low, after a capture of 0) lies 0.13 to 0.30 fJ below the Liberty's CLK rise_power at CLK slews 0.02, 0.15, 0.4 and 1.0 ns at both corners (one run at each slew when the check was written); at the point compared (1.0 ns) 1.12 against 1.34 fJ at typ (-16%) and 0.083 against 0.211 fJ at slow (-60%), past the 10% of every internal-power check. The fall entries agree within 0.4 to 2.4%. The rise entries are small differences of larger charges (-0.23 to +1.34 fJ, beside fall entries of 10 to 15 fJ), and the bench and yokededge/charlib.py take the energy over different windows after different edges; which one is right has not been found. test_listed_misses_match_the_list fails CI if this row and the comparison disagree |
