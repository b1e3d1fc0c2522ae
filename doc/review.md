# Review table

Each finding of the plan's review (`doc/design_review.rst`) with the test or run that answers it
and what that run gave. The rows D1 to R1 keep the figures of the first landing, from the schematic
with estimated wire loads; the rows K1 to K5 and R2 are from the runs they name, K1 and R2 on the
cells as trimmed on the extracted core. "Sign-off run" in
rows D1 to R1 is `signoff run signoff/giastep.toml` from `.ci/run` in a fresh clone of revision 045a186, at the
four corners of the locked limits (tt; ss_hot 1.08 V 85 C wcs; ss_cold 1.08 V -40 C wcs; ff_cold
1.32 V -40 C bcs) and ten fixed mismatch seeds at tt where a row asks for them.

| id | test or run | result |
|---|---|---|
| D1 | netlists: every series switch in `bt8.sp`, `pi4.sp`, `pi2.sp` has its own gate rppd; `sparam` in the sign-off run | met: one gate resistor per switch; reference loss 4.26 dB at tt, 4.84 dB at ss_hot; S11 -13.8 dB at tt |
| D2 | `benches/cells.sp` (hand run, tt) and `steps` in the sign-off run | met: relative steps at 6 GHz bt8 8.00, pi4 4.07, pi2 2.04, sh1 1.01, sh05 0.52 dB; steps 0.46 to 0.61 dB at tt |
| D3 | `benches/cells.sp` (hand run, tt); `sparam` in the sign-off run | met: bt8's relative phase 1.2 degrees at 10 GHz with its 0.3 pF correction; RMS phase error 6.0 degrees at tt, 7.3 at ff_cold |
| D4 | `wake` in the sign-off run, each line driven from 50 ohm through 1 nF | met: wake 22.1 to 23.8 ns over the four corners; common-mode return 1.43 kohm a line (seven 10 kohm rppd) |
| D5 | `steps` at every corner and ten mismatch seeds; `ronref_loop`, `ronref_start` in the sign-off run | met, with little margin: steps 0.166 dB (ff_cold) to 0.83 dB (ss_hot), 0.44 to 0.65 dB over the ten seeds; phase margin of the pull-up loop 62 to 70 degrees, start-up 3.2 to 5.1 us |
| D6 | `func` and `sparam` at ss_hot and ff_cold in the sign-off run | met: func code error 0.56 dB at ss_hot and 0.72 dB at ff_cold, where code 63 reads 30.94 and 32.22 dB; RMS amplitude error 0.32 dB at ss_hot and 0.64 dB at ff_cold |
| D7 | `func`, `wake` and their post-script tests (`tests/test_func_post.py`, `tests/test_wake_post.py`) | met: the tests check that pd doing nothing, a crossing before the edge and a short run give no value, and that a known exponential gives its time |
| D8 | `sparam` at ss_hot in the sign-off run | met: 0.32 dB, against a budget of 1.0 dB |
| D9 | `sparam` at 0.1 GHz, ss_hot, in the sign-off run | met: S11 -12.4 dB, worst over states and frequency; reference loss 4.84 dB |
| D10 | `wake` at ss_cold in the sign-off run | met: 23.8 ns, of which 20 ns is the synchroniser's two clock cycles |
| D11 | per-bench wall time (below) | not met: the benches took 77 CPU-minutes in all against the plan's 45, `wake` alone 43; the whole of `.ci/run` (set-up, pytest and sign-off) took 19 minutes of wall time on 8 cores, within the 30-minute aim |
| R1 | `idle`: every code loaded through the sequencer, each cell's gate levels compared with its bit in every state and in power-down; the count of wrong gates is the project's row `gate_map` (at most 0), and any wrong gate leaves `idd_static` with no value; planted fault `seq_b4_b2_swapped` | met: no wrong gate in the 64 states and power-down, 3.0 uA worst at tt in the sign-off run. The planted b4/b2 swap gives 128 wrong gates ("state 4: x8.gsh is high") and fails `gate_map`: the sign-off run's faults check passed 2 of 2 |
| R2 | `signoff run signoff/core.toml` in the sign-off run of 0550c96 | met: DRC clean, LVS match, core_step_min met at the four corners on Magic's own extracted netlist (SIGNOFF PASS for core) |
| K1 | the project's rows `step_min_mismatch_extremes`, `step_max_mismatch_extremes`, ten seeds at ss_hot and ff_cold, extracted core, in the sign-off run of 0550c96 | met: the smallest step over the twenty runs is 0.295 dB (ff_cold) and the largest 0.709 dB (ss_hot); without mismatch 0.354 to 0.755 dB over the four corners. The carry steps were re-centred at their cause (bt8's shunt switch at 20 um) and every cell trimmed on the extracted core (design notes; `doc/attempts/step_max-2.md`) |
| K2 | hand estimates beside the terminals in `layout/core.py`; `steps` at ss_hot with 0.25 ohm at every series-switch terminal | partly met: with 0.25 ohm added in series at both terminals of all ten series switches of the extracted core (merged fingers), `signoff sim signoff/giastep.toml steps --corner ss_hot` on a scratch copy gave 0.429 to 0.644 dB against 0.435 to 0.646 dB without; the hand estimates are still 0.26 ohm (bt8), 0.29 ohm (pi4) and 0.37 ohm (pi2) a terminal against 0.1 ohm (`layout-budget` in `signoff/pending`) |
| K3 | `idle` with the sequencer, core, inductors and ronref at its top level; planted fault `seq_b4_b2_swapped`; sign-off run of 0550c96, extracted core | met: no wrong gate, 3.56 uA at tt; `idle_post` reads the gate nets by the extracted core's flat names (`v(xcore.x16a_gsh)`); the planted swap gives 128 wrong gates and fails `gate_map` |
| K4 | `chain.sp` includes `ronref.sp`; `signoff run signoff/core.toml`, clean-clone run of 4719b87 (core) or d07fd00 (giastep) | met: the core's configuration lists `core` alone and its `steps` runs |
| K5 | `layout/core.py` reads every device size from the cell files; `pi2_shunt_at_pi4` with `build = "make layout extracted"`; a layout fault `layout_x8_on_b3` caught by lvs; sign-off run of 0550c96 | met: the giastep faults check passed 4 of 4 (`pi2_shunt_at_pi4` gives step_max 1.22 to 1.39 dB on the rebuilt extracted core, `model_l3_at_tap6` a model delta of -2.39 to -3.73 dB, `seq_pd_on_clock` 480 failures in `seq_tb`, `seq_b4_b2_swapped` 128 wrong gates) and the core's 1 of 1 (`layout_x8_on_b3` fails lvs) |

