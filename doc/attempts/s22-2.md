# s22 on the extracted core, attempt 2

What was tried: L4 at 800 pH, the same runs as attempt 1.

| L4 | worst Sdd22, tt | where | step_min, ff_cold |
|---|---|---|---|
| 800 pH | -8.51 dB | codes 16, 32, 48, 10 GHz | 0.251 dB |

A larger L4 makes the codes with a bridged-T cell on worse. The output match is the output half's
own capacitance, which no inductor before pi4 reaches. Left for a third attempt: the output node's
wiring (the 78 um output run and the fine bits' stacks, `layout-budget`), or an inductor at the
output outside the core, which changes the plan's four inductors and needs its own review. Not kept.
