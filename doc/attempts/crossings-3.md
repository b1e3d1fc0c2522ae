# crossings:spec:rms_amp and crossings:spec:step_min, attempt 3

What was tried: attempt 2 with bt8's cmim 26 um long, the one length that brought the RMS phase error
over 0.1-13 GHz under 15 degrees everywhere. A sweep of bt8 alone between 100 ohm ports (the shunt
switch at 30, 36 and 44 fingers of 1 um with its arm resistor re-trimmed, and the cmim at 18, 22 and
26 um) gave a 12 GHz phase of 3.9 to 5.5 degrees a cell at 30 and 36 fingers, so the switch stayed at
44. Simulated on attempt 1's extracted core with the devices edited alike.

Run: `signoff sim` of `sparam` and `steps` on a scratch copy of `signoff/giastep.toml` (not kept) whose
corners are typical, slow (wcs passives) and fast (bcs passives) transistors at 1.08 and 1.32 V, -40 and
85 C, and the three listed crossings of the other passives; extracted ronref and lines, no mismatch.

| condition | RMS amplitude error, 0.1-10 GHz (dB) | steps at 6 GHz (dB) | steps at 12 GHz (dB) | RMS phase error, 0.1-13 GHz (deg) |
|---|---|---|---|---|
| tt, 1.2 V, 27 C | 0.528 | 0.446 to 0.600 | 0.393 to 0.718 | 14.09 |
| tt, 1.08 V, -40 C | 0.452 | 0.445 to 0.604 | 0.404 to 0.711 | 14.21 |
| tt, 1.08 V, 85 C | 0.344 | 0.377 to 0.625 | 0.330 to 0.812 | 14.11 |
| tt, 1.32 V, -40 C | 0.713 | 0.419 to 0.665 | 0.372 to 0.639 | 14.19 |
| tt, 1.32 V, 85 C | 0.517 | 0.440 to 0.601 | 0.380 to 0.751 | 14.06 |
| ss, wcs, 1.08 V, -40 C | 0.674 | 0.410 to 0.739 | 0.436 to 0.972 | 13.79 |
| ss, wcs, 1.08 V, 85 C | 0.415 | 0.414 to 0.818 | 0.436 to 1.059 | 13.66 |
| ss, wcs, 1.32 V, -40 C | 1.014 | 0.405 to 0.798 | 0.435 to 0.887 | 13.77 |
| ss, wcs, 1.32 V, 85 C | 0.737 | 0.409 to 0.758 | 0.439 to 0.986 | 13.61 |
| ff, bcs, 1.08 V, -40 C | 0.492 | 0.293 to 0.602 | 0.264 to 0.632 | 14.72 |
| ff, bcs, 1.08 V, 85 C | 0.392 | 0.264 to 0.604 | 0.193 to 0.628 | 14.63 |
| ff, bcs, 1.32 V, -40 C | 0.637 | 0.229 to 0.600 | 0.233 to 0.636 | 14.70 |
| ff, bcs, 1.32 V, 85 C | 0.521 | 0.317 to 0.602 | 0.231 to 0.632 | 14.58 |

The listed crossings of the other passives (`signoff/pending`), the same run:

| condition | RMS amplitude error (dB) | steps at 6 GHz (dB) | steps at 12 GHz (dB) |
|---|---|---|---|
| ss, bcs, 1.08 V, 85 C | 0.466 | 0.265 to 0.597 | 0.198 to 0.666 |
| ss, bcs, 1.08 V, -40 C | 0.594 | 0.346 to 0.596 | 0.268 to 0.623 |
| ff, wcs, 1.32 V, -40 C | 0.769 | 0.414 to 0.758 | 0.421 to 0.771 |

Every row at 6 GHz holds at the twelve conditions (smallest step 0.229 dB at ff_cold, largest 0.818
dB at ss_hot), every `sparam` row holds (RMS phase error 13.61 to 14.72 degrees over 0.1-13 GHz),
but the largest step at 12 GHz is 0.972 dB at ss_cold and 1.059 dB at ss_hot (0.85), the 8 dB bit's
carries again. Cause: the pi cells' series switches stay on `vdd`, so their steps fall with the
transistors (pi4 4.0 dB at ss_hot against 4.2 dB at ff_cold alone between ports), and with wcs
passives the fine bits read about 9 % low; at 12 GHz bt8's larger cmim adds to both. The locked
corners held 0.761 dB at 12 GHz on the committed design, so the change is not kept.
