# step_max on the extracted core, attempt 1

What was tried: the cells re-centred on the schematic (bt8's shunt switch halved, every bit trimmed
in the chain at tt, L4 at 680 pH; see the design notes), then the core drawn by `layout/core.py`
with its finger strips on the kit's metal1 and collector bars beside each switch, and `steps` run on
the extracted core with `signoff sim signoff/giastep.toml steps --samples 0` at the four corners
(the configuration then listed `core` with its layout key).

| corner | step_min (dB) | step_max (dB) | range, code 63 (dB) |
|---|---|---|---|
| tt | 0.421 | 0.698 | |
| ss_hot | 0.388 | 0.953 (15->16) | 29.73 |
| ff_cold | 0.332 (47->48) | 0.616 | 31.21 |
| ss_cold | not finished: each state fell back to a transient operating point | | |

The schematic gave 0.79 dB at ss_hot. The extracted wiring capacitance (1508 fF in all, 40 fF on
each tap) raises the bridged-T carries by about 0.17 dB, so the extracted core needs its bridged-T
shunt arms trimmed again (about -0.15 dB a cell), or its capacitance brought within budget, before
the row holds. Not yet tried: both.
