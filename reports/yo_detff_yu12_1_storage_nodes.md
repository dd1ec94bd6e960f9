# yo_detff_yu12_1: simulation gate and storage nodes (the specification, sections 4.1 and 7.3)

Made by `python -m yokededge.simgate yo_detff_yu12_1 --report <this file>`: the cell's GDS
rebuilt from its layout script, extracted with Magic, simulated with ngspice on the
stimulus `tests/cases/stimuli/gate_mix.stim` (1 Gb/s, CLK and D through sg13g2_buf_1,
Q loaded with 11.5 fF). N1 and N3 are found by connectivity in the extracted netlist.
'Through the pass device': the highest level while its path is transparent, before the
capturing edge. 'Held': the highest and lowest level while the node holds the 1.

| corner | gate | bits compared (rising, falling edge) | bits wrong or undecided |
|---|---|---|---|
| typ | pass | 23, 22 | 0 |
| slow | pass | 23, 22 | 0 |

| corner | VDD (V) | node | through the pass device (V) | held, max (V) | held, min (V) | gate |
|---|---|---|---|---|---|---|
| typ | 1.20 | N1 | 1.188 | 1.223 | 1.122 | pass |
| typ | 1.20 | N3 | 1.168 | 1.226 | 1.147 | pass |
| slow | 1.08 | N1 | 0.552 | 1.095 | 0.563 | pass |
| slow | 1.08 | N3 | 0.546 | 1.092 | 0.537 | pass |
