# s22 on the extracted core, attempt 3

What was tried: an inductor at the output, L5, 300 pH at Q 10 on each line between the core's output
pins and `rfout` (outside the core, like L1 to L4), with the output half of the core redrawn (pi2's
output bus is the output pin; the 72 um output run is gone) and every cell re-trimmed on the
extracted core with L5 in place (`doc/design-notes.md`).

| step | worst Sdd22 | where | run |
|---|---|---|---|
| L5 = 300 pH, cells and layout unchanged | -11.40 dB (ss_hot), -11.18 dB (ff_cold) | 0.1-10 GHz, every state | `signoff sim signoff/giastep.toml sparam --corner ss_hot,ff_cold --samples 0` |
| L5 = 300 pH, output half redrawn, cells re-trimmed | -12.12 dB (ss_hot), -12.42 (ff_cold), -12.61 (tt), -12.79 (ss_cold) | 0.1-10 GHz, every state | the same at the four corners, before the last 0.5 percent trim of the fine bits |

S22 is met at every corner with 3 dB of room, and the row leaves the pending list. The figures of the
sign-off run are in `doc/review.md` (row E1).
