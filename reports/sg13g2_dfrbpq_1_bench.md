# Bench of sg13g2_dfrbpq_1 (the specification, section 5)

Made by the command in the row 'made by' (figures in reports/bench/sg13g2_dfrbpq_1_<corner>.json); extracted
netlist (Magic, the kit's typical RC), Q loaded with 11.5 fF, CLK and D driven through the
kit's sg13g2_buf_1 from a separate supply. Delays 50% to 50%, slews 20-80%.

| figure | typ | slow |
|---|---|---|
| made by | `python -m yokededge.bench` | `python -m yokededge.bench` |
| CLK rise to Q rise (ps) | 210.8 | 335.9 |
| CLK rise to Q fall (ps) | 216.1 | 349.7 |
| CLK rise slew at the pin (ps) | 23.3 | 34.6 |
| minimum D-Q, rise edge, Q rise (ps) | 415.5 | 675.5 |
|   D arrival there, before the edge (ps) | 165.9 | 284.8 |
| minimum D-Q, rise edge, Q fall (ps) | 401.6 | 654.4 |
|   D arrival there, before the edge (ps) | 169.9 | 278.6 |
| D-Q delay, the mean (ps) | 408.5 | 665.0 |
| power 00000000 (a=0): cell / local clock and data / total (uW) | 27.31 / 6.88 / 34.19 | 21.62 / 5.31 / 26.93 |
| energy per captured bit 00000000 (fJ) | 34.19 | 26.93 |
| every bit of the 00000000 run captured | yes | yes |
| power 11111111 (a=0): cell / local clock and data / total (uW) | 27.58 / 6.88 / 34.47 | 21.86 / 5.31 / 27.17 |
| energy per captured bit 11111111 (fJ) | 34.47 | 27.17 |
| every bit of the 11111111 run captured | yes | yes |
| power 11001100 (a=0.5): cell / local clock and data / total (uW) | 48.38 / 7.86 / 56.23 | 38.47 / 6.07 / 44.53 |
| energy per captured bit 11001100 (fJ) | 56.23 | 44.53 |
| every bit of the 11001100 run captured | yes | yes |
| power 10101010 (a=1): cell / local clock and data / total (uW) | 69.63 / 8.86 / 78.48 | 55.38 / 6.85 / 62.23 |
| energy per captured bit 10101010 (fJ) | 78.48 | 62.23 |
| every bit of the 10101010 run captured | yes | yes |
| PDP at a=0.5 (fJ) | 22.97 | 29.61 |
| maximum data rate (Gb/s) | 2.503 | 1.647 |
|   its bit period (ps); bisection step (ps) | 399.5; 0.93 | 607.3; 0.93 |
|   set by (stream/first edge) | 10101010/rise | 10101010/rise |
|   maximum clock frequency (GHz) | 2.503 | 1.647 |
|   shortest passing bit period, 10101010/rise (ps) | 399.5 | 607.3 |
|   longer periods checked (1.02 to 2.5 x), all pass | 6 of 6 | 6 of 6 |

Section 5.6, the kit's Liberty at the measured CLK slew and 11.5 fF:

| corner | Q | CLK slew at pin (ps) | bench CLK-Q (ps) | kit Liberty (ps) | bench / Liberty | within 10% |
|---|---|---|---|---|---|---|
| typ | rise | 23.3 | 210.8 | 189.2 | 1.114 | no |
| typ | fall | 23.3 | 216.1 | 182.1 | 1.186 | no |
| slow | rise | 34.6 | 335.9 | 298.6 | 1.125 | no |
| slow | fall | 34.6 | 349.7 | 292.0 | 1.198 | no |
