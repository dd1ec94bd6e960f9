# yo_detff_yu12_1

Written by `python -m yokededge.datasheet yo_detff_yu12_1` from the committed CDL, LEF and
Liberty files; the timing figures are Liberty table entries (characterised on the
extracted netlist) at a CLK slew of 0.15 ns (20-80%) and a Q load of 0.0115 pF.

| item | value |
|---|---|
| devices | 14 in the cell; its subcircuits: yo_detff_yu12_core: 12 |
| size | 6.72 x 7.56 um (50.80 um2), site yo_dh |
| pins | Q, CLK, D, VDD, VSS |

| figure | typ | slow |
|---|---|---|
| CLK rising to Q rise (ps) | 189.2 | 287.6 |
| CLK rising to Q fall (ps) | 316.0 | 527.4 |
| CLK falling to Q rise (ps) | 267.8 | 392.0 |
| CLK falling to Q fall (ps) | 344.2 | 564.9 |
| Q rise transition after CLK rising (ps) | 154.5 | 243.5 |
| Q fall transition after CLK rising (ps) | 195.0 | 388.5 |
| setup to CLK rising (ps) | 256.0 | 526.0 |
| setup to CLK falling (ps) | 297.0 | 532.8 |
| hold after CLK rising (ps) | 148.3 | 171.4 |
| hold after CLK falling (ps) | -216.6 | -253.3 |
| CLK capacitance (fF) | 9.66 | 9.32 |
| D capacitance (fF) | 18.85 | 17.92 |
| leakage over input states, least / mean / most (nW) | 0.30 / 10.10 / 49.66 | 1.01 / 8.52 / 37.38 |

Beside it, the kit's sg13g2_dfrbpq_1 (rising edge only, its Liberty interpolated at the same point):

| figure | typ | slow |
|---|---|---|
| CLK rising to Q rise (ps) | 242.4 | 357.2 |
| CLK rising to Q fall (ps) | 235.1 | 350.6 |
| area (um2) | 48.99 | 48.99 |

Setup and hold are the larger of the D-rising and D-falling entries at the constraint
table point nearest the slew above, for both D and CLK slews; a negative hold lets D
change before the edge. Bench figures (D-Q delay, power, energy per bit, maximum data
rate) are not yet in the datasheet: see UNMET.md.
