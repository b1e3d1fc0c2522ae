# s22 on the extracted core, attempt 1

What was tried: L4 (between the 8 dB cell and pi4, outside the drawn core) from 550 to 680 pH, to
tune out more of the output half's capacitance, with bt8's phase-correction cmim at 18 um. Run:
`signoff sim signoff/giastep.toml sparam --corner tt` and `steps --corner ff_cold --samples 0` on a
scratch copy, core as Magic's extraction with merged fingers (`make layout extracted`).

| L4 | worst Sdd22, tt | where | step_min, ff_cold |
|---|---|---|---|
| 550 pH | -8.73 dB | code 0, 9.3 GHz | 0.350 dB |
| 680 pH | -8.89 dB | code 32, 10 GHz | 0.307 dB |

Code 0 improved (-9.5 dB at 10 GHz) but the codes with the 16 dB bit on took the worst place: the
output half (pi4, pi2, the fine bits, about 80 fF of wiring on outp and 37 fF on m4p) sets the
output match on its own once the front attenuates. Not kept.
