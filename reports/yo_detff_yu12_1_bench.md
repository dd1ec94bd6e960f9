# Bench of yo_detff_yu12_1 (the specification, section 5)

Made by the command in the row 'made by' (figures in reports/bench/yo_detff_yu12_1_<corner>.json); extracted
netlist (Magic, the kit's typical RC), Q loaded with 11.5 fF, CLK and D driven through the
kit's sg13g2_buf_1 from a separate supply. Delays 50% to 50%, slews 20-80%.

| figure | typ | slow |
|---|---|---|
| made by | `python -m yokededge.bench` | `python -m yokededge.bench` |
| CLK rise to Q rise (ps) | 190.7 | 356.2 |
| CLK rise to Q fall (ps) | 274.3 | 486.9 |
| CLK rise slew at the pin (ps) | 42.2 | 62.4 |
| CLK fall to Q rise (ps) | 237.9 | 431.4 |
| CLK fall to Q fall (ps) | 296.8 | 524.5 |
| CLK fall slew at the pin (ps) | 33.0 | 52.0 |
| minimum D-Q, rise edge, Q rise (ps) | 478.4 | 853.7 |
|   D arrival there, before the edge (ps) | 264.3 | 518.6 |
| minimum D-Q, rise edge, Q fall (ps) | 421.6 | 725.3 |
|   D arrival there, before the edge (ps) | 135.1 | 219.1 |
| minimum D-Q, fall edge, Q rise (ps) | 518.0 | 920.2 |
|   D arrival there, before the edge (ps) | 264.3 | 520.6 |
| minimum D-Q, fall edge, Q fall (ps) | 424.7 | 744.9 |
|   D arrival there, before the edge (ps) | 114.6 | 198.6 |
| D-Q delay, the mean (ps) | 460.7 | 811.0 |
| power 00000000 (a=0): cell / local clock and data / total (uW) | 5.17 / 6.31 / 11.48 | 4.12 / 4.95 / 9.07 |
| energy per captured bit 00000000 (fJ) | 11.48 | 9.07 |
| every bit of the 00000000 run captured | yes | yes |
| power 11111111 (a=0): cell / local clock and data / total (uW) | 5.34 / 6.66 / 12.00 | 4.23 / 5.19 / 9.42 |
| energy per captured bit 11111111 (fJ) | 12.00 | 9.42 |
| every bit of the 11111111 run captured | yes | yes |
| power 11001100 (a=0.5): cell / local clock and data / total (uW) | 26.93 / 10.12 / 37.05 | 21.38 / 8.10 / 29.47 |
| energy per captured bit 11001100 (fJ) | 37.05 | 29.47 |
| every bit of the 11001100 run captured | yes | yes |
| power 10101010 (a=1): cell / local clock and data / total (uW) | 43.62 / 15.07 / 58.68 | 28.33 / 11.85 / 40.18 |
| energy per captured bit 10101010 (fJ) | 58.68 | 40.18 |
| every bit of the 10101010 run captured | yes | yes |
| PDP at a=0.5 (fJ) | 17.07 | 23.90 |
| maximum data rate (Gb/s) | 1.743 | 1.022 |
|   its bit period (ps); bisection step (ps) | 573.6; 0.98 | 978.9; 0.98 |
|   set by (stream/first edge) | 11001100/fall | 11001100/fall |
|   maximum clock frequency (GHz) | 0.872 | 0.511 |
|   shortest passing bit period, 10101010/fall (ps) | 545.3 | 933.0 |
|   shortest passing bit period, 10101010/rise (ps) | 573.6 | 977.9 |
|   shortest passing bit period, 11001100/fall (ps) | 573.6 | 978.9 |
|   shortest passing bit period, 11001100/rise (ps) | 546.3 | 935.0 |
|   longer periods checked (1.02 to 2.5 x), all pass | 24 of 24 | 24 of 24 |
