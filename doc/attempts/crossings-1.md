# crossings:spec:rms_amp and crossings:spec:step_min, attempt 1

What was tried: the shunt side of bt8, pi4 and pi2 on the constant-Ron rail. `drv`'s last pmos of
`gsh` on `vgh` with its own well, `gse`'s on `vdd`, and each cell's driver fed from `vgh`. bt8's shunt
switch at 44 fingers of 1 um (w=44u ng=44, about 33 ohm on `vgh`): ronref's replica is 0.3 um fingers,
and against it a 1 um finger's on-resistance moves within +-4.7 % over the sixteen conditions, a
4.4 um finger's within +-8.7 % (a scratch `.op` of both on `vgh`); 44 fingers fill the room that the
cell has beside the axis. pi4's and pi2's shunt arms re-trimmed for the rail's lower overdrive (l
1.14 -> 1.07 um and 2.18 -> 2.04 um). The core redrawn by `layout/core.py` (`signoff run signoff/core.toml --only drc,lvs`: DRC clean, LVS
match) and extracted.

Run: `signoff sim` of `sparam` and `steps` on a scratch copy of `signoff/giastep.toml` (not kept) whose
corners are typical, slow (wcs passives) and fast (bcs passives) transistors at 1.08 and 1.32 V, -40 and
85 C, and the three listed crossings of the other passives; extracted ronref and lines, no mismatch.

| condition | RMS amplitude error, 0.1-10 GHz (dB) | steps at 6 GHz (dB) | steps at 12 GHz (dB) | RMS phase error, 0.1-13 GHz (deg) |
|---|---|---|---|---|
| tt, 1.2 V, 27 C | 0.556 | 0.417 to 0.609 | 0.256 to 0.594 | 16.30 |
| tt, 1.08 V, -40 C | 0.479 | 0.406 to 0.609 | 0.237 to 0.606 | 16.41 |
| tt, 1.08 V, 85 C | 0.370 | 0.412 to 0.555 | 0.367 to 0.634 | 16.30 |
| tt, 1.32 V, -40 C | 0.672 | 0.320 to 0.700 | 0.144 to 0.624 | 16.40 |
| tt, 1.32 V, 85 C | 0.545 | 0.444 to 0.598 | 0.295 to 0.596 | 16.26 |
| ss, wcs, 1.08 V, -40 C | 0.474 | 0.410 to 0.720 | 0.351 to 0.765 | 15.87 |
| ss, wcs, 1.08 V, 85 C | 0.336 | 0.414 to 0.704 | 0.435 to 0.845 | 15.75 |
| ss, wcs, 1.32 V, -40 C | 0.756 | 0.405 to 0.832 | 0.235 to 0.792 | 15.88 |
| ss, wcs, 1.32 V, 85 C | 0.554 | 0.409 to 0.721 | 0.371 to 0.771 | 15.72 |
| ff, bcs, 1.08 V, -40 C | 0.521 | 0.203 to 0.604 | 0.114 to 0.632 | 16.91 |
| ff, bcs, 1.08 V, 85 C | 0.419 | 0.302 to 0.606 | 0.234 to 0.628 | 16.81 |
| ff, bcs, 1.32 V, -40 C | 0.666 | 0.142 to 0.602 | 0.044 to 0.636 | 16.90 |
| ff, bcs, 1.32 V, 85 C | 0.549 | 0.274 to 0.604 | 0.212 to 0.632 | 16.77 |

The listed crossings of the other passives (`signoff/pending`), the same run:

| condition | RMS amplitude error (dB) | steps at 6 GHz (dB) | steps at 12 GHz (dB) |
|---|---|---|---|
| ss, bcs, 1.08 V, 85 C | 0.494 | 0.303 to 0.599 | 0.239 to 0.618 |
| ss, bcs, 1.08 V, -40 C | 0.623 | 0.300 to 0.598 | 0.217 to 0.623 |
| ff, wcs, 1.32 V, -40 C | 0.526 | 0.413 to 0.791 | 0.163 to 0.736 |

Both crossings of the fault are mended and every row holds at 6 GHz but one, while rows that hold
on the committed design fail at the locked corners: the smallest step at 6 GHz at ff, bcs, 1.32 V,
-40 C (ff_cold) is 0.142 dB (0.150), at 12 GHz 0.044 dB (0.150), and the RMS phase error over
0.1-13 GHz is 15.7 to 16.9 degrees (15) at every condition. The bridged-T shunt switch has twice the
width of the committed one (the rail's overdrive is about a third lower), so its off capacitance
lags the reference state at 13 GHz.