## Bench times

Wall time of each run, from the file times of the sign-off run of 0550c96 (`.ci/run` in a clean
clone, 8 cores, eight runs at a time, one thread each), with the core extracted (fingers merged).

| bench | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| sparam (64 states, 100 frequencies) | 120 s | 120 s | 233 s | 126 s |
| steps (64 states at 6 GHz; each of the thirty seeds 78 to 89 s) | 103 s | 107 s | 209 s | 116 s |
| func | 206 s | 222 s | 1007 s | 256 s |
| wake (two runs) | 690 s | 683 s | over 1800 s, stopped at signoff's 30 minutes; 3033 s in the run of 2eec7b2, which allows 90 | 780 s |
| idle | 634 s | | | |
| p1db | 119 s | 147 s | 208 s | 131 s |
| model (blocks and the 64-state chain) | 131 s | 129 s | 257 s | 140 s |
| ronref_loop, ronref_start, ronref_dc, ronref_droop | 12, 14, 6, 19 s | 9, 16, 6, 19 s | 10, 18, 8, 31 s | 10, 12, 7, 18 s |
| seq_tb, seq_flow (no corner) | 1 s, 44 s | | | |

Not met: the aim of 30 minutes for the whole of `.ci/run`. wake at ss_cold alone needs more than
30 minutes (it now may run 90), so the whole run takes over an hour; transients at ss_cold run four
to five times slower than at the other corners, for a cause not yet found (`ci-time` in
`signoff/pending`).

