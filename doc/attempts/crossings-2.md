# crossings:spec:rms_amp and crossings:spec:step_min, attempt 2

What was tried: attempt 1 with bt8's phase-correction cmim 18 -> 22 um long, and the carries
re-centred from attempt 1's steps by a linear fit over the conditions: pi2's shunt arms 2.04 -> 2.13 um
and pi4's 1.07 -> 1.08 um. Simulated on attempt 1's extracted core with those devices edited in the
netlist and in the schematic alike.

Run: `signoff sim` of `sparam` and `steps` on a scratch copy of `signoff/giastep.toml` (not kept) whose
corners are typical, slow (wcs passives) and fast (bcs passives) transistors at 1.08 and 1.32 V, -40 and
85 C, and the three listed crossings of the other passives; extracted ronref and lines, no mismatch.

| condition | RMS amplitude error, 0.1-10 GHz (dB) | steps at 6 GHz (dB) | steps at 12 GHz (dB) | RMS phase error, 0.1-13 GHz (deg) |
|---|---|---|---|---|
| tt, 1.2 V, 27 C | 0.528 | 0.446 to 0.600 | 0.388 to 0.645 | 15.07 |
| tt, 1.08 V, -40 C | 0.452 | 0.445 to 0.604 | 0.370 to 0.636 | 15.18 |
| tt, 1.08 V, 85 C | 0.344 | 0.375 to 0.598 | 0.330 to 0.742 | 15.08 |
| tt, 1.32 V, -40 C | 0.644 | 0.391 to 0.665 | 0.277 to 0.640 | 15.17 |
| tt, 1.32 V, 85 C | 0.517 | 0.439 to 0.602 | 0.380 to 0.680 | 15.04 |
| ss, wcs, 1.08 V, -40 C | 0.528 | 0.410 to 0.722 | 0.436 to 0.879 | 14.68 |
| ss, wcs, 1.08 V, 85 C | 0.311 | 0.414 to 0.781 | 0.436 to 0.970 | 14.56 |
| ss, wcs, 1.32 V, -40 C | 0.868 | 0.405 to 0.798 | 0.388 to 0.806 | 14.67 |
| ss, wcs, 1.32 V, 85 C | 0.597 | 0.409 to 0.722 | 0.439 to 0.897 | 14.52 |
| ff, bcs, 1.08 V, -40 C | 0.492 | 0.271 to 0.603 | 0.228 to 0.632 | 15.72 |
| ff, bcs, 1.08 V, 85 C | 0.392 | 0.263 to 0.605 | 0.192 to 0.628 | 15.62 |
| ff, bcs, 1.32 V, -40 C | 0.637 | 0.208 to 0.601 | 0.158 to 0.636 | 15.70 |
| ff, bcs, 1.32 V, 85 C | 0.521 | 0.315 to 0.603 | 0.231 to 0.632 | 15.58 |

The listed crossings of the other passives (`signoff/pending`), the same run:

| condition | RMS amplitude error (dB) | steps at 6 GHz (dB) | steps at 12 GHz (dB) |
|---|---|---|---|
| ss, bcs, 1.08 V, 85 C | 0.466 | 0.263 to 0.598 | 0.198 to 0.618 |
| ss, bcs, 1.08 V, -40 C | 0.594 | 0.345 to 0.597 | 0.268 to 0.623 |
| ff, wcs, 1.32 V, -40 C | 0.629 | 0.414 to 0.758 | 0.310 to 0.750 |

Every row at 6 GHz holds at the twelve conditions; the RMS phase error over 0.1-13 GHz is 14.5 to
15.7 degrees (15), and the largest step at 12 GHz at ss, wcs, 1.08 V is 0.879 dB at -40 C and
0.970 dB at 85 C (0.85): the 8 dB bit's carries (15->16, 47->48). Both held on the committed design.
