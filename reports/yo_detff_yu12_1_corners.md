# yo_detff_yu12_1: simulation gate and storage nodes (the specification, sections 4.1 and 7.3)

Made by `python -m yokededge.simgate yo_detff_yu12_1 --report <this file>`: the cell's GDS
rebuilt from its layout script, extracted with Magic, simulated with ngspice on the
stimulus `tests/cases/stimuli/gate_mix.stim` (1 Gb/s, CLK and D through sg13g2_buf_1,
Q loaded with 11.5 fF). N1 and N3 are found by connectivity in the extracted netlist.
'Through the pass device': the highest level while its path is transparent, before the
capturing edge. 'Held': the highest and lowest level while the node holds the 1.

| corner | gate | bits compared (rising, falling edge) | bits wrong or undecided |
|---|---|---|---|
| fast | pass | 23, 22 | 0 |
| sf | pass | 23, 22 | 0 |
| fs | pass | 23, 22 | 0 |
| slowcold | FAIL | 23, 22 | 22 |

| corner | VDD (V) | node | through the pass device (V) | held, max (V) | held, min (V) | gate |
|---|---|---|---|---|---|---|
| fast | 1.32 | N1 | 1.320 | 1.355 | 1.278 | pass |
| fast | 1.32 | N3 | 1.320 | 1.330 | 1.270 | pass |
| sf | 1.20 | N1 | 0.637 | 1.225 | 0.749 | pass |
| sf | 1.20 | N3 | 0.634 | 1.206 | 0.738 | pass |
| fs | 1.20 | N1 | 1.194 | 1.230 | 1.163 | pass |
| fs | 1.20 | N3 | 1.194 | 1.207 | 1.147 | pass |
| slowcold | 1.08 | N1 | 0.512 | 1.101 | 0.413 | FAIL |
| slowcold | 1.08 | N3 | 0.493 | 1.085 | 0.332 | FAIL |