## Crossings

Each block's shortest bench once, outside CI, on the extracted core with the cells as trimmed with
L5, at the crossings of the specification's ranges that the four corners leave out. Runs are
`signoff sim` on a scratch copy of `signoff/giastep.toml` whose limits gained six corners, with
`--samples 0`; ronref is the four-sink version except where two figures are given (first the
five-sink one). The `cells` figures are the schematic cells alone.

| bench | crossing | figures | verdict |
|---|---|---|---|
| `steps` (smallest / largest step) | ss, bcs, 1.08 V, 85 C | -0.026 / 0.575 dB | missed (`crossing-ss-bcs-hot`) |
| `steps` | ss, bcs, 1.08 V, -40 C | 0.073 / 0.573 dB | missed (`crossing-ss-bcs-cold`) |
| `steps` | ff, bcs, 1.08 V, 85 C | 0.016 / 0.587 dB | missed (`crossing-ff-bcs-hot`) |
| `steps` | ff, bcs, 1.32 V, 85 C | 0.184 / 0.587 dB | met |
| `steps` | ff, wcs, 1.32 V, -40 C | 0.418 / 0.921 dB | missed (`crossing-ff-wcs-cold`) |
| `steps` | ff, wcs, 1.32 V, 85 C | 0.424 / 0.801 dB | met |
| `cells`, 8 dB bit at 6 GHz | the six, in the order above | 7.39, 7.70, 7.55, 7.90, 8.55, 8.23 dB | runs |
| `cells`, 1 dB bit at 6 GHz | the same | 1.00, 1.00, 1.01, 1.02, 0.85, 0.87 dB | runs |
| `ronref_loop` | the same | 64.7, 69.1, 63.7, 61.7, 66.8, 61.8 deg | met (45) |
| `ronref_start` | the same | 4.97, 4.35, 4.03, 3.57, 4.07, 4.07 us | met (10) |
| `ronref_droop` | the same | 0.57, 0.62, 0.57, 0.55, 0.59, 0.55 % | met (1) |
| `ronref_dc` | the same | 2.83, 1.77, 3.07, 3.28, 1.76, 2.67 uA (five sinks); 2.57, 1.60, 2.77, 2.95, 1.56, 2.40 uA (four) | met with four sinks (3) |

The steps miss where the transistors and the resistors take opposite corners. The bridged-T bits follow
the transistors (their series and shunt switches' on-resistance), and the fine bits follow rppd
through ronref, so the carry steps open or close there; at the four locked corners the two move
together and the cells are centred on them. The mend would put the bridged-T shunt switches' gates on
`vgh`, so that their share of the 8 dB step follows rppd too; it changes the drivers' wells, every
trim and vgh's load, and is not made here. The four crossings stay in `signoff/pending`.

`steps`' operating point at ss, bcs, -40 C now converges with KLU (gmin stepping; with the four-sink
ronref 19 of 65 states take the transient fallback, with figures within 0.0002 dB). `ronref_loop` and
`ronref_dc` take a DC operating point from a nodeset of the powered state, not the supply-ramp
transient, and print `op_drift_mv`, the largest move of vgh and the loop's nodes over a transient from
that point: at most 0.0008 mV at the four corners and the six crossings. The DC point equals the former
supply-ramp point within 40 nV on vgh and 0.5 nA on the current. The rppd model's vmax warning fires
at 9.9e9 V (r3_cmc's default; the kit's card sets none); a converged operating point of the whole chain
with the extracted core has no node beyond the supply (1.08 V at ss_cold), so the warnings come from
Newton's trial steps.
