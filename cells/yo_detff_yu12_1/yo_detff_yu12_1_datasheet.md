# yo_detff_yu12_1

Written by `python -m yokededge.datasheet yo_detff_yu12_1` from the committed CDL, LEF and
Liberty files; the timing figures are Liberty table entries (characterised on the
extracted netlist) at a CLK slew of 0.15 ns (20-80%) and a Q load of 0.0115 pF.

| item | value |
|---|---|
| devices | 14 in the cell; its subcircuits: yo_detff_yu12_core: 12 |
| size | 6.24 x 7.56 um (47.17 um2), site yo_dh |
| pins | Q, CLK, D, VDD, VSS |

Density: area per device beside the kit's flip-flop and latch (sizes from the
kit's LEF, device counts from the kit's CDL).

| cell | devices | size (um) | area (um2) | um2 a device |
|---|---|---|---|---|
| yo_detff_yu12_1 | 14 | 6.24 x 7.56 | 47.17 | 3.37 |
| sg13g2_dfrbpq_1 | 32 | 12.96 x 3.78 | 48.99 | 1.53 |
| sg13g2_dlhq_1 | 18 | 8.16 x 3.78 | 30.84 | 1.71 |

Densest of these: sg13g2_dfrbpq_1 (1.53 um2 a device); least dense:
yo_detff_yu12_1 (3.37 um2 a device). yo_detff_yu12_1 takes 3.37 um2 a device,
2.20 times the densest, above the 2.6 um2 a device of the specification, section 2.7.

| figure | typ | slow |
|---|---|---|
| CLK rising to Q rise (ps) | 218.0 | 331.4 |
| CLK rising to Q fall (ps) | 305.1 | 501.7 |
| CLK falling to Q rise (ps) | 286.1 | 422.7 |
| CLK falling to Q fall (ps) | 339.2 | 555.7 |
| Q rise transition after CLK rising (ps) | 167.4 | 264.4 |
| Q fall transition after CLK rising (ps) | 186.2 | 366.8 |
| setup to CLK rising (ps) | 242.1 | 493.0 |
| setup to CLK falling (ps) | 296.5 | 524.6 |
| hold after CLK rising (ps) | 137.6 | 161.8 |
| hold after CLK falling (ps) | -187.1 | -227.2 |
| CLK capacitance (fF) | 8.83 | 8.49 |
| D capacitance (fF) | 15.63 | 14.64 |
| leakage over input states, least / mean / most (nW) | 0.26 / 7.83 / 34.99 | 1.09 / 6.40 / 25.02 |

Beside it, the kit's sg13g2_dfrbpq_1 (rising edge only, its Liberty interpolated at the same point):

| figure | typ | slow |
|---|---|---|
| CLK rising to Q rise (ps) | 242.4 | 357.2 |
| CLK rising to Q fall (ps) | 235.1 | 350.6 |
| area (um2) | 48.99 | 48.99 |

Setup and hold are the larger of the D-rising and D-falling entries at the constraint
table point nearest the slew above, for both D and CLK slews; a negative hold lets D
change before the edge.

Bench (the specification, section 5; `python -m yokededge.bench`, extracted netlist,
sg13g2_buf_1 drivers, 11.5 fF): full figures in reports/yo_detff_yu12_1_bench.md.

| figure | typ | slow |
|---|---|---|
| D-Q delay, mean of the minimum per edge and Q direction (ps) | 460.7 | 811.0 |
| maximum data rate (Gb/s) | 1.743 | 1.022 |
|   set by (stream/first edge) | 11001100/fall | 11001100/fall |
|   maximum clock frequency (GHz) | 0.872 | 0.511 |
| power at activity 0.5, cell + local clock and data (uW) | 37.05 | 29.47 |
| PDP at activity 0.5 (fJ) | 17.07 | 23.90 |
| energy per captured bit, 00000000 (a=0) (fJ) | 11.48 | 9.07 |
| energy per captured bit, 11111111 (a=0) (fJ) | 12.00 | 9.42 |
| energy per captured bit, 11001100 (a=0.5) (fJ) | 37.05 | 29.47 |
| energy per captured bit, 10101010 (a=1) (fJ) | 58.68 | 40.18 |

Section 5.6 (bench truth) is NOT met: on the kit's sg13g2_dfrbpq_1 the bench's CLK-Q is at most 19.8% from the
kit's Liberty (slow, Q fall); the limit is 10%. Until it is met these figures are not read as results.
