# Ranking of the topologies (the specification, section 10.1)

Written by `python -m yokededge.benchreport` from reports/bench/*.json, the bench's
figures (`python -m yokededge.bench`, the specification, section 5; CI runs typ and
slow, `make corners` adds the others). Ranked by maximum data rate (highest first);
the ranks by PDP (D-Q delay times power at activity 0.5) and by area (lowest first)
beside it. Area from the LEF (the kit's from its LEF), devices from the CDL.

## Bench truth (the specification, section 5.6)

| corner | Q | CLK slew at pin (ps) | bench CLK-Q (ps) | kit Liberty (ps) | bench / Liberty | within 10% |
|---|---|---|---|---|---|---|
| typ | rise | 23.3 | 210.8 | 189.2 | 1.114 | no |
| typ | fall | 23.3 | 216.1 | 182.1 | 1.186 | no |
| slow | rise | 34.6 | 335.9 | 298.6 | 1.125 | no |
| slow | fall | 34.6 | 349.7 | 292.0 | 1.198 | no |

NOT MET: the bench's CLK-Q on the kit's flip-flop (extracted by Magic with its coupling
capacitance) is more than 10% from the kit's Liberty in a row above. Until it is met,
no DETFF figure below is read as a result (section 5.6); see UNMET.md for the reason.

## typ (mos_tt, 1.2 V, 25 C, kit typical RC)

| rank | cell | kind | max data rate (Gb/s) | set by | max clock (GHz) | PDP (fJ) | rank by PDP | area (um2) | rank by area | devices | D-Q (ps) | energy/bit a=0: 00000000 / 11111111 (fJ) | a=0.5 (fJ) | a=1 (fJ) | captures every bit at 1 Gb/s |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| 1 | sg13g2_dfrbpq_1 | setff | 2.50 | 10101010/rise | 2.50 | 22.97 | 2 | 48.99 | 2 | 32 | 408.5 | 34.19 / 34.47 | 56.23 | 78.48 | yes |
| 2 | yo_detff_yu12_1 | detff | 1.74 | 11001100/fall | 0.87 | 17.07 | 1 | 47.17 | 1 | 14 | 460.7 | 11.48 / 12.00 | 37.05 | 58.68 | yes |

## slow (mos_ss, 1.08 V, 125 C, kit typical RC)

| rank | cell | kind | max data rate (Gb/s) | set by | max clock (GHz) | PDP (fJ) | rank by PDP | area (um2) | rank by area | devices | D-Q (ps) | energy/bit a=0: 00000000 / 11111111 (fJ) | a=0.5 (fJ) | a=1 (fJ) | captures every bit at 1 Gb/s |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| 1 | sg13g2_dfrbpq_1 | setff | 1.65 | 10101010/rise | 1.65 | 29.61 | 2 | 48.99 | 2 | 32 | 665.0 | 26.93 / 27.17 | 44.53 | 62.23 | yes |
| 2 | yo_detff_yu12_1 | detff | 1.02 | 11001100/fall | 0.51 | 23.90 | 1 | 47.17 | 1 | 14 | 811.0 | 9.07 / 9.42 | 29.47 | 40.18 | yes |

## The paper's figures, as context (never marks)

"Study and Design of Low-Power CMOS Double Edge-Triggered Flip-Flop Circuit",
section 4, Table 2 (data sequence 11001100) and Table 3 (power at activities 0, 0.5 and 1),
read from the reference text; 0.18 um at 1.8 V, a process that is not on this machine.
Only the topologies built here are shown.

| cell | paper's figure | devices | D-Q (ps) | power a=0.5 (uW) | PDP (fJ) | power 00000000 / 11111111 / 11001100 / 10101010 (uW) |
|---|---|---|---|---|---|---|
| yo_detff_yu12_1 | Fig. 5 | 12 | 160 | 36.64 | 5.86 | 12.87 / 12.66 / 36.64 / 57.36 |
